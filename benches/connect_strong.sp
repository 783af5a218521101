lentune connect_strong: the load connection in a strong field, VOUT at the limiter's clamp or held high

.include spice/lentune.spice

* Each copy is the macro less its pump: limiter, power good with its lock-out,
* trim driver with the straps at code 15, bank (RF and the plate node at VSS,
* so that it loads VOUT only through its switches' wells) and Cout.
* VREF is 0.475 V through 1 kohm, PG carries 20 fF, and VLOAD 50 pF with either
* a 1 Mohm bench resistor (copies ending r) or a 1 uA sink that fades out over
* the last 50 mV above 0 V (copies ending c).
*
* Copies a and b are fed from empty by a stand-in for the pump in a strong
* field: a source switched on at t = 0 whose current falls linearly from 20 uA
* (a) or 100 uA (b) at 0 V to zero at 4 V, so the limiter holds VOUT at its
* clamp. Copies l, m and h sit on a stiff rail that rises at 0.1 V/us from 0 V
* to 1.4, 1.7 and 2.0 V and stays there.
.subckt strong_macro vout vref pg vload
xdrv vout ready vout vout vout vout g3 g2 g1 g0 0 lentune_trimdrv
xbank 0 vout 0 g3 g2 g1 g0 0 lentune_bank
xlim vout 0 lentune_limiter
xpg vout vref pg vload 0 ready lentune_power_good
xcout vout 0 lentune_cout
cpg pg 0 20f
cload vload 0 50p
.ends strong_macro

vref_src vref_in 0 0.475
rref vref_in vref 1k

bsrc_ar 0 vout_ar i = 20u * max(1 - v(vout_ar) / 4, 0)
bsrc_ac 0 vout_ac i = 20u * max(1 - v(vout_ac) / 4, 0)
bsrc_br 0 vout_br i = 100u * max(1 - v(vout_br) / 4, 0)
bsrc_bc 0 vout_bc i = 100u * max(1 - v(vout_bc) / 4, 0)
vrail_l rail_l 0 pwl(0 0 14u 1.4)
vrail_m rail_m 0 pwl(0 0 17u 1.7)
vrail_h rail_h 0 pwl(0 0 20u 2.0)
vsense_lr rail_l vout_lr 0
vsense_lc rail_l vout_lc 0
vsense_mr rail_m vout_mr 0
vsense_mc rail_m vout_mc 0
vsense_hr rail_h vout_hr 0
vsense_hc rail_h vout_hc 0

xm_ar vout_ar vref pg_ar vload_ar strong_macro
xm_ac vout_ac vref pg_ac vload_ac strong_macro
xm_br vout_br vref pg_br vload_br strong_macro
xm_bc vout_bc vref pg_bc vload_bc strong_macro
xm_lr vout_lr vref pg_lr vload_lr strong_macro
xm_lc vout_lc vref pg_lc vload_lc strong_macro
xm_mr vout_mr vref pg_mr vload_mr strong_macro
xm_mc vout_mc vref pg_mc vload_mc strong_macro
xm_hr vout_hr vref pg_hr vload_hr strong_macro
xm_hc vout_hc vref pg_hc vload_hc strong_macro

rload_ar vload_ar 0 1meg
rload_br vload_br 0 1meg
rload_lr vload_lr 0 1meg
rload_mr vload_mr 0 1meg
rload_hr vload_hr 0 1meg
bload_ac vload_ac 0 i = 1u * tanh(max(v(vload_ac), 0) / 0.05)
bload_bc vload_bc 0 i = 1u * tanh(max(v(vload_bc), 0) / 0.05)
bload_lc vload_lc 0 i = 1u * tanh(max(v(vload_lc), 0) / 0.05)
bload_mc vload_mc 0 i = 1u * tanh(max(v(vload_mc), 0) / 0.05)
bload_hc vload_hc 0 i = 1u * tanh(max(v(vload_hc), 0) / 0.05)

* an empty macro at the start, not the operating point that the sources set
.ic v(vout_ar)=0 v(vout_ac)=0 v(vout_br)=0 v(vout_bc)=0
+ v(vload_ar)=0 v(vload_ac)=0 v(vload_br)=0 v(vload_bc)=0 v(vload_lr)=0 v(vload_lc)=0
+ v(vload_mr)=0 v(vload_mc)=0 v(vload_hr)=0 v(vload_hc)=0

.control
set num_threads=1
save v(vout_ar) v(vout_ac) v(vout_br) v(vout_bc) v(vout_lr) v(vout_lc) v(vout_mr) v(vout_mc) v(vout_hr) v(vout_hc)
save v(pg_ar) v(pg_ac) v(pg_br) v(pg_bc) v(pg_lr) v(pg_lc) v(pg_mr) v(pg_mc) v(pg_hr) v(pg_hc)
save v(xm_ar.xpg.xcmp.done_n) v(xm_ac.xpg.xcmp.done_n) v(xm_br.xpg.xcmp.done_n) v(xm_bc.xpg.xcmp.done_n)
save v(xm_lr.xpg.xcmp.done_n) v(xm_lc.xpg.xcmp.done_n) v(xm_mr.xpg.xcmp.done_n) v(xm_mc.xpg.xcmp.done_n)
save v(xm_hr.xpg.xcmp.done_n) v(xm_hc.xpg.xcmp.done_n)
tran 500n 1m

* A copy is connected when, at 1 ms, PG is above 0.7 VOUT and the switch's gate
* done_n is below VOUT / 2. The first sample where each held is printed as
* well, or -1 where it never did, and connect_latest_us is the latest of both
* over the copies that are connected. The samples are taken every 0.5 us and a
* loop runs over them, so no measure can come back empty.
linearize
let points = length(time)
* ngspice reads a dot after $copy as part of the variable's name, so the
* switch gates are named one by one
let gate_ar = v(xm_ar.xpg.xcmp.done_n)
let gate_ac = v(xm_ac.xpg.xcmp.done_n)
let gate_br = v(xm_br.xpg.xcmp.done_n)
let gate_bc = v(xm_bc.xpg.xcmp.done_n)
let gate_lr = v(xm_lr.xpg.xcmp.done_n)
let gate_lc = v(xm_lc.xpg.xcmp.done_n)
let gate_mr = v(xm_mr.xpg.xcmp.done_n)
let gate_mc = v(xm_mc.xpg.xcmp.done_n)
let gate_hr = v(xm_hr.xpg.xcmp.done_n)
let gate_hc = v(xm_hc.xpg.xcmp.done_n)
let missed = 0
let latest = -1
foreach copy ar ac br bc lr lc mr mc hr hc
  let vout_v = v(vout_$copy)
  let pg_v = v(pg_$copy)
  let gate_v = gate_$copy
  let i_pg = -1
  let i_close = -1
  let index = 0
  while index < points
    if vout_v[index] > 0.5
      if i_pg < 0
        if pg_v[index] > 0.7 * vout_v[index]
          let i_pg = index
        end
      end
      if i_close < 0
        if gate_v[index] < 0.5 * vout_v[index]
          let i_close = index
        end
      end
    end
    let index = index + 1
  end
  let last = points - 1
  let pg_us = -1
  let close_us = -1
  if i_pg >= 0
    let pg_us = 1e6 * time[i_pg]
  end
  if i_close >= 0
    let close_us = 1e6 * time[i_close]
  end
  let vout_end = vout_v[last]
  let pg_end = pg_v[last]
  let gate_end = gate_v[last]
  let ok = 0
  if pg_end > 0.7 * vout_end
    if gate_end < 0.5 * vout_end
      let ok = 1
    end
  end
  let missed = missed + 1 - ok
  if ok = 1
    if pg_us > latest
      let latest = pg_us
    end
    if close_us > latest
      let latest = close_us
    end
  end
  echo "vout_end_v_$copy = $&vout_end"
  echo "pg_end_v_$copy = $&pg_end"
  echo "done_n_end_v_$copy = $&gate_end"
  echo "pg_rise_us_$copy = $&pg_us"
  echo "close_us_$copy = $&close_us"
end
echo "copies_unconnected = $&missed"
echo "connect_latest_us = $&latest"
.endc
.end
