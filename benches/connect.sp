lentune connect: start-up into 50 pF on VLOAD, resistive and constant-current load

.include spice/lentune.spice

* VOUT is fed as the pump is near its sensitivity: a source of constant power,
* 1.0 uA at 1.0 V, whose current rises as VOUT falls (1.075 uA at 0.93 V). It is
* capped at 2 uA below 0.5 V so that the rise from 0 V stays finite. Copy r has
* about 1 uA of resistive load at 1.0 V, copy c a 1 uA sink that fades out over
* the last 50 mV above 0 V, so that an open switch does not pull VLOAD negative.
* VREF is 0.475 V through 1 Mohm.
bsrc_r 0 vout_r i = 1u / max(v(vout_r), 0.5)
bsrc_c 0 vout_c i = 1u / max(v(vout_c), 0.5)
xcout_r vout_r 0 lentune_cout
xcout_c vout_c 0 lentune_cout
xlim_r vout_r 0 lentune_limiter
xlim_c vout_c 0 lentune_limiter

vref_src vref_in 0 0.475
rref_r vref_in vref_r 1meg
rref_c vref_in vref_c 1meg

xpg_r vout_r vref_r pg_r vload_r 0 ready_r lentune_power_good
xpg_c vout_c vref_c pg_c vload_c 0 ready_c lentune_power_good

cload_r vload_r 0 50p
cload_c vload_c 0 50p
xrload vload_r 0 0 sky130_fd_pr__res_high_po w=1 l=3077
bload vload_c 0 i = 1u * tanh(max(v(vload_c), 0) / 0.05)

* an empty macro at the start, not the operating point that the source sets
.ic v(vout_r)=0 v(vout_c)=0 v(vload_r)=0 v(vload_c)=0

.control
set num_threads=1
save v(vout_r) v(vout_c) v(pg_r) v(pg_c) v(vload_r) v(vload_c)
tran 500n 3m

* PG edges with a band: a rise counts when PG passes 0.7 VOUT, and the next
* one only after PG has fallen below 0.3 VOUT. Counting starts at VOUT = 0.5 V,
* because below that PG against VOUT is set by leakage. The samples are taken
* every 0.5 us, and a loop runs over them, so no measure can come back empty.
linearize
let points = length(time)
foreach copy r c
  let pg_v = v(pg_$copy)
  let vout_v = v(vout_$copy)
  let edges = 0
  let high = 0
  let armed = 0
  let vout_least = 10
  let index = 0
  while index < points
    if vout_v[index] > 0.5
      let armed = 1
    end
    if armed = 1
      if high = 0
        if pg_v[index] > 0.7 * vout_v[index]
          let high = 1
          let edges = edges + 1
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
  let pg_edges_$copy = edges
  let vout_min_$copy = vout_least
  let vload_end_$copy = v(vload_$copy)[points - 1]
end

echo "pg_edges_r = $&pg_edges_r"
echo "pg_edges_c = $&pg_edges_c"
let pg_edges = max(pg_edges_r, pg_edges_c)
echo "pg_edges = $&pg_edges"
echo "vout_min_r_v = $&vout_min_r"
echo "vout_min_c_v = $&vout_min_c"
let vload_final_v = min(vload_end_r, vload_end_c)
echo "vload_final_r_v = $&vload_end_r"
echo "vload_final_c_v = $&vload_end_c"
echo "vload_final_v = $&vload_final_v"
.endc
.end
