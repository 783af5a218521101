* Stand-ins for the macro's cells, for the test of the rerise bench's measurement:
* the comparator's output cmp is VOUT once VOUT passes twice the copy's VREF, and READY
* is VOUT once VOUT passes VREL plus twice the copy's VREF offset from 0.475 V, so each
* copy's trip and release are known.
.param vrel = 0.8
.subckt lentune_trimdrv VOUT READY TRIM3 TRIM2 TRIM1 TRIM0 G3 G2 G1 G0 VSS
.ends
.subckt lentune_bank RF VOUT VPLATE TRIM3 TRIM2 TRIM1 TRIM0 VSS
.ends
.subckt lentune_limiter VOUT VSS
.ends
.subckt lentune_cout VOUT VSS
c1 VOUT VSS 100p
.ends
.subckt stub_cmp VOUT VREF VSS
bcmp cmp VSS v = v(VOUT) * u(v(VOUT) - 2 * v(VREF))
.ends
.subckt lentune_power_good VOUT VREF PG VLOAD VSS READY
xcmp VOUT VREF VSS stub_cmp
bready READY VSS v = v(VOUT) * u(v(VOUT) - vrel - 2 * (v(VREF) - 0.475))
.ends
