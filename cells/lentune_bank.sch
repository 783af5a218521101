v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=TRIM3}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=TRIM2}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=TRIM1}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=TRIM0}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Cfix model=cap_mim_m3_1 W=13.1 L=13.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 2 0 {name=l15 sig_type=std_logic lab=RF}
C {devices/lab_pin.sym} 0 530 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {fixed part: centre code 7 at typical} 20 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C0_0 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l19 sig_type=std_logic lab=p0_0}
C {devices/lab_pin.sym} 300 30 2 0 {name=l20 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 150 0 0 {name=MS0_0 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 2 0 {name=l23 sig_type=std_logic lab=p0_0}
C {devices/lab_pin.sym} 280 150 0 0 {name=l24 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 320 180 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 300 0 0 {name=MH0_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l28 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 320 330 2 0 {name=l30 sig_type=std_logic lab=p0_0}
T {weak: holds a floating plate} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 2 0 {name=l33 sig_type=std_logic lab=p1_0}
C {devices/lab_pin.sym} 550 30 2 0 {name=l34 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 550 150 0 0 {name=MS1_0 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 120 2 0 {name=l37 sig_type=std_logic lab=p1_0}
C {devices/lab_pin.sym} 530 150 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 570 180 2 0 {name=l39 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 550 300 0 0 {name=MH1_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 270 2 0 {name=l42 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 530 300 0 0 {name=l43 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 570 330 2 0 {name=l44 sig_type=std_logic lab=p1_0}
T {weak: holds a floating plate} 590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l47 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 800 30 2 0 {name=l48 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 150 0 0 {name=MS1_1 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 2 0 {name=l51 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l52 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 180 2 0 {name=l53 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 300 0 0 {name=MH1_1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 2 0 {name=l56 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 780 300 0 0 {name=l57 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 330 2 0 {name=l58 sig_type=std_logic lab=p1_1}
T {weak: holds a floating plate} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=C2_0 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 2 0 {name=l61 sig_type=std_logic lab=p2_0}
C {devices/lab_pin.sym} 1050 30 2 0 {name=l62 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 150 0 0 {name=MS2_0 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 120 2 0 {name=l65 sig_type=std_logic lab=p2_0}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l66 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1070 180 2 0 {name=l67 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 1090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 300 0 0 {name=MH2_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 2 0 {name=l70 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l71 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1070 330 2 0 {name=l72 sig_type=std_logic lab=p2_0}
T {weak: holds a floating plate} 1090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2_1 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 2 0 {name=l75 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 1300 30 2 0 {name=l76 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 150 0 0 {name=MS2_1 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l79 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l80 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l81 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 300 0 0 {name=MH2_1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 2 0 {name=l84 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l85 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 330 2 0 {name=l86 sig_type=std_logic lab=p2_1}
T {weak: holds a floating plate} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 0 0 0 {name=C2_2 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -30 2 0 {name=l89 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 1550 30 2 0 {name=l90 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1550 150 0 0 {name=MS2_2 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 120 2 0 {name=l93 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 1530 150 0 0 {name=l94 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1570 180 2 0 {name=l95 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 1590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1550 300 0 0 {name=MH2_2 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 270 2 0 {name=l98 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1530 300 0 0 {name=l99 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1570 330 2 0 {name=l100 sig_type=std_logic lab=p2_2}
T {weak: holds a floating plate} 1590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2_3 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 2 0 {name=l103 sig_type=std_logic lab=p2_3}
C {devices/lab_pin.sym} 1800 30 2 0 {name=l104 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 150 0 0 {name=MS2_3 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 2 0 {name=l107 sig_type=std_logic lab=p2_3}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l108 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l109 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 300 0 0 {name=MH2_3 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l112 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l113 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l114 sig_type=std_logic lab=p2_3}
T {weak: holds a floating plate} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 0 0 0 {name=C3_0 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -30 2 0 {name=l117 sig_type=std_logic lab=p3_0}
C {devices/lab_pin.sym} 2050 30 2 0 {name=l118 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2050 150 0 0 {name=MS3_0 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 120 2 0 {name=l121 sig_type=std_logic lab=p3_0}
C {devices/lab_pin.sym} 2030 150 0 0 {name=l122 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2070 180 2 0 {name=l123 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 2090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2050 300 0 0 {name=MH3_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 270 2 0 {name=l126 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2030 300 0 0 {name=l127 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2070 330 2 0 {name=l128 sig_type=std_logic lab=p3_0}
T {weak: holds a floating plate} 2090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C3_1 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 2 0 {name=l131 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 2300 30 2 0 {name=l132 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 150 0 0 {name=MS3_1 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 2 0 {name=l135 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l136 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2320 180 2 0 {name=l137 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 2340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 300 0 0 {name=MH3_1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l140 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l141 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2320 330 2 0 {name=l142 sig_type=std_logic lab=p3_1}
T {weak: holds a floating plate} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 0 0 0 {name=C3_2 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2550 -30 2 0 {name=l145 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 2550 30 2 0 {name=l146 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2550 150 0 0 {name=MS3_2 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 120 2 0 {name=l149 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 2530 150 0 0 {name=l150 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2570 180 2 0 {name=l151 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 2590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2550 300 0 0 {name=MH3_2 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 270 2 0 {name=l154 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l155 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2570 330 2 0 {name=l156 sig_type=std_logic lab=p3_2}
T {weak: holds a floating plate} 2590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C3_3 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 2 0 {name=l159 sig_type=std_logic lab=p3_3}
C {devices/lab_pin.sym} 2800 30 2 0 {name=l160 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 150 0 0 {name=MS3_3 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 2 0 {name=l163 sig_type=std_logic lab=p3_3}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l164 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2820 180 2 0 {name=l165 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 2840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 300 0 0 {name=MH3_3 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l168 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l169 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l170 sig_type=std_logic lab=p3_3}
T {weak: holds a floating plate} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 0 0 0 {name=C3_4 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3050 -30 2 0 {name=l173 sig_type=std_logic lab=p3_4}
C {devices/lab_pin.sym} 3050 30 2 0 {name=l174 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3050 150 0 0 {name=MS3_4 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 120 2 0 {name=l177 sig_type=std_logic lab=p3_4}
C {devices/lab_pin.sym} 3030 150 0 0 {name=l178 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3070 180 2 0 {name=l179 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 3090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3050 300 0 0 {name=MH3_4 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 270 2 0 {name=l182 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 3030 300 0 0 {name=l183 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3070 330 2 0 {name=l184 sig_type=std_logic lab=p3_4}
T {weak: holds a floating plate} 3090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=C3_5 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 2 0 {name=l187 sig_type=std_logic lab=p3_5}
C {devices/lab_pin.sym} 3300 30 2 0 {name=l188 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 150 0 0 {name=MS3_5 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 2 0 {name=l191 sig_type=std_logic lab=p3_5}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l192 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3320 180 2 0 {name=l193 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 3340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3300 300 0 0 {name=MH3_5 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 2 0 {name=l196 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l197 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3320 330 2 0 {name=l198 sig_type=std_logic lab=p3_5}
T {weak: holds a floating plate} 3340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 0 0 0 {name=C3_6 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3550 -30 2 0 {name=l201 sig_type=std_logic lab=p3_6}
C {devices/lab_pin.sym} 3550 30 2 0 {name=l202 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 150 0 0 {name=MS3_6 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 120 2 0 {name=l205 sig_type=std_logic lab=p3_6}
C {devices/lab_pin.sym} 3530 150 0 0 {name=l206 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3570 180 2 0 {name=l207 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 3590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 300 0 0 {name=MH3_6 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 270 2 0 {name=l210 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 3530 300 0 0 {name=l211 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3570 330 2 0 {name=l212 sig_type=std_logic lab=p3_6}
T {weak: holds a floating plate} 3590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 0 0 0 {name=C3_7 model=cap_mim_m3_1 W=2.82 L=2.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -30 2 0 {name=l215 sig_type=std_logic lab=p3_7}
C {devices/lab_pin.sym} 3800 30 2 0 {name=l216 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 150 0 0 {name=MS3_7 W=8.0 L=0.15 body=VSS nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 120 2 0 {name=l219 sig_type=std_logic lab=p3_7}
C {devices/lab_pin.sym} 3780 150 0 0 {name=l220 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3820 180 2 0 {name=l221 sig_type=std_logic lab=VSS}
T {8 um, 2 fingers: loss R over 10x pump R} 3840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 300 0 0 {name=MH3_7 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 270 2 0 {name=l224 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l225 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3820 330 2 0 {name=l226 sig_type=std_logic lab=p3_7}
T {weak: holds a floating plate} 3840 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 4050 500 0 0 {name=CwRF m=1 value=5f}
C {devices/lab_pin.sym} 4050 470 2 0 {name=l229 sig_type=std_logic lab=RF}
C {devices/lab_pin.sym} 4050 530 2 0 {name=l230 sig_type=std_logic lab=VSS}
T {est. 120 um met3 bus} 4070 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 500 0 0 {name=CwVMID m=1 value=4f}
C {devices/lab_pin.sym} 4200 470 2 0 {name=l233 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 4200 530 2 0 {name=l234 sig_type=std_logic lab=VSS}
T {est. 150 um met2} 4220 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 4350 500 0 0 {name=CwTRIM3 m=1 value=3f}
C {devices/lab_pin.sym} 4350 470 2 0 {name=l237 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 4350 530 2 0 {name=l238 sig_type=std_logic lab=VSS}
T {est. 100 um met2} 4370 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 500 0 0 {name=CwTRIM2 m=1 value=3f}
C {devices/lab_pin.sym} 4500 470 2 0 {name=l241 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 4500 530 2 0 {name=l242 sig_type=std_logic lab=VSS}
T {est. 100 um met2} 4520 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 4650 500 0 0 {name=CwTRIM1 m=1 value=3f}
C {devices/lab_pin.sym} 4650 470 2 0 {name=l245 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 4650 530 2 0 {name=l246 sig_type=std_logic lab=VSS}
T {est. 100 um met2} 4670 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 500 0 0 {name=CwTRIM0 m=1 value=3f}
C {devices/lab_pin.sym} 4800 470 2 0 {name=l249 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 4800 530 2 0 {name=l250 sig_type=std_logic lab=VSS}
T {est. 100 um met2} 4820 540 0 0 0.2 0.2 {}
