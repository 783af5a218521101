lentune connect_samples: the load connection after the trip, fed through 50 kohm from 1.05, 1.2 and 2.1 V

.include spice/lentune.spice

* Six copies, each fed through 50 kohm from its own source, which rises at
* 20 mV/us from 0 V and then holds. Run with fixed-seed mismatch, every copy has
* its own draw.
*
* Copies p: the power-good block (lock-out and comparator) with Cout, VREF
* 0.475 V through 1 Mohm and the 1 Mohm poly load on VLOAD, as in the pgood
* bench.
* Copies m: the macro less its pump, as in the connect_strong bench: limiter,
* power good, trim driver with the straps at code 15, bank (RF and the plate
* node at VSS) and Cout, VREF 0.475 V through 1 Mohm, PG 20 fF, and 1 Mohm and
* 50 pF on VLOAD. At 2.1 V the limiter holds VOUT near its clamp, as in a strong
* field.
* The sources reach 1.05 V (copies ending l), 1.2 V (m) and 2.1 V (h) at 52.5,
* 60 and 105 us; the run ends 1 ms after the last of them.
.subckt samples_macro vout vref pg vload
xdrv vout ready vout vout vout vout g3 g2 g1 g0 0 lentune_trimdrv
xbank 0 vout 0 g3 g2 g1 g0 0 lentune_bank
xlim vout 0 lentune_limiter
xpg vout vref pg vload 0 ready lentune_power_good
xcout vout 0 lentune_cout
cpg pg 0 20f
cload vload 0 50p
rload vload 0 1meg
.ends samples_macro

.subckt samples_block vout vref pg vload
xpg vout vref pg vload 0 ready lentune_power_good
xcout vout 0 lentune_cout
xrload vload 0 0 sky130_fd_pr__res_high_po w=1 l=3077
.ends samples_block

vsrc_pl src_pl 0 pwl(0 0 52.5u 1.05)
vsrc_pm src_pm 0 pwl(0 0 60u 1.2)
vsrc_ph src_ph 0 pwl(0 0 105u 2.1)
vsrc_ml src_ml 0 pwl(0 0 52.5u 1.05)
vsrc_mm src_mm 0 pwl(0 0 60u 1.2)
vsrc_mh src_mh 0 pwl(0 0 105u 2.1)
rsrc_pl src_pl vout_pl 50k
rsrc_pm src_pm vout_pm 50k
rsrc_ph src_ph vout_ph 50k
rsrc_ml src_ml vout_ml 50k
rsrc_mm src_mm vout_mm 50k
rsrc_mh src_mh vout_mh 50k

vref_src vref_in 0 0.475
rref_pl vref_in vref_pl 1meg
rref_pm vref_in vref_pm 1meg
rref_ph vref_in vref_ph 1meg
rref_ml vref_in vref_ml 1meg
rref_mm vref_in vref_mm 1meg
rref_mh vref_in vref_mh 1meg

xc_pl vout_pl vref_pl pg_pl vload_pl samples_block
xc_pm vout_pm vref_pm pg_pm vload_pm samples_block
xc_ph vout_ph vref_ph pg_ph vload_ph samples_block
xc_ml vout_ml vref_ml pg_ml vload_ml samples_macro
xc_mm vout_mm vref_mm pg_mm vload_mm samples_macro
xc_mh vout_mh vref_mh pg_mh vload_mh samples_macro

.control
set num_threads=1
save v(vout_pl) v(vout_pm) v(vout_ph) v(vout_ml) v(vout_mm) v(vout_mh)
save v(pg_pl) v(pg_pm) v(pg_ph) v(pg_ml) v(pg_mm) v(pg_mh)
save v(vload_pl) v(vload_pm) v(vload_ph) v(vload_ml) v(vload_mm) v(vload_mh)
save v(xc_pl.xpg.xcmp.done_n) v(xc_pm.xpg.xcmp.done_n) v(xc_ph.xpg.xcmp.done_n)
save v(xc_ml.xpg.xcmp.done_n) v(xc_mm.xpg.xcmp.done_n) v(xc_mh.xpg.xcmp.done_n)
tran 500n 1.105m

* A copy is connected when, at the end, PG is above 0.9 VOUT and the switch's
* gate done_n is below 0.3 VOUT. close_us is the first sample, from VOUT = 0.5 V
* on, where done_n is below 0.3 VOUT, or -1 where it never was. The samples are
* taken every 0.5 us and a loop runs over them, so no measure can come back
* empty.
linearize
let points = length(time)
let last = points - 1
* ngspice reads a dot after $copy as part of the variable's name, so the
* switch gates are named one by one
let gate_pl = v(xc_pl.xpg.xcmp.done_n)
let gate_pm = v(xc_pm.xpg.xcmp.done_n)
let gate_ph = v(xc_ph.xpg.xcmp.done_n)
let gate_ml = v(xc_ml.xpg.xcmp.done_n)
let gate_mm = v(xc_mm.xpg.xcmp.done_n)
let gate_mh = v(xc_mh.xpg.xcmp.done_n)
let missed = 0
foreach copy pl pm ph ml mm mh
  let vout_v = v(vout_$copy)
  let gate_v = gate_$copy
  let i_close = -1
  let index = 0
  while index < points
    if vout_v[index] > 0.5
      if gate_v[index] < 0.3 * vout_v[index]
        let i_close = index
        break
      end
    end
    let index = index + 1
  end
  let close_us = -1
  if i_close >= 0
    let close_us = 1e6 * time[i_close]
  end
  let vout_end = vout_v[last]
  let pg_end = v(pg_$copy)[last]
  let gate_end = gate_v[last]
  let gap_mv = 1000 * (vout_end - v(vload_$copy)[last])
  let ok = 0
  if pg_end > 0.9 * vout_end
    if gate_end < 0.3 * vout_end
      let ok = 1
    end
  end
  let missed = missed + 1 - ok
  echo "vout_end_v_$copy = $&vout_end"
  echo "pg_end_v_$copy = $&pg_end"
  echo "done_n_end_v_$copy = $&gate_end"
  echo "vload_gap_mv_$copy = $&gap_mv"
  echo "close_us_$copy = $&close_us"
end
echo "copies_unconnected = $&missed"
.endc
.end
