* Stand-ins for the macro's cells, for the test of the connect_samples bench's measurement:
* done_n falls to 0 V once VOUT passes VCLOSE, PG is KPG times VOUT from VPG up to VTOP, and
* VLOAD sits VGAP under VOUT. The limiter clamps VOUT near 1.5 V and Cout is 100 pF.
.param vpg = 0.8 vclose = 0.915 vtop = 3 kpg = 1 kdone = 0 vgap = 0.003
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
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 1meg
.ends
.subckt stub_cmp VOUT PG VLOAD VSS
bdone done_n VSS v = v(VOUT) * (1 - (1 - kdone) * u(v(VOUT) - vclose))
bpg PG VSS v = kpg * v(VOUT) * u(v(VOUT) - vpg) * (1 - u(v(VOUT) - vtop))
bvl VLOAD VSS v = max(v(VOUT) - vgap, 0)
.ends
.subckt lentune_power_good VOUT VREF PG VLOAD VSS READY
xcmp VOUT PG VLOAD VSS stub_cmp
.ends
