lentune lockout: power-good lock-out with VREF at 0 V and with VREF lagging VOUT / 2 by 50 mV

.include spice/lentune.spice

* VOUT rises at 10 mV/us to 0.6 V and is held there for the current reading, then
* rises at 1 mV/us to 1.0 V through the release and falls at 2 mV/us to 0.3 V
* through the relock. Copy a sees VREF at 0 V, copy b a reference that lags
* VOUT / 2 by 50 mV, as a tag's own reference does while it settles, so in copy b
* the comparator wants PG high at every VOUT and only the lock-out holds it low.
* Copy c sees the lagging reference on a 30 mV/us rise from 0 to 1.2 V.
vsrc vout 0 pwl(0 0 60u 0.6 100u 0.6 500u 1.0 520u 1.0 870u 0.3)
vdd_a vout vout_a 0
vdd_b vout vout_b 0
vsrc_c vout_c 0 pwl(0 0 40u 1.2)

vref_a_src vref_a_in 0 0
rref_a vref_a_in vref_a 1meg
bref_b vref_b_in 0 v = max(v(vout) / 2 - 0.05, 0)
rref_b vref_b_in vref_b 1meg
bref_c vref_c_in 0 v = max(v(vout_c) / 2 - 0.05, 0)
rref_c vref_c_in vref_c 1meg

* tag load on each switch, about 1 uA at 1 V
xrload_a vload_a 0 0 sky130_fd_pr__res_high_po w=1 l=3077
xrload_b vload_b 0 0 sky130_fd_pr__res_high_po w=1 l=3077
xrload_c vload_c 0 0 sky130_fd_pr__res_high_po w=1 l=3077

xa vout_a vref_a pg_a vload_a 0 ready_a lentune_power_good
xb vout_b vref_b pg_b vload_b 0 ready_b lentune_power_good
xc vout_c vref_c pg_c vload_c 0 ready_c lentune_power_good

.control
set num_threads=1
save v(vout) v(pg_a) v(pg_b) v(vload_a) v(vload_b) v(ready_a) v(ready_b) i(vdd_a) i(vdd_b)
+ v(vout_c) v(ready_c) v(xb.xcmp.cmp)
tran 100n 870u

* release: ready crossing VOUT / 2 after the 0.6 V hold; the -1 stays if a
* measure fails
let rel_a = v(ready_a) - v(vout) / 2
let rel_b = v(ready_b) - v(vout) / 2
let t_rel_a = -1
let t_rel_b = -1
meas tran t_rel_a when rel_a=0 rise=1 td=100u
meas tran t_rel_b when rel_b=0 rise=1 td=100u
if t_rel_a < 0 | t_rel_b < 0
  echo lockout: a release was not found
  quit 1
end
if t_rel_a > 500u | t_rel_b > 500u
  echo lockout: the release fell outside the rising ramp
  quit 1
end
meas tran release_a_v find v(vout) at=$&t_rel_a
meas tran release_v find v(vout) at=$&t_rel_b
echo "release_v = $&release_v"
echo "release_a_v = $&release_a_v"

* PG and VLOAD below the release, from 0 V, both copies
meas tran pg_a_max max v(pg_a) from=0 to=$&t_rel_a
meas tran pg_b_max max v(pg_b) from=0 to=$&t_rel_b
meas tran vload_a_max max v(vload_a) from=0 to=$&t_rel_a
meas tran vload_b_max max v(vload_b) from=0 to=$&t_rel_b
let pg_locked_max_v = max(pg_a_max, pg_b_max)
let vload_locked_max_v = max(vload_a_max, vload_b_max)
echo "pg_locked_max_v = $&pg_locked_max_v"
echo "vload_locked_max_v = $&vload_locked_max_v"

* copy b's comparator decides high once released, because its VREF lags
let pg_rel_b = v(xb.xcmp.cmp) - v(vout) / 2
let t_pg_b = -1
meas tran t_pg_b when pg_rel_b=0 rise=1 td=$&t_rel_b
if t_pg_b < 0 | t_pg_b > 500u
  echo lockout: PG did not rise after the release with VREF lagging
  quit 1
end
meas tran pg_rise_v find v(vout) at=$&t_pg_b
echo "pg_rise_v = $&pg_rise_v"

* release on the 30 mV/us rise, from 0.3 V on
let rel_c = v(ready_c) - v(vout_c) / 2
let t_rel_c = -1
meas tran t_rel_c when rel_c=0 rise=1 td=10u
if t_rel_c < 0 | t_rel_c > 40u
  echo lockout: no release on the 30 mV/us rise
  quit 1
end
meas tran release_fast_v find v(vout_c) at=$&t_rel_c
let release_step_mv = 1000 * (release_fast_v - release_v)
echo "release_fast_v = $&release_fast_v"
echo "release_step_mv = $&release_step_mv"

* the cell's current held at 0.6 V, worse of the two copies
let i_a = 1e9 * i(vdd_a)
let i_b = 1e9 * i(vdd_b)
let idd_a = -1
let idd_b = -1
meas tran idd_a avg i_a from=80u to=100u
meas tran idd_b avg i_b from=80u to=100u
if idd_a <= 0 | idd_b <= 0
  echo lockout: the current at 0.6 V was not measured
  quit 1
end
let idd_locked_na = max(idd_a, idd_b)
echo "idd_locked_na = $&idd_locked_na"

* relock on the falling ramp, taken last, because at ss with the wire loads
* READY may stay high down to 0.3 V; t_lock_b is then left unmeasured and
* the bench lists it as a measure that may fail
let t_lock_b = -1
meas tran t_lock_b when rel_b=0 fall=1 td=520u
if t_lock_b > 0
  meas tran relock_v find v(vout) at=$&t_lock_b
  let hysteresis_mv = 1000 * (release_v - relock_v)
  echo "relock_v = $&relock_v"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc
.end
