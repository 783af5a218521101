* lentune main: -14 dBm at 900 MHz, VOUT held at 1.0 V, centre code

.include spice/lentune.spice

.param pin_dbm = -14
.param pin_level = {pin_dbm}
.param pavail = {1m * pwr(10, pin_level / 10)}
.param vamp = {sqrt(8 * 50 * pavail)}
.include benches/match.inc
.param period = {1 / freq}

* tester: VOUT held, VREF, trim straps at code 7
vhold hold 0 1.0
rhold hold vout 1
vref_src vref_in 0 0.475
rref vref_in vref 10k
rt3 t3 0 1k
rt2 t2 vout 1k
rt1 t1 vout 1k
rt0 t0 vout 1k

xdut rf vout vload pg vref t3 t2 t1 t0 0 lentune

* ideal ladder start, and VLOAD at VOUT: the load connected, as it is once settled at 1.0 V
.ic v(vout)=1.0 v(vload)=1.0 v(xdut.xrect.n1)=0.0625 v(xdut.xrect.n2)=0.125 v(xdut.xrect.n3)=0.1875
+ v(xdut.xrect.n4)=0.25 v(xdut.xrect.n5)=0.3125 v(xdut.xrect.n6)=0.375 v(xdut.xrect.n7)=0.4375
+ v(xdut.xrect.n8)=0.5 v(xdut.xrect.n9)=0.5625 v(xdut.vplate)=0.625 v(xdut.xrect.n11)=0.6875
+ v(xdut.xrect.n12)=0.75 v(xdut.xrect.n13)=0.8125 v(xdut.xrect.n14)=0.875 v(xdut.xrect.n15)=0.9375

.tran {period / 100} {300 * period} 0 {period / 40}

.control
set num_threads=1
save i(vhold) i(vport) v(port) v(pg) v(pav)
run
let period = 1 / 900e6
let t200 = 200 * period
let t300 = 300 * period
let pport = v(port) * i(vport)
meas tran pin_w avg pport from=$&t200 to=$&t300
meas tran pg_min min v(pg) from=$&t200 to=$&t300
let pin_uw = pin_w * 1e6
echo "pin_uw = $&pin_uw"
echo "pg_v = $&pg_min"
wrdata main_wave.txt v(port) i(vport) i(vhold) v(pav)
.endc
.end
