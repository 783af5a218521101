lentune connect: start-up into 50 pF on VLOAD, resistive and constant-current load

.include spice/lentune.spice

* VOUT is fed as from a part that just meets the specification: a source of
* constant power that gives 1.0 uA for the load plus the block's own draw at
* 1.0 V, and whose current rises as VOUT falls. It is capped below 0.5 V so
* that the rise from 0 V stays finite. The draw is idraw, read in a first run
* from copy d and set before the second. Copy r has a 1 Mohm bench resistor on
* VLOAD, copy c a 1 uA sink that fades out over the last 50 mV above 0 V, so
* that an open switch does not pull VLOAD negative. Both carry 50 pF. VREF is
* 0.475 V through 1 Mohm.
.param idraw = 0
bsrc_r 0 vout_r i = ({1u + idraw}) / max(v(vout_r), 0.5)
bsrc_c 0 vout_c i = ({1u + idraw}) / max(v(vout_c), 0.5)
bsrc_e 0 vout_e i = ({1u + idraw}) / max(v(vout_e), 0.5)
vsrc_e vout_e 0 1.0
xcout_r vout_r 0 lentune_cout
xcout_c vout_c 0 lentune_cout
xlim_r vout_r 0 lentune_limiter
xlim_c vout_c 0 lentune_limiter

vref_src vref_in 0 0.475
rref_r vref_in vref_r 1meg
rref_c vref_in vref_c 1meg
rref_d vref_in vref_d 1meg

xpg_r vout_r vref_r pg_r vload_r 0 ready_r lentune_power_good
xpg_c vout_c vref_c pg_c vload_c 0 ready_c lentune_power_good

cload_r vload_r 0 50p
cload_c vload_c 0 50p
rload_r vload_r 0 1meg
bload vload_c 0 i = 1u * tanh(max(v(vload_c), 0) / 0.05)

* draw copy: limiter and power good held at 1.0 V with PG high and VLOAD open,
* brought down from 1.1 V as the draw bench does
vdraw src_d 0 pwl(0 0 36.67u 1.1 46.67u 1.0)
rdraw src_d vout_d 1k
xlim_d vout_d 0 lentune_limiter
xpg_d vout_d vref_d pg_d vload_d 0 ready_d lentune_power_good

* an empty macro at the start, not the operating point that the source sets
.ic v(vout_r)=0 v(vout_c)=0 v(vload_r)=0 v(vload_c)=0

.control
set num_threads=1

* first run: the draw at 1.0 V with PG high
save i(vdraw) v(pg_d) v(vout_d)
tran 50n 250u
let i_draw = -1e9 * i(vdraw)
let draw_na = -1
let draw_pg = -1
meas tran draw_na avg i_draw from=200u to=250u
meas tran draw_pg find v(pg_d) at=250u
if draw_na <= 0 | draw_pg < 0.9
  echo connect: the draw with PG high at 1.0 V was not measured
  quit 1
end
echo "draw_na = $&draw_na"
echo "draw_pg_v = $&draw_pg"
let idraw_a = draw_na * 1e-9
set idraw_set = $&idraw_a
alterparam idraw = $idraw_set
reset

* second run: the connection
save v(vout_r) v(vout_c) v(pg_r) v(pg_c) v(vload_r) v(vload_c)
save v(xpg_r.xcmp.cmp) v(xpg_c.xcmp.cmp) v(xpg_r.xcmp.done_n) v(xpg_c.xcmp.done_n) i(vsrc_e)
tran 500n 3m

* the source's current at 1.0 V as set, read from a copy held there
let i_set = 1e9 * i(vsrc_e)
let source_at_1v_na = i_set[length(i_set) - 1]
echo "source_at_1v_na = $&source_at_1v_na"

