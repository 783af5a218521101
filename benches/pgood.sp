lentune pgood: VOUT ramped through 50 kohm, rising and falling trips, VREF 0.475 V through 1 Mohm

.include spice/lentune.spice

.param vref_v = 0.475

* One source drives every ramp, so that the fast and slow trips come from the
* same sample:
*   30 mV/us up to 1.2 V, down to 0.7 V and held until PG has fallen
*   1 mV/us from 0.9 V to 1.0 V over the rising trip
*   back to 1.2 V and held for 315 us, then 1 mV/us from 1.02 V down over
*   the falling trip
*   up to 2.25 V for the device voltage check
* Right after the slow rising trip the load is precharged with VOUT held near
* 0.94 V. The main switch closes only once VLOAD has caught up, which takes up
* to 250 us at ss with 1 uA of load, hence the long hold at 1.2 V. The falling
* trip and the switch drop are taken on the way down from 1.2 V, where the
* source carries the load. At the end the load and the cell's own current drop
* about 0.14 V across rsrc, so the source goes to 2.14 V to bring VOUT to about
* 2.0 V.
vsrc src 0 pwl(0 0 40u 1.2 50u 1.2 66.67u 0.7 86.67u 0.7 93.33u 0.9 193.33u 1.0
+ 200u 1.2 515u 1.2 521u 1.02 681u 0.86 727u 2.14 760u 2.14)
rsrc src vout 50k
xcout vout 0 lentune_cout

* reference through the 1 Mohm output impedance of a nanowatt reference
vref_src vref_in 0 {vref_v}
rref vref_in vref 1meg

* tag load, about 1 uA at 1 V
xrload vload 0 0 sky130_fd_pr__res_high_po w=1 l=3077

xdut vout vref pg vload 0 ready lentune_power_good

.control
set num_threads=1
save v(vout) v(pg) v(vload) v(vref) v(vref_in) v(xdut.xcmp.cmp) v(xdut.xcmp.done_n)
save v(xdut.xcmp.clamp) v(xdut.xcmp.fast) v(xdut.xcmp.floor) v(xdut.xcmp.mirror) v(xdut.xcmp.pg_n)
save v(xdut.xcmp.sink) v(xdut.xcmp.sink_fast) v(xdut.xcmp.stage1) v(xdut.xcmp.stage2) v(xdut.xcmp.tail) v(xdut.xcmp.tail_fast)
save v(xdut.xcmp.tap) v(xdut.xcmp.tap_extra)
tran 20n 760u

* The trips are taken on the comparator's own output cmp, since the PG pin
* waits for the load switch as well. Crossings of cmp through VOUT / 2; the
* -1 stays if a measure fails. The rising trip is sought from VOUT = 0.3 V on,
* because below that no device conducts and cmp against VOUT / 2 is set by
* leakage alone; pg_low_max_v covers that range on the pin.
let cmp_v = v(xdut.xcmp.cmp)
let pg_rel = cmp_v - v(vout) / 2
let t_fast = -1
let t_slow = -1
let t_fall = -1
let t_090 = -1
let t_030 = -1
meas tran t_030 when v(vout)=0.3 rise=1
if t_030 < 0
  echo pgood: VOUT did not reach 0.3 V
  quit 1
end
meas tran t_fast when pg_rel=0 rise=1 td=$&t_030
meas tran t_slow when pg_rel=0 rise=1 td=87u
meas tran t_fall when pg_rel=0 fall=1 td=521u
meas tran t_090 when v(vout)=0.9 rise=1
if t_fast < 0 | t_slow < 0 | t_fall < 0 | t_090 < 0
  echo pgood: a crossing was not found
  quit 1
end
if t_fast > 50u | t_slow > 193u | t_fall > 681u
  echo pgood: a crossing fell outside its ramp
  quit 1
end
meas tran pg_hold find cmp_v at=86u
meas tran pg_pin_hold find v(pg) at=86u
if pg_hold > 0.1 | pg_pin_hold > 0.1
  echo pgood: PG did not fall before the slow ramp
  quit 1
