* pump of sixteen diodes with their coupling capacitors, as the extractor writes them
.subckt lentune_rect RF VOUT VPLATE VSS
X0 n1 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 n2 n1 n1 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X2 n3 n2 n2 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X3 n4 n3 n3 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 n5 n4 n4 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X5 n6 n5 n5 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X6 n7 n6 n6 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X7 n8 n7 n7 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X8 n9 n8 n8 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X9 VPLATE n9 n9 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X10 n11 VPLATE VPLATE VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X11 n12 n11 n11 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X12 n13 n12 n12 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X13 n14 n13 n13 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X14 n15 n14 n14 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X15 VOUT n15 n15 VSS sky130_fd_pr__nfet_03v3_nvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X17 n1 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X18 n2 VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X19 n3 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X20 n4 VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X21 n5 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X22 n6 VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X23 n7 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X24 n8 VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X25 n9 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X26 VPLATE VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X27 n11 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X28 n12 VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X29 n13 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X30 n14 VSS sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
X31 n15 RF sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8
.ends