* PG edges with a band: a rise counts when PG passes 0.7 VOUT, and the next
* one only after PG has fallen below 0.3 VOUT. Counting starts at VOUT = 0.5 V,
* because below that PG against VOUT is set by leakage. PG counts as early
* while it is above VOUT / 2 with VLOAD under 0.9 V, from VOUT = 0.3 V on.
* The comparator's trip is where cmp passes VOUT / 2, and the switch closes
* where its gate done_n falls below VOUT / 2. The samples are taken every
* 0.5 us, and a loop runs over them, so no measure can come back empty.
linearize
let cmp_r = v(xpg_r.xcmp.cmp)
let cmp_c = v(xpg_c.xcmp.cmp)
let gate_r = v(xpg_r.xcmp.done_n)
let gate_c = v(xpg_c.xcmp.done_n)
wrdata connect_curve.txt v(vout_r) v(vload_r) v(pg_r) cmp_r v(vout_c) v(vload_c) v(pg_c) cmp_c
let points = length(time)
let step_us = 1e6 * (time[1] - time[0])
foreach copy r c
  let pg_v = v(pg_$copy)
  let vout_v = v(vout_$copy)
  let vload_v = v(vload_$copy)
  let cmp_v = cmp_$copy
  let gate_v = gate_$copy
  let edges = 0
  let high = 0
  let armed = 0
  let early = 0
  let vout_least = 10
  let i_trip = -1
  let i_close = -1
  let i_pg = -1
  let index = 0
  while index < points
    if vout_v[index] > 0.3
      if pg_v[index] > 0.5 * vout_v[index]
        if vload_v[index] < 0.9
          let early = early + step_us
        end
      end
    end
    if vout_v[index] > 0.5
      let armed = 1
    end
    if armed = 1
      if i_trip < 0
        if cmp_v[index] > 0.5 * vout_v[index]
          let i_trip = index
        end
      else
        if i_close < 0
          if gate_v[index] < 0.5 * vout_v[index]
            let i_close = index
          end
        end
      end
      if high = 0
        if pg_v[index] > 0.7 * vout_v[index]
          let high = 1
          let edges = edges + 1
          if i_pg < 0
            let i_pg = index
          end
        end
      else
        if pg_v[index] < 0.3 * vout_v[index]
          let high = 0
        end
      end
      if edges > 0
        if vout_v[index] < vout_least
          let vout_least = vout_v[index]
        end
      end
    end
    let index = index + 1
  end
  if edges = 0
    echo connect: PG never rose in copy $copy
    quit 1
  end
  if i_trip < 0 | i_close < 0
    echo connect: no trip or no switch closing in copy $copy
    quit 1
  end
  let pg_edges_$copy = edges
  let pg_early_$copy = early
  let vout_min_$copy = vout_least
  let vload_end_$copy = vload_v[points - 1]
  let trip_us_$copy = 1e6 * time[i_trip]
  let close_us_$copy = 1e6 * time[i_close]
  let pg_us_$copy = 1e6 * time[i_pg]
  let vload_pg_$copy = vload_v[i_pg]
  let vout_pg_$copy = vout_v[i_pg]
end

echo "pg_edges_r = $&pg_edges_r"
echo "pg_edges_c = $&pg_edges_c"
let pg_edges = max(pg_edges_r, pg_edges_c)
echo "pg_edges = $&pg_edges"
echo "pg_early_r_us = $&pg_early_r"
echo "pg_early_c_us = $&pg_early_c"
let pg_early_us = max(pg_early_r, pg_early_c)
echo "pg_early_us = $&pg_early_us"
echo "vout_min_r_v = $&vout_min_r"
echo "vout_min_c_v = $&vout_min_c"
let vload_final_v = min(vload_end_r, vload_end_c)
echo "vload_final_r_v = $&vload_end_r"
echo "vload_final_c_v = $&vload_end_c"
echo "vload_final_v = $&vload_final_v"

* when PG rose against the comparator's trip and the switch closing
let after_trip_r = pg_us_r - trip_us_r
let after_close_r = pg_us_r - close_us_r
echo "trip_r_us = $&trip_us_r"
echo "close_r_us = $&close_us_r"
echo "pg_rise_r_us = $&pg_us_r"
echo "pg_after_trip_r_us = $&after_trip_r"
echo "pg_after_close_r_us = $&after_close_r"
echo "vload_at_pg_r_v = $&vload_pg_r"
echo "vout_at_pg_r_v = $&vout_pg_r"
let after_trip_c = pg_us_c - trip_us_c
let after_close_c = pg_us_c - close_us_c
echo "trip_c_us = $&trip_us_c"
echo "close_c_us = $&close_us_c"
echo "pg_rise_c_us = $&pg_us_c"
echo "pg_after_trip_c_us = $&after_trip_c"
echo "pg_after_close_c_us = $&after_close_c"
echo "vload_at_pg_c_v = $&vload_pg_c"
echo "vout_at_pg_c_v = $&vout_pg_c"
.endc
.end
