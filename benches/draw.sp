lentune draw: limiter and pgood at VOUT = vdd, approached from above and from below

.include spice/lentune.spice

* Copy a is ramped 0.1 V above vdd and brought back, as the pump leaves it
* after start-up, and copy b goes straight up to vdd, which also takes it
* through the rising trip. Copy c sits 20 mV under vdd with VREF raised so
* that PG stays low, which is the draw that the pump must cover before the
* trip. VLOAD is left open, so the tag's load is not counted. The 0 V sources
* in series with the limiters split each draw into its two shares.
vabove src_a 0 pwl(0 0 36.67u {vdd + 0.1} 46.67u {vdd})
ra src_a vout_a 1k
vlim_a vout_a vlim_a 0
xlim_a vlim_a 0 lentune_limiter
xpg_a vout_a vref_a pg_a vload_a 0 ready_a lentune_power_good
vref_a_src vref_a_in 0 0.475
rref_a vref_a_in vref_a 1meg

vbelow src_b 0 pwl(0 0 33.33u {vdd})
rb src_b vout_b 1k
xlim_b vout_b 0 lentune_limiter
xpg_b vout_b vref_b pg_b vload_b 0 ready_b lentune_power_good
vref_b_src vref_b_in 0 0.475
rref_b vref_b_in vref_b 1meg

vlow src_c 0 pwl(0 0 33.33u {vdd - 0.02})
rc src_c vout_c 1k
vlim_c vout_c vlim_c 0
xlim_c vlim_c 0 lentune_limiter
xpg_c vout_c vref_c pg_c vload_c 0 ready_c lentune_power_good
vref_c_src vref_c_in 0 {(vdd - 0.02) / 2 + 0.005}
rref_c vref_c_in vref_c 1meg

.control
set num_threads=1
save i(vabove) i(vbelow) i(vlow) i(vlim_a) i(vlim_c) v(pg_a) v(pg_b) v(pg_c) v(vout_c)
tran 50n 250u

* mean currents over the settled window
let i_above = -1e9 * i(vabove)
let i_below = -1e9 * i(vbelow)
let i_low = -1e9 * i(vlow)
let i_lim_a = 1e9 * i(vlim_a)
let i_lim_c = 1e9 * i(vlim_c)
let idd_na = -1
let idd_below_na = -1
let idd_pglow_na = -1
let lim_na = -1
let lim_pglow_na = -1
let pg_v = -1
let pg_below_v = -1
let pg_low_v = -1
meas tran idd_na avg i_above from=200u to=250u
meas tran idd_below_na avg i_below from=200u to=250u
meas tran idd_pglow_na avg i_low from=200u to=250u
meas tran lim_na avg i_lim_a from=200u to=250u
meas tran lim_pglow_na avg i_lim_c from=200u to=250u
meas tran pg_v find v(pg_a) at=250u
meas tran pg_below_v find v(pg_b) at=250u
meas tran pg_low_v find v(pg_c) at=250u
if idd_na <= 0 | idd_below_na <= 0 | idd_pglow_na <= 0 | lim_na <= 0 | lim_pglow_na <= 0
  echo draw: a current was not measured
  quit 1
end
if pg_v < 0 | pg_below_v < 0 | pg_low_v < 0
  echo draw: a PG level was not measured
  quit 1
end
let idd_agree_pct = 100 * (idd_na - idd_below_na) / idd_na
let limiter_na = lim_na
let comparator_na = idd_na - lim_na
let comparator_pglow_na = idd_pglow_na - lim_pglow_na
echo "idd_na = $&idd_na"
echo "idd_below_na = $&idd_below_na"
echo "idd_agree_pct = $&idd_agree_pct"
echo "limiter_na = $&limiter_na"
echo "comparator_na = $&comparator_na"
echo "idd_pglow_na = $&idd_pglow_na"
echo "comparator_pglow_na = $&comparator_pglow_na"
echo "pg_v = $&pg_v"
echo "pg_below_v = $&pg_below_v"
echo "pg_low_v = $&pg_low_v"
.endc
.end
