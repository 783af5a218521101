* lentune limit: 0 dBm at 900 MHz, load off, VOUT free from 1.8 V

.include spice/lentune.spice

.param pin_dbm = 0
.param pin_level = {pin_dbm}
.param pavail = {1m * pwr(10, pin_level / 10)}
.param vamp = {sqrt(8 * 50 * pavail)}
.include benches/match.inc
.param period = {1 / freq}

* VREF and trim straps at code 7, load off
vref_src vref_in 0 0.475
rref vref_in vref 10k
rt3 t3 0 1k
rt2 t2 vout 1k
rt1 t1 vout 1k
rt0 t0 vout 1k

xdut rf vout vload pg vref t3 t2 t1 t0 0 lentune

* ladder started at 1.8 V so that only its slow mode is left to settle
.ic v(vout)=1.8 v(xdut.xrect.n1)=0.1125 v(xdut.xrect.n2)=0.225 v(xdut.xrect.n3)=0.3375
+ v(xdut.xrect.n4)=0.45 v(xdut.xrect.n5)=0.5625 v(xdut.xrect.n6)=0.675 v(xdut.xrect.n7)=0.7875
+ v(xdut.xrect.n8)=0.9 v(xdut.xrect.n9)=1.0125 v(xdut.vplate)=1.125 v(xdut.xrect.n11)=1.2375
+ v(xdut.xrect.n12)=1.35 v(xdut.xrect.n13)=1.4625 v(xdut.xrect.n14)=1.575 v(xdut.xrect.n15)=1.6875

* 50 points a cycle over 3 us (2700 cycles), stored from 2 us on. At 25
* points a cycle the pump's current comes out low and VOUT reads 7 mV low
* at tt.
.tran {period / 50} 3u 2u {period / 50}

.control
set num_threads=1
set filetype=ascii

