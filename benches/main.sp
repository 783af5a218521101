* lentune main: -14 dBm at 900 MHz, VOUT held at 1.0 V, centre code

.include spice/lentune.spice

.param pin_dbm = -14
.param freq = 900meg
.param lmatch = 82n
.param vamp = {sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
.param period = {1 / freq}
.param pavail = {1m * pwr(10, pin_dbm / 10)}

* antenna and external inductor
vant ant 0 dc 0 sin(0 {vamp} {freq})
rant ant port 50
vport port port_m 0
lmatch port_m lx {lmatch}
rmatch lx rf {2 * 3.14159265 * freq * lmatch / 8}

* tester: VOUT held, VREF, trim straps at code 7
vhold hold 0 1.0
rhold hold vout 1
vref_src vref_in 0 0.475
rref vref_in vref 10k
rt3 t3 0 100k
rt2 t2 vout 100k
rt1 t1 vout 100k
rt0 t0 vout 100k

* available power, read by the control block
vpav pav 0 {pavail}

xdut rf vout vload pg vref t3 t2 t1 t0 0 lentune

* ideal ladder start
.ic v(vout)=1.0 v(xdut.xrect.n1)=0.0625 v(xdut.xrect.n2)=0.125 v(xdut.xrect.n3)=0.1875
+ v(xdut.xrect.n4)=0.25 v(xdut.xrect.n5)=0.3125 v(xdut.xrect.n6)=0.375 v(xdut.xrect.n7)=0.4375
+ v(xdut.vmid)=0.5 v(xdut.xrect.n9)=0.5625 v(xdut.xrect.n10)=0.625 v(xdut.xrect.n11)=0.6875
+ v(xdut.xrect.n12)=0.75 v(xdut.xrect.n13)=0.8125 v(xdut.xrect.n14)=0.875 v(xdut.xrect.n15)=0.9375

.tran {period / 100} {300 * period} 0 {period / 40}

.control
set num_threads=1
save i(vhold) i(vport) v(port) v(pg) v(pav)
run
let iout = i(vhold)
let period = 1 / 900e6
let t200 = 200 * period
let t250 = 250 * period
let t300 = 300 * period
let pport = v(port) * i(vport)
meas tran iout_a avg iout from=$&t200 to=$&t300
meas tran iout_early avg iout from=$&t200 to=$&t250
meas tran iout_late avg iout from=$&t250 to=$&t300
meas tran pin_w avg pport from=$&t200 to=$&t300
meas tran pg_min min v(pg) from=$&t200 to=$&t300
if iout_a = 0
  echo main: no current measured
  quit 1
end
let iout_ua = iout_a * 1e6
let pce_pct = 100 * iout_a * 1.0 / v(pav)[0]
let drift_pct = 100 * (iout_late - iout_early) / abs(iout_late)
let pin_uw = pin_w * 1e6
let pg_v = pg_min
echo "iout_ua = $&iout_ua"
echo "pce_pct = $&pce_pct"
echo "drift_pct = $&drift_pct"
echo "pin_uw = $&pin_uw"
echo "pg_v = $&pg_v"
wrdata main_port.txt v(port) i(vport) iout
.endc
.end
