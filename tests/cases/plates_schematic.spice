.subckt comparator pg_n VOUT VSS
XCO3 pg_n VOUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mf=1 m=1
.ends comparator
