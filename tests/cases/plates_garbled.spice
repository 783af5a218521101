* two cells: a unit and its divider, a shorted dummy, a fixed MIM, and a pump stage
.subckt bank RF VSS p0
X1 p0 RF sky130_fd_pr__cap_mim_m3_1 l=3.53 w=3.53
X2 p0 VSS sky130_fd_pr__cap_mim_m3_1 l=2.87 w=2.87
X3 RF RF sky130_fd_pr__cap_mim_m3_1 l=3.53 w=3.53
X4 RF VSS sky130_fd_pr__cap_mim_m3_1 l=9.72 w=9.72
C0 RF p0 1.95822e-15
C1 VSS p0 4.40011e-15
C2 RF VSS 3.2x14
C3 p0 VOUT 2.0e-16
.ends bank
.subckt pump RF VSS n1
X1 n1 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
C0 RF n1 24.0f
.ends pump