end

* rising trip at 30 mV/us and at 1 mV/us, falling trip at 1 mV/us
meas tran v_fast find v(vout) at=$&t_fast
meas tran v_slow find v(vout) at=$&t_slow
meas tran fall_trip_v find v(vout) at=$&t_fall
meas tran vref_set find v(vref_in) at=1u
let trip_error_mv = 1000 * (v_fast - 2 * vref_set)
let trip_error_slow_mv = 1000 * (v_slow - 2 * vref_set)
let ramp_lag_mv = trip_error_mv - trip_error_slow_mv
echo "trip_error_mv = $&trip_error_mv"
echo "trip_error_slow_mv = $&trip_error_slow_mv"
echo "ramp_lag_mv = $&ramp_lag_mv"
echo "fall_trip_v = $&fall_trip_v"

* PG and the load stay low while VOUT rises from 0 V to 0.90 V
meas tran pg_low_max_v max v(pg) from=0 to=$&t_090
meas tran vload_low_max_v max v(vload) from=0 to=$&t_090
echo "pg_low_max_v = $&pg_low_max_v"
echo "vload_low_max_v = $&vload_low_max_v"

* the pin after the slow rising trip: it waits for the load switch to close.
* A sample whose pin never rises before the falling trip prints pg_pin_rose = 0
* and no pin figures; the trips above stand. The connect_samples bench judges
* the connection over the mismatch samples.
let pg_pin_rel = v(pg) - v(vout) / 2
let pin_top = -1
meas tran pin_top max pg_pin_rel from=$&t_slow to=$&t_fall
let pg_pin_rose = 0
if pin_top > 0
  let pg_pin_rose = 1
end
echo "pg_pin_rose = $&pg_pin_rose"
if pg_pin_rose > 0
  let t_pin = -1
  meas tran t_pin when pg_pin_rel=0 rise=1 td=$&t_slow
  if t_pin < 0 | t_pin > t_fall
    echo pgood: the PG pin's rise was not found
    quit 1
  end
  let pg_pin_delay_us = 1e6 * (t_pin - t_slow)
  meas tran vload_at_pin_v find v(vload) at=$&t_pin
  meas tran vout_at_pin_v find v(vout) at=$&t_pin
  echo "pg_pin_delay_us = $&pg_pin_delay_us"
  echo "vload_at_pin_v = $&vload_at_pin_v"
  echo "vout_at_pin_v = $&vout_at_pin_v"
else
  echo "pgood: the PG pin did not rise between the slow trip and the falling trip"
end

* current drawn from the reference over the whole run, as a magnitude
let iref_abs = abs(1e9 * (v(vref_in) - v(vref)) / 1e6)
let vref_current_na = -1
meas tran vref_current_na max iref_abs
if vref_current_na < 0
  echo pgood: the reference current was not measured
  quit 1
end
echo "vref_current_na = $&vref_current_na"

* switch drop where VOUT passes 0.95 V on the way down, load about 0.95 uA
let t_095 = -1
meas tran t_095 when v(vout)=0.95 fall=1 td=521u
if t_095 < 0 | t_095 > t_fall
  echo pgood: VOUT did not pass 0.95 V with PG high
  quit 1
end
meas tran vout_095 find v(vout) at=$&t_095
meas tran vload_095 find v(vload) at=$&t_095
let switch_drop_mv = 1000 * (vout_095 - vload_095)
echo "switch_drop_mv = $&switch_drop_mv"

