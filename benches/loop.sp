lentune loop: limiter loop gain at the 0 dBm operating point, return ratio of the shunt

* The pump at 0 dBm is a Norton source of constant power: at the limit
* bench's settled point (V, I) its slope is -I / V, so rn = V / I and it
* delivers 2 I into a short. The points below are the limit bench's clamp
* voltage at ff, tt and ss (signoff sim ... limit at each corner) and the
* limiter's current at that voltage and corner from an operating point of
* the cell alone, and all three are run at every corner. The
* loop is opened at the shunt's transconductance (Bode's return ratio):
*   T = gm H / (Y_ext + Y_lim - gm H)
* with H = v(gate) / v(vout), Y_lim the limiter's admittance, Y_ext that of
* the Norton source and Cout, all measured through the AC source vx, and gm
* the shunt's transconductance at the operating point.
.param inorton = 44.6u
.param rnorton = 65.7k
inorton 0 n dc {inorton}
rnorton n 0 {rnorton}
xcout n 0 lentune_cout
vx n vout dc 0 ac 1
xlim vout 0 lentune_limiter

.control
set num_threads=1
let pm_min = 1000
let points = 0
let vlist = vector(3)
let ilist = vector(3)
let vlist[0] = 1.465
let ilist[0] = 22.3e-6
let vlist[1] = 1.597
let ilist[1] = 23.2e-6
let vlist[2] = 1.688
let ilist[2] = 20.0e-6
foreach point 0 1 2
  let vset = vlist[$point]
  let iset = ilist[$point]
  let inew = 2 * iset
  let rnew = vset / iset
  alter inorton dc = $&inew
  alter rnorton = $&rnew
  op
  let vdc = v(vout)
  let idc = i(vx)
  let gm = @m.xlim.xm11.msky130_fd_pr__nfet_g5v0d10v5[gm]
  set vdc_v = $&vdc
  set idc_v = $&idc
  set gm_v = $&gm
  ac dec 40 1k 10g
  let h = v(xlim.gate) / v(vout)
  let ylim = i(vx) / v(vout)
  let yext = -i(vx) / v(n)
  let t = $gm_v * h / (yext + ylim - $gm_v * h)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let lg_db = 20 * log10(tmag[0])
  let fc = -1
  if tmag[0] > 1
    meas ac fc when tmag=1 fall=1
  end
  if fc <= 0
    echo loop: no crossover at $point
    quit 1
  end
  meas ac phc find tph at=$&fc
  let pm = 180 + phc
  echo "point $point: vout $vdc_v V, limiter $idc_v A, dc loop gain $&lg_db dB, crossover $&fc Hz, margin $&pm deg"
  let points = points + 1
  if pm < pm_min
    let pm_min = pm
  end
end
if points < 3
  echo loop: a point was not measured
  quit 1
end
let pm_deg = pm_min
echo "pm_deg = $&pm_deg"
.endc
.end
