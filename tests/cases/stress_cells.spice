* The cells of bench limit
* lentune_bank
.subckt lentune_bank RF VOUT VMID TRIM1 TRIM0 VSS
XC0_0 p0_0 RF sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 mf=1 m=1
XMS0_0 p0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8.0 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1 m=1
XC1_0 p1_0 RF sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 mf=1 m=1
xms1_0 P1_0 trim1 vss vss SKY130_FD_PR__NFET_01V8 l=0.15 w=8.0 nf=2
XMH1_0 p1_0 TRIM1 VMID
+ VOUT sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 $ weak pull to VMID
.ends lentune_bank
* lentune_switch
.subckt lentune_switch VOUT VLOAD VSS
XPASS VLOAD mid VSS lentune_pass
XM1 mid VOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
R1 VOUT mid 1meg
.ends lentune_switch
* lentune_pass
.subckt lentune_pass D S VSS
XM1 D g S gnd sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1
XR1 g VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends lentune_pass
