* Stand-ins for the power-good block, for the test of the pgood bench's PG pin measurement:
* cmp is VOUT above 0.95 V before 521 us and above 0.90 V after, and the pin follows cmp from
* TPIN on. VLOAD follows VOUT once the pin is up. The inner nets that the bench saves are held
* at 0 V through 1 Mohm. Cout is 100 pF.
.param tpin = 200u
.subckt lentune_cout VOUT VSS
c1 VOUT VSS 100p
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 1meg
.ends
.subckt lentune_lockout VOUT READY LOCK HOLD VSS
.ends
.subckt lentune_pgood VOUT VREF PG VLOAD VSS READY LOCK HOLD
bcmp cmp VSS v = v(VOUT) * u(v(VOUT) - (time < 521u ? 0.95 : 0.90))
bpg PG VSS v = v(cmp) * u(time - tpin)
bdone done_n VSS v = v(VOUT) - v(PG)
bvl VLOAD VSS v = v(PG)
rclamp clamp VSS 1meg
rfast fast VSS 1meg
rfloor floor VSS 1meg
rmirror mirror VSS 1meg
rpg_n pg_n VSS 1meg
rsink sink VSS 1meg
rsink_fast sink_fast VSS 1meg
rstage1 stage1 VSS 1meg
rstage2 stage2 VSS 1meg
rtail tail VSS 1meg
rtail_fast tail_fast VSS 1meg
rtap tap VSS 1meg
rtap_extra tap_extra VSS 1meg
.ends
