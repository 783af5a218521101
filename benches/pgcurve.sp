lentune pgcurve: PG, the comparator's output, VLOAD and VOUT on a slow ramp through both trips

.include spice/lentune.spice

* VOUT rises at 10 mV/us to 0.85 V, then at 1 mV/us to 1.05 V over the rising
* trip, is held there while VLOAD is precharged and the switch closes, and
* falls at 1 mV/us to 0.80 V over the falling trip. The source sits behind
* 50 kohm, VREF is 0.475 V through 1 Mohm, and VLOAD carries 1 Mohm and 50 pF.
vsrc src 0 pwl(0 0 85u 0.85 285u 1.05 685u 1.05 935u 0.80)
rsrc src vout 50k
xcout vout 0 lentune_cout

vref_src vref_in 0 0.475
rref vref_in vref 1meg

cload vload 0 50p
rload vload 0 1meg

xdut vout vref pg vload 0 ready lentune_power_good

.control
set num_threads=1
save v(vout) v(pg) v(vload) v(xdut.xcmp.cmp)
tran 100n 935u
linearize
let cmp = v(xdut.xcmp.cmp)
wrdata pgcurve.txt v(vout) cmp v(pg) v(vload)

* trips on the comparator's output, the pin's rise after the switch closes
let cmp_rel = cmp - v(vout) / 2
let pg_rel = v(pg) - v(vout) / 2
let t_rise = -1
let t_fall = -1
let t_pin = -1
meas tran t_rise when cmp_rel=0 rise=1 td=85u
meas tran t_fall when cmp_rel=0 fall=1 td=685u
meas tran t_pin when pg_rel=0 rise=1 td=85u
if t_rise < 0 | t_fall < 0 | t_pin < 0
  echo pgcurve: a trip or the PG pin's rise was not found
  quit 1
end
meas tran rise_trip_v find v(vout) at=$&t_rise
meas tran fall_trip_v find v(vout) at=$&t_fall
meas tran pg_rise_vout_v find v(vout) at=$&t_pin
meas tran pg_rise_vload_v find v(vload) at=$&t_pin
let hysteresis_mv = 1000 * (rise_trip_v - fall_trip_v)
let pg_after_trip_us = 1e6 * (t_pin - t_rise)
echo "rise_trip_v = $&rise_trip_v"
echo "fall_trip_v = $&fall_trip_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "pg_after_trip_us = $&pg_after_trip_us"
echo "pg_rise_vout_v = $&pg_rise_vout_v"
echo "pg_rise_vload_v = $&pg_rise_vload_v"
let t_after = t_fall + 2u
meas tran cmp_after_fall_v max cmp from=$&t_after to=935u
echo "cmp_after_fall_v = $&cmp_after_fall_v"

* edges of the comparator's output on the way down, with a band of 0.3 to
* 0.7 VOUT; more than one fall is a bounce at the falling trip
let points = length(time)
let vout_v = v(vout)
let falls = 0
let rises = 0
let high = 1
let index = 0
while index < points
  if time[index] > 685u
    if high = 1
      if cmp[index] < 0.3 * vout_v[index]
        let high = 0
        let falls = falls + 1
      end
    else
      if cmp[index] > 0.7 * vout_v[index]
        let high = 1
        let rises = rises + 1
      end
    end
  end
  let index = index + 1
end
echo "cmp_falls = $&falls"
echo "cmp_rises_on_fall = $&rises"
.endc
.end
