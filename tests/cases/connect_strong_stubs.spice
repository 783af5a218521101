* Stand-ins for the macro's cells, for the test of the connect_strong bench's measurement:
* PG follows VOUT from VPG up to VTOP, and the switch's gate done_n falls to 0 V at VCLOSE.
* The limiter clamps VOUT near 1.5 V and Cout is 100 pF, so each copy's times are known.
.param vpg = 0.92 vclose = 1.02 vtop = 1.6
.subckt lentune_trimdrv VOUT READY TRIM3 TRIM2 TRIM1 TRIM0 G3 G2 G1 G0 VSS
.ends
.subckt lentune_bank RF VOUT VPLATE TRIM3 TRIM2 TRIM1 TRIM0 VSS
.ends
.subckt lentune_limiter VOUT VSS
blim VOUT VSS i = 1m * (v(VOUT) - 1.5) * u(v(VOUT) - 1.5)
.ends
.subckt lentune_cout VOUT VSS
c1 VOUT VSS 100p
.ends
.subckt stub_cmp VOUT PG VSS
bdone done_n VSS v = v(VOUT) * (1 - u(v(VOUT) - vclose))
bpg PG VSS v = v(VOUT) * u(v(VOUT) - vpg) * (1 - u(v(VOUT) - vtop))
.ends
.subckt lentune_power_good VOUT VREF PG VLOAD VSS READY
xcmp VOUT PG VSS stub_cmp
.ends