* largest voltage between pairs of the comparator's nets below, VOUT up to 2.0 V;
* printed only, and the precharge, detector and lock-out nets other than done_n
* are not in the list
meas tran vout_top max v(vout)
define larger(a, b) a + pos(b - a) * (b - a)
let vo = v(vout)
let vr = v(vref)
let pgv = v(pg)
let net_cmp = cmp_v
let net_done_n = v(xdut.xcmp.done_n)
let vl = v(vload)
let net_clamp = v(xdut.xcmp.clamp)
let net_fast = v(xdut.xcmp.fast)
let net_floor = v(xdut.xcmp.floor)
let net_mirror = v(xdut.xcmp.mirror)
let net_pg_n = v(xdut.xcmp.pg_n)
let net_sink = v(xdut.xcmp.sink)
let net_sink_fast = v(xdut.xcmp.sink_fast)
let net_stage1 = v(xdut.xcmp.stage1)
let net_stage2 = v(xdut.xcmp.stage2)
let net_tail = v(xdut.xcmp.tail)
let net_tail_fast = v(xdut.xcmp.tail_fast)
let net_tap = v(xdut.xcmp.tap)
let net_tap_extra = v(xdut.xcmp.tap_extra)

let worst = abs(pgv - vo)
let worst = larger(worst, abs(pgv - net_fast))
let worst = larger(worst, abs(pgv - net_floor))
let worst = larger(worst, abs(pgv - net_pg_n))
let worst = larger(worst, abs(pgv - net_done_n))
let worst = larger(worst, abs(net_cmp - vo))
let worst = larger(worst, abs(net_cmp - net_fast))
let worst = larger(worst, abs(net_cmp - net_floor))
let worst = larger(worst, abs(net_cmp - net_pg_n))
let worst = larger(worst, abs(net_done_n - net_floor))
let worst = larger(worst, abs(vo - net_done_n))
let worst = larger(worst, abs(vl - vo))
let worst = larger(worst, abs(vl - net_pg_n))
let worst = larger(worst, abs(vo - net_clamp))
let worst = larger(worst, abs(vo - net_fast))
let worst = larger(worst, abs(vo - net_mirror))
let worst = larger(worst, abs(vo - net_pg_n))
let worst = larger(worst, abs(vo - net_stage1))
let worst = larger(worst, abs(vo - net_stage2))
let worst = larger(worst, abs(vo - net_tap))
let worst = larger(worst, abs(vr))
let worst = larger(worst, abs(vr - net_floor))
let worst = larger(worst, abs(vr - net_sink))
let worst = larger(worst, abs(vr - net_sink_fast))
let worst = larger(worst, abs(vr - net_tail))
let worst = larger(worst, abs(vr - net_tail_fast))
let worst = larger(worst, abs(net_fast))
let worst = larger(worst, abs(net_floor))
let worst = larger(worst, abs(net_mirror))
let worst = larger(worst, abs(net_pg_n))
let worst = larger(worst, abs(net_sink))
let worst = larger(worst, abs(net_sink_fast))
let worst = larger(worst, abs(net_stage1))
let worst = larger(worst, abs(net_tail))
let worst = larger(worst, abs(net_tail_fast))
let worst = larger(worst, abs(net_tap))
let worst = larger(worst, abs(net_tap_extra))
let worst = larger(worst, abs(net_clamp - net_floor))
let worst = larger(worst, abs(net_fast - net_floor))
let worst = larger(worst, abs(net_fast - net_tail))
let worst = larger(worst, abs(net_fast - net_tail_fast))
let worst = larger(worst, abs(net_floor - net_pg_n))
let worst = larger(worst, abs(net_floor - net_stage2))
let worst = larger(worst, abs(net_mirror - net_stage1))
let worst = larger(worst, abs(net_mirror - net_tail))
let worst = larger(worst, abs(net_pg_n - net_stage2))
let worst = larger(worst, abs(net_pg_n - net_tap))
let worst = larger(worst, abs(net_pg_n - net_tap_extra))
let worst = larger(worst, abs(net_stage1 - net_stage2))
let worst = larger(worst, abs(net_stage1 - net_tail))
let worst = larger(worst, abs(net_stage1 - net_tap))
let worst = larger(worst, abs(net_tail - net_tail_fast))
let worst = larger(worst, abs(net_tail - net_tap))
let worst = larger(worst, abs(net_tap - net_tap_extra))
let vmax_1v8_v = vecmax(worst)
echo "vout_top_v = $&vout_top"
echo "vmax_1v8_v = $&vmax_1v8_v"
.endc
.end
