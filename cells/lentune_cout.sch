v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=111.8 L=111.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l0a sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 30 2 0 {name=l0b sig_type=std_logic lab=VSS}
T {25 pF each, four make 100 pF} 20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=111.8 L=111.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l1a sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 200 30 2 0 {name=l1b sig_type=std_logic lab=VSS}
T {25 pF each, four make 100 pF} 220 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=111.8 L=111.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l2a sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 400 30 2 0 {name=l2b sig_type=std_logic lab=VSS}
T {25 pF each, four make 100 pF} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=111.8 L=111.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l3a sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 600 30 2 0 {name=l3b sig_type=std_logic lab=VSS}
T {25 pF each, four make 100 pF} 620 40 0 0 0.2 0.2 {}
