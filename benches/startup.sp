* lentune startup: the whole macro from empty at -14 dBm, load off, trim straps at the tt trim code

.include spice/lentune.spice

.param pin_dbm = -14
.param pin_level = {pin_dbm}
.param pavail = {1m * pwr(10, pin_level / 10)}
.param vamp = {sqrt(8 * 50 * pavail)}
.include benches/match.inc
.param period = {1 / freq}

vref_src vref_in 0 0.475
rref vref_in vref 10k

* code 1, the code that the trim bench picks at tt
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 vout 1k

xdut rf vout vload pg vref t3 t2 t1 t0 0 lentune

* At the default tolerances the bank's weakly held switch gates drift to 0.7 V while VOUT is
* below 0.55 V, which slows the rise, so the solver runs tighter here.
.option reltol=1e-5 vntol=1e-10 abstol=1e-15

* 180 units of 300 cycles at most; every node starts at 0 V
.tran {period / 100} {54000 * period} 0 {period / 40} uic

.control
set num_threads=1
save v(vout) v(pg) v(xdut.ready)
echo "# code 1"

* a checkpoint every 225 cycles: the run pauses, prints VOUT's mean over its last 20 cycles and
* goes on, so the log holds the curve so far even if the run is cut short
let period = 1 / 900e6
let pitch = 225 * period
let stop_at = 54000 * period
let mark = pitch
let crossed = 0
stop when time > $&mark
run
while mark < stop_at
  let from = mark - 20 * period
  meas tran vmean avg v(vout) from=$&from to=$&mark
  meas tran pg_now find v(pg) at=$&mark
  meas tran ready_now find v(xdut.ready) at=$&mark
  echo "point $&mark $&vmean $&pg_now $&ready_now"
  if vmean > 0.9
    let crossed = 1
    break
  end
  let mark = mark + pitch
  delete all
  stop when time > $&mark
  resume
end
if crossed = 0
  echo "startup: VOUT did not reach 0.9 V"
  quit 1
end
meas tran t09 when v(vout)=0.9 rise=1
meas tran t05 when v(vout)=0.5 rise=1
let t09_us = t09 * 1e6
let t05_us = t05 * 1e6
echo "t05_us = $&t05_us"
echo "startup_us = $&t09_us"
.endc
.end
