lentune draw: limiter and pgood at VOUT = 1.0 V, approached from 1.1 V and from below

* Two copies. Copy a is ramped to 1.1 V and brought back to 1.0 V, as the
* pump leaves it after start-up, and copy b goes straight up to 1.0 V, which
* also takes it through the rising trip. VLOAD is left open: the tag's load is
* not counted.
vabove src_a 0 pwl(0 0 36.67u 1.1 46.67u 1.0)
ra src_a vout_a 1k
xlim_a vout_a 0 lentune_limiter
xpg_a vout_a vref_a pg_a vload_a 0 lentune_pgood
vref_a_src vref_a_in 0 0.475
rref_a vref_a_in vref_a 10k

vbelow src_b 0 pwl(0 0 33.33u 1.0)
rb src_b vout_b 1k
xlim_b vout_b 0 lentune_limiter
xpg_b vout_b vref_b pg_b vload_b 0 lentune_pgood
vref_b_src vref_b_in 0 0.475
rref_b vref_b_in vref_b 10k

.control
set num_threads=1
save i(vabove) i(vbelow) v(pg_a) v(pg_b)
tran 50n 250u

* mean current from each source over the settled window
let i_above = -1e9 * i(vabove)
let i_below = -1e9 * i(vbelow)
let idd_na = -1
let idd_below_na = -1
let pg_v = -1
let pg_below_v = -1
meas tran idd_na avg i_above from=200u to=250u
meas tran idd_below_na avg i_below from=200u to=250u
meas tran pg_v find v(pg_a) at=250u
meas tran pg_below_v find v(pg_b) at=250u
if idd_na <= 0 | idd_below_na <= 0 | pg_v < 0 | pg_below_v < 0
  echo draw: a measure failed
  quit 1
end
let idd_agree_pct = 100 * (idd_na - idd_below_na) / idd_na
echo "idd_na = $&idd_na"
echo "idd_below_na = $&idd_below_na"
echo "idd_agree_pct = $&idd_agree_pct"
echo "pg_v = $&pg_v"
echo "pg_below_v = $&pg_below_v"
.endc
.end
