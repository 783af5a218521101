v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VPLATE}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=TRIM3}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=TRIM2}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=TRIM1}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=TRIM0}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Cfix model=cap_mim_m3_1 W=9.72 L=9.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 2 0 {name=l15 sig_type=std_logic lab=RF}
C {devices/lab_pin.sym} 0 530 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {fixed part: centre code 7 at typical} 20 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C0_0 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l19 sig_type=std_logic lab=p0_0}
C {devices/lab_pin.sym} 300 30 2 0 {name=l20 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CP0_0 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l23 sig_type=std_logic lab=p0_0}
C {devices/lab_pin.sym} 420 30 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 150 0 0 {name=MS0_0 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 2 0 {name=l27 sig_type=std_logic lab=p0_0}
C {devices/lab_pin.sym} 280 150 0 0 {name=l28 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 320 180 2 0 {name=l29 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 300 0 0 {name=MH0_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l32 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 280 300 0 0 {name=l33 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 320 330 2 0 {name=l34 sig_type=std_logic lab=p0_0}
T {weak: holds a floating plate} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 2 0 {name=l37 sig_type=std_logic lab=p1_0}
C {devices/lab_pin.sym} 550 30 2 0 {name=l38 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 670 0 0 0 {name=CP1_0 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 2 0 {name=l41 sig_type=std_logic lab=p1_0}
C {devices/lab_pin.sym} 670 30 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 550 150 0 0 {name=MS1_0 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 120 2 0 {name=l45 sig_type=std_logic lab=p1_0}
C {devices/lab_pin.sym} 530 150 0 0 {name=l46 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 570 180 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 550 300 0 0 {name=MH1_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 270 2 0 {name=l50 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 530 300 0 0 {name=l51 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 570 330 2 0 {name=l52 sig_type=std_logic lab=p1_0}
T {weak: holds a floating plate} 590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l55 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 800 30 2 0 {name=l56 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=CP1_1 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l59 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 920 30 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 150 0 0 {name=MS1_1 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 2 0 {name=l63 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l64 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 180 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 300 0 0 {name=MH1_1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 2 0 {name=l68 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 780 300 0 0 {name=l69 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 330 2 0 {name=l70 sig_type=std_logic lab=p1_1}
T {weak: holds a floating plate} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=C2_0 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 2 0 {name=l73 sig_type=std_logic lab=p2_0}
C {devices/lab_pin.sym} 1050 30 2 0 {name=l74 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1170 0 0 0 {name=CP2_0 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 2 0 {name=l77 sig_type=std_logic lab=p2_0}
C {devices/lab_pin.sym} 1170 30 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 1190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 150 0 0 {name=MS2_0 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 120 2 0 {name=l81 sig_type=std_logic lab=p2_0}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l82 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1070 180 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 1090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 300 0 0 {name=MH2_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 2 0 {name=l86 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l87 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1070 330 2 0 {name=l88 sig_type=std_logic lab=p2_0}
T {weak: holds a floating plate} 1090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2_1 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 2 0 {name=l91 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 1300 30 2 0 {name=l92 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=CP2_1 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l95 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 150 0 0 {name=MS2_1 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l99 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l100 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l101 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 300 0 0 {name=MH2_1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 2 0 {name=l104 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l105 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 330 2 0 {name=l106 sig_type=std_logic lab=p2_1}
T {weak: holds a floating plate} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 0 0 0 {name=C2_2 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -30 2 0 {name=l109 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 1550 30 2 0 {name=l110 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 0 0 0 {name=CP2_2 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 2 0 {name=l113 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 1670 30 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 1690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1550 150 0 0 {name=MS2_2 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 120 2 0 {name=l117 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 1530 150 0 0 {name=l118 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1570 180 2 0 {name=l119 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 1590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1550 300 0 0 {name=MH2_2 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 270 2 0 {name=l122 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 1530 300 0 0 {name=l123 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1570 330 2 0 {name=l124 sig_type=std_logic lab=p2_2}
T {weak: holds a floating plate} 1590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2_3 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 2 0 {name=l127 sig_type=std_logic lab=p2_3}
C {devices/lab_pin.sym} 1800 30 2 0 {name=l128 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 1820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CP2_3 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 2 0 {name=l131 sig_type=std_logic lab=p2_3}
C {devices/lab_pin.sym} 1920 30 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 150 0 0 {name=MS2_3 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 2 0 {name=l135 sig_type=std_logic lab=p2_3}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l136 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l137 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 300 0 0 {name=MH2_3 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l140 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l141 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l142 sig_type=std_logic lab=p2_3}
T {weak: holds a floating plate} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 0 0 0 {name=C3_0 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -30 2 0 {name=l145 sig_type=std_logic lab=p3_0}
C {devices/lab_pin.sym} 2050 30 2 0 {name=l146 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2170 0 0 0 {name=CP3_0 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -30 2 0 {name=l149 sig_type=std_logic lab=p3_0}
C {devices/lab_pin.sym} 2170 30 2 0 {name=l150 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 2190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2050 150 0 0 {name=MS3_0 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 120 2 0 {name=l153 sig_type=std_logic lab=p3_0}
C {devices/lab_pin.sym} 2030 150 0 0 {name=l154 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2070 180 2 0 {name=l155 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 2090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2050 300 0 0 {name=MH3_0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 270 2 0 {name=l158 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 2030 300 0 0 {name=l159 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2070 330 2 0 {name=l160 sig_type=std_logic lab=p3_0}
T {weak: holds a floating plate} 2090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C3_1 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 2 0 {name=l163 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 2300 30 2 0 {name=l164 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 0 0 0 {name=CP3_1 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l167 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 150 0 0 {name=MS3_1 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 2 0 {name=l171 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l172 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2320 180 2 0 {name=l173 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 2340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 300 0 0 {name=MH3_1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l176 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l177 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2320 330 2 0 {name=l178 sig_type=std_logic lab=p3_1}
T {weak: holds a floating plate} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 0 0 0 {name=C3_2 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2550 -30 2 0 {name=l181 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 2550 30 2 0 {name=l182 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 0 0 0 {name=CP3_2 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -30 2 0 {name=l185 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 2670 30 2 0 {name=l186 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 2690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2550 150 0 0 {name=MS3_2 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 120 2 0 {name=l189 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 2530 150 0 0 {name=l190 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2570 180 2 0 {name=l191 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 2590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2550 300 0 0 {name=MH3_2 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 270 2 0 {name=l194 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l195 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2570 330 2 0 {name=l196 sig_type=std_logic lab=p3_2}
T {weak: holds a floating plate} 2590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C3_3 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 2 0 {name=l199 sig_type=std_logic lab=p3_3}
C {devices/lab_pin.sym} 2800 30 2 0 {name=l200 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 2820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 0 0 0 {name=CP3_3 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 2 0 {name=l203 sig_type=std_logic lab=p3_3}
C {devices/lab_pin.sym} 2920 30 2 0 {name=l204 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 2940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 150 0 0 {name=MS3_3 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 2 0 {name=l207 sig_type=std_logic lab=p3_3}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l208 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2820 180 2 0 {name=l209 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 2840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 300 0 0 {name=MH3_3 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l212 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l213 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l214 sig_type=std_logic lab=p3_3}
T {weak: holds a floating plate} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 0 0 0 {name=C3_4 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3050 -30 2 0 {name=l217 sig_type=std_logic lab=p3_4}
C {devices/lab_pin.sym} 3050 30 2 0 {name=l218 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3170 0 0 0 {name=CP3_4 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3170 -30 2 0 {name=l221 sig_type=std_logic lab=p3_4}
C {devices/lab_pin.sym} 3170 30 2 0 {name=l222 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 3190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3050 150 0 0 {name=MS3_4 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 120 2 0 {name=l225 sig_type=std_logic lab=p3_4}
C {devices/lab_pin.sym} 3030 150 0 0 {name=l226 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3070 180 2 0 {name=l227 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 3090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3050 300 0 0 {name=MH3_4 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 270 2 0 {name=l230 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3030 300 0 0 {name=l231 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3070 330 2 0 {name=l232 sig_type=std_logic lab=p3_4}
T {weak: holds a floating plate} 3090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=C3_5 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 2 0 {name=l235 sig_type=std_logic lab=p3_5}
C {devices/lab_pin.sym} 3300 30 2 0 {name=l236 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 0 0 0 {name=CP3_5 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 2 0 {name=l239 sig_type=std_logic lab=p3_5}
C {devices/lab_pin.sym} 3420 30 2 0 {name=l240 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 3440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 150 0 0 {name=MS3_5 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 2 0 {name=l243 sig_type=std_logic lab=p3_5}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l244 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3320 180 2 0 {name=l245 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 3340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3300 300 0 0 {name=MH3_5 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 2 0 {name=l248 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l249 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3320 330 2 0 {name=l250 sig_type=std_logic lab=p3_5}
T {weak: holds a floating plate} 3340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 0 0 0 {name=C3_6 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3550 -30 2 0 {name=l253 sig_type=std_logic lab=p3_6}
C {devices/lab_pin.sym} 3550 30 2 0 {name=l254 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3670 0 0 0 {name=CP3_6 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3670 -30 2 0 {name=l257 sig_type=std_logic lab=p3_6}
C {devices/lab_pin.sym} 3670 30 2 0 {name=l258 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 3690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 150 0 0 {name=MS3_6 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 120 2 0 {name=l261 sig_type=std_logic lab=p3_6}
C {devices/lab_pin.sym} 3530 150 0 0 {name=l262 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3570 180 2 0 {name=l263 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 3590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3550 300 0 0 {name=MH3_6 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 270 2 0 {name=l266 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3530 300 0 0 {name=l267 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3570 330 2 0 {name=l268 sig_type=std_logic lab=p3_6}
T {weak: holds a floating plate} 3590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 0 0 0 {name=C3_7 model=cap_mim_m3_1 W=3.53 L=3.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -30 2 0 {name=l271 sig_type=std_logic lab=p3_7}
C {devices/lab_pin.sym} 3800 30 2 0 {name=l272 sig_type=std_logic lab=RF}
T {unit: LSB near 2.3% of match C} 3820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 0 0 0 {name=CP3_7 model=cap_mim_m3_1 W=2.87 L=2.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 2 0 {name=l275 sig_type=std_logic lab=p3_7}
C {devices/lab_pin.sym} 3920 30 2 0 {name=l276 sig_type=std_logic lab=VSS}
T {divider: off-plate swing} 3940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 150 0 0 {name=MS3_7 W=12.0 L=0.15 body=VSS nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 120 2 0 {name=l279 sig_type=std_logic lab=p3_7}
C {devices/lab_pin.sym} 3780 150 0 0 {name=l280 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3820 180 2 0 {name=l281 sig_type=std_logic lab=VSS}
T {12 um, 2 fingers: loss R over 10x pump R} 3840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 300 0 0 {name=MH3_7 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 270 2 0 {name=l284 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l285 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 3820 330 2 0 {name=l286 sig_type=std_logic lab=p3_7}
T {weak: holds a floating plate} 3840 340 0 0 0.2 0.2 {}