* every net of a 1.8 V device and every bank plate, for benches/stress.py
* (python3 benches/stress.py --nodes lists them)
save v(pg) v(t0) v(t1) v(t2) v(t3) v(vload) v(vout) v(vref) v(xdut.g0) v(xdut.g1) v(xdut.g2)
+ v(xdut.g3) v(xdut.ready) v(xdut.vplate) v(xdut.xbank.p0_0) v(xdut.xbank.p1_0) v(xdut.xbank.p1_1)
+ v(xdut.xbank.p2_0) v(xdut.xbank.p2_1) v(xdut.xbank.p2_2) v(xdut.xbank.p2_3) v(xdut.xbank.p3_0)
+ v(xdut.xbank.p3_1) v(xdut.xbank.p3_2) v(xdut.xbank.p3_3) v(xdut.xbank.p3_4) v(xdut.xbank.p3_5)
+ v(xdut.xbank.p3_6) v(xdut.xbank.p3_7) v(xdut.xdrv.nand0) v(xdut.xdrv.nand1) v(xdut.xdrv.nand2)
+ v(xdut.xdrv.nand3) v(xdut.xdrv.stack0) v(xdut.xdrv.stack1) v(xdut.xdrv.stack2) v(xdut.xdrv.stack3)
+ v(xdut.xlim.gate) v(xdut.xlim.knee) v(xdut.xpg.hold) v(xdut.xpg.lock) v(xdut.xpg.xcmp.clamp)
+ v(xdut.xpg.xcmp.cmp) v(xdut.xpg.xcmp.db1_a) v(xdut.xpg.xcmp.db3_a) v(xdut.xpg.xcmp.det_bias)
+ v(xdut.xpg.xcmp.det_bias2) v(xdut.xpg.xcmp.det_bias3) v(xdut.xpg.xcmp.det_bias4)
+ v(xdut.xpg.xcmp.det_en) v(xdut.xpg.xcmp.det_m) v(xdut.xpg.xcmp.done) v(xdut.xpg.xcmp.done_n)
+ v(xdut.xpg.xcmp.dt1_a) v(xdut.xpg.xcmp.dt2_a) v(xdut.xpg.xcmp.fast) v(xdut.xpg.xcmp.fast_dis)
+ v(xdut.xpg.xcmp.fast_gnd) v(xdut.xpg.xcmp.fast_src) v(xdut.xpg.xcmp.floor)
+ v(xdut.xpg.xcmp.latch_n) v(xdut.xpg.xcmp.latch_p) v(xdut.xpg.xcmp.mirror) v(xdut.xpg.xcmp.near)
+ v(xdut.xpg.xcmp.near_ref) v(xdut.xpg.xcmp.pc_bias) v(xdut.xpg.xcmp.pc_bias2) v(xdut.xpg.xcmp.pc_d)
+ v(xdut.xpg.xcmp.pc_en) v(xdut.xpg.xcmp.pc_m) v(xdut.xpg.xcmp.pc_tail) v(xdut.xpg.xcmp.pc_y)
+ v(xdut.xpg.xcmp.pg_mid) v(xdut.xpg.xcmp.pg_n) v(xdut.xpg.xcmp.sink) v(xdut.xpg.xcmp.sink_a)
+ v(xdut.xpg.xcmp.sink_fast) v(xdut.xpg.xcmp.stage1) v(xdut.xpg.xcmp.stage2) v(xdut.xpg.xcmp.tail)
+ v(xdut.xpg.xcmp.tail_a) v(xdut.xpg.xcmp.tail_fast) v(xdut.xpg.xcmp.tap) v(xdut.xpg.xcmp.tap_extra)
+ v(xdut.xpg.xcmp.vref_b) v(xdut.xpg.xlock.deep) v(xdut.xpg.xlock.hold_mid) v(xdut.xpg.xlock.lk_det)
+ v(xdut.xpg.xlock.lk_h) v(xdut.xpg.xlock.lk_p) v(xdut.xpg.xlock.lk_q) v(xdut.xpg.xlock.lk_r)
+ v(xdut.xpg.xlock.lk_s) v(xdut.xpg.xlock.lk_x) v(xdut.xpg.xlock.n_w) v(xdut.xpg.xlock.n_ws)
run
write stress.raw v(pg) v(t0) v(t1) v(t2) v(t3) v(vload) v(vout) v(vref) v(xdut.g0) v(xdut.g1)
+ v(xdut.g2) v(xdut.g3) v(xdut.ready) v(xdut.vplate) v(xdut.xbank.p0_0) v(xdut.xbank.p1_0)
+ v(xdut.xbank.p1_1) v(xdut.xbank.p2_0) v(xdut.xbank.p2_1) v(xdut.xbank.p2_2) v(xdut.xbank.p2_3)
+ v(xdut.xbank.p3_0) v(xdut.xbank.p3_1) v(xdut.xbank.p3_2) v(xdut.xbank.p3_3) v(xdut.xbank.p3_4)
+ v(xdut.xbank.p3_5) v(xdut.xbank.p3_6) v(xdut.xbank.p3_7) v(xdut.xdrv.nand0) v(xdut.xdrv.nand1)
+ v(xdut.xdrv.nand2) v(xdut.xdrv.nand3) v(xdut.xdrv.stack0) v(xdut.xdrv.stack1) v(xdut.xdrv.stack2)
+ v(xdut.xdrv.stack3) v(xdut.xlim.gate) v(xdut.xlim.knee) v(xdut.xpg.hold) v(xdut.xpg.lock)
+ v(xdut.xpg.xcmp.clamp) v(xdut.xpg.xcmp.cmp) v(xdut.xpg.xcmp.db1_a) v(xdut.xpg.xcmp.db3_a)
+ v(xdut.xpg.xcmp.det_bias) v(xdut.xpg.xcmp.det_bias2) v(xdut.xpg.xcmp.det_bias3)
+ v(xdut.xpg.xcmp.det_bias4) v(xdut.xpg.xcmp.det_en) v(xdut.xpg.xcmp.det_m) v(xdut.xpg.xcmp.done)
+ v(xdut.xpg.xcmp.done_n) v(xdut.xpg.xcmp.dt1_a) v(xdut.xpg.xcmp.dt2_a) v(xdut.xpg.xcmp.fast)
+ v(xdut.xpg.xcmp.fast_dis) v(xdut.xpg.xcmp.fast_gnd) v(xdut.xpg.xcmp.fast_src)
+ v(xdut.xpg.xcmp.floor) v(xdut.xpg.xcmp.latch_n) v(xdut.xpg.xcmp.latch_p) v(xdut.xpg.xcmp.mirror)
+ v(xdut.xpg.xcmp.near) v(xdut.xpg.xcmp.near_ref) v(xdut.xpg.xcmp.pc_bias) v(xdut.xpg.xcmp.pc_bias2)
+ v(xdut.xpg.xcmp.pc_d) v(xdut.xpg.xcmp.pc_en) v(xdut.xpg.xcmp.pc_m) v(xdut.xpg.xcmp.pc_tail)
+ v(xdut.xpg.xcmp.pc_y) v(xdut.xpg.xcmp.pg_mid) v(xdut.xpg.xcmp.pg_n) v(xdut.xpg.xcmp.sink)
+ v(xdut.xpg.xcmp.sink_a) v(xdut.xpg.xcmp.sink_fast) v(xdut.xpg.xcmp.stage1) v(xdut.xpg.xcmp.stage2)
+ v(xdut.xpg.xcmp.tail) v(xdut.xpg.xcmp.tail_a) v(xdut.xpg.xcmp.tail_fast) v(xdut.xpg.xcmp.tap)
+ v(xdut.xpg.xcmp.tap_extra) v(xdut.xpg.xcmp.vref_b) v(xdut.xpg.xlock.deep)
+ v(xdut.xpg.xlock.hold_mid) v(xdut.xpg.xlock.lk_det) v(xdut.xpg.xlock.lk_h) v(xdut.xpg.xlock.lk_p)
+ v(xdut.xpg.xlock.lk_q) v(xdut.xpg.xlock.lk_r) v(xdut.xpg.xlock.lk_s) v(xdut.xpg.xlock.lk_x)
+ v(xdut.xpg.xlock.n_w) v(xdut.xpg.xlock.n_ws)

* settled window 2 to 3 us
meas tran vout_top max v(vout) from=2u to=3u
meas tran vout_early avg v(vout) from=2u to=2.5u
meas tran vout_late avg v(vout) from=2.5u to=3u
if vout_top = 0 or vout_early = 0 or vout_late = 0
  echo limit: window not reached
  quit 1
end
let vout_max_v = vout_top
let vout_drift_mv = 1000 * (vout_late - vout_early)
echo "vout_max_v = $&vout_max_v"
echo "vout_drift_mv = $&vout_drift_mv"
.endc
.end
