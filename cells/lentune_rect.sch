v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VPLATE}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 300 0 0 0 {name=M1 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 30 2 0 {name=l13 sig_type=std_logic lab=n1}
T {min W: leakage sets it at ff} 240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 130 2 0 {name=l17 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 600 0 0 0 {name=M2 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l24 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 30 2 0 {name=l26 sig_type=std_logic lab=n2}
T {min W: leakage sets it at ff} 540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 2 0 {name=l29 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 130 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 900 0 0 0 {name=M3 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 920 30 2 0 {name=l39 sig_type=std_logic lab=n3}
T {min W: leakage sets it at ff} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 100 0 0 {name=C3 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l42 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 130 2 0 {name=l43 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1200 0 0 0 {name=M4 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l50 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l51 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l52 sig_type=std_logic lab=n4}
T {min W: leakage sets it at ff} 1140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 100 0 0 {name=C4 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 2 0 {name=l55 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1320 130 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1500 0 0 0 {name=M5 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l63 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l64 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l65 sig_type=std_logic lab=n5}
T {min W: leakage sets it at ff} 1440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 100 0 0 {name=C5 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l68 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l69 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1800 0 0 0 {name=M6 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l76 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l77 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l78 sig_type=std_logic lab=n6}
T {min W: leakage sets it at ff} 1740 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 100 0 0 {name=C6 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 2 0 {name=l81 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1920 130 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 1940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2100 0 0 0 {name=M7 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l89 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l90 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l91 sig_type=std_logic lab=n7}
T {min W: leakage sets it at ff} 2040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 100 0 0 {name=C7 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 2 0 {name=l94 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2220 130 2 0 {name=l95 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2400 0 0 0 {name=M8 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l102 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l103 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l104 sig_type=std_logic lab=n8}
T {min W: leakage sets it at ff} 2340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 100 0 0 {name=C8 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 2 0 {name=l107 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 2520 130 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 2540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2700 0 0 0 {name=M9 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 2 0 {name=l115 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l116 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 2720 30 2 0 {name=l117 sig_type=std_logic lab=n9}
T {min W: leakage sets it at ff} 2640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 100 0 0 {name=C9 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 2 0 {name=l120 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 2820 130 2 0 {name=l121 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 2840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 3000 0 0 0 {name=M10 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 2 0 {name=l128 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l129 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 3020 30 2 0 {name=l130 sig_type=std_logic lab=VPLATE}
T {min W: leakage sets it at ff} 2940 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 100 0 0 {name=C10 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 70 2 0 {name=l133 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3120 130 2 0 {name=l134 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 3140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 3300 0 0 0 {name=M11 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 2 0 {name=l141 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l142 sig_type=std_logic lab=VPLATE}
C {devices/lab_pin.sym} 3320 30 2 0 {name=l143 sig_type=std_logic lab=n11}
T {min W: leakage sets it at ff} 3240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 100 0 0 {name=C11 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 2 0 {name=l146 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 3420 130 2 0 {name=l147 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 3440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 3600 0 0 0 {name=M12 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 2 0 {name=l154 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l155 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 3620 30 2 0 {name=l156 sig_type=std_logic lab=n12}
T {min W: leakage sets it at ff} 3540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 100 0 0 {name=C12 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3720 70 2 0 {name=l159 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 3720 130 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 3740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 3900 0 0 0 {name=M13 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 2 0 {name=l167 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l168 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 3920 30 2 0 {name=l169 sig_type=std_logic lab=n13}
T {min W: leakage sets it at ff} 3840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 100 0 0 {name=C13 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4020 70 2 0 {name=l172 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 4020 130 2 0 {name=l173 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 4040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 4200 0 0 0 {name=M14 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 2 0 {name=l180 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l181 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 4220 30 2 0 {name=l182 sig_type=std_logic lab=n14}
T {min W: leakage sets it at ff} 4140 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 100 0 0 {name=C14 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 70 2 0 {name=l185 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 4320 130 2 0 {name=l186 sig_type=std_logic lab=VSS}
T {0.5 pF: alpha_P vs settling} 4340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 4500 0 0 0 {name=M15 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 2 0 {name=l193 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l194 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 4520 30 2 0 {name=l195 sig_type=std_logic lab=n15}
T {min W: leakage sets it at ff} 4440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4620 100 0 0 {name=C15 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4620 70 2 0 {name=l198 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 4620 130 2 0 {name=l199 sig_type=std_logic lab=RF}
T {0.5 pF: alpha_P vs settling} 4640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 4800 0 0 0 {name=M16 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 2 0 {name=l206 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l207 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 4820 30 2 0 {name=l208 sig_type=std_logic lab=VOUT}
T {min W: leakage sets it at ff} 4740 -80 0 0 0.2 0.2 {}
