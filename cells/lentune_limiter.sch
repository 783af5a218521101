v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=knee}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=knee}
T {mirror unit, thin oxide at L 2: its threshold spreads less with process and temperature than the 5 V
device's, and it sees at most 1.1 V} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 2 0 {name=l5 sig_type=std_logic lab=knee}
C {devices/lab_pin.sym} 20 190 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l8 sig_type=std_logic lab=knee}
T {sets the knee, sees at most 0.8 V; W 4 holds the fast hot leak at 1.0 V near 13 nA} -60 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 160 0 0 {name=Cw1 m=1 value=4f}
C {devices/lab_pin.sym} 120 130 2 0 {name=l9 sig_type=std_logic lab=knee}
C {devices/lab_pin.sym} 120 190 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {est. 40 um met1} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l11 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 320 30 2 0 {name=l12 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 0 2 0 {name=l13 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=knee}
T {copy of M1} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 2 0 {name=l15 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 480 30 2 0 {name=l16 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 480 0 2 0 {name=l17 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 440 0 0 0 {name=l18 sig_type=std_logic lab=knee}
T {copy of M1} 420 50 0 0 0.2 0.2 {}
T {mirror gain 2, repeated units so that the ratio holds} 240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 2 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 300 230 2 0 {name=l44 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l45 sig_type=std_logic lab=VOUT}
T {200k segment} 310 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 2 0 {name=l46 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 460 230 2 0 {name=l47 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 440 200 0 0 {name=l48 sig_type=std_logic lab=VOUT}
T {200k segment} 470 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 170 2 0 {name=l49 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 620 230 2 0 {name=l50 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 600 200 0 0 {name=l51 sig_type=std_logic lab=VOUT}
T {200k segment} 630 210 0 0 0.2 0.2 {}
T {1.8 Mohm sets the knee with the mirror gain, in straight segments} 240 260 0 0 0.2 0.2 {}
T {the segments lie on an n-well tied to VOUT: their own capacitance then feeds VOUT forward to the gate and
adds about 5 degrees of phase margin where it would otherwise add lag} 240 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 200 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 780 170 2 0 {name=l52 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 230 2 0 {name=l53 sig_type=std_logic lab=VSS}
T {est. 50 um met1} 800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l54 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l57 sig_type=std_logic lab=gate}
T {W 4: holds 300 uA at 1.8 V or less, and its small gate keeps the gate pole clear of the crossover} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 360 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 330 2 0 {name=lr4a sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 300 390 2 0 {name=lr4b sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 280 360 0 0 {name=lr4c sig_type=std_logic lab=VOUT}
T {200k segment} 310 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 360 0 0 {name=R5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 330 2 0 {name=lr5a sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 460 390 2 0 {name=lr5b sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 440 360 0 0 {name=lr5c sig_type=std_logic lab=VOUT}
T {200k segment} 470 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 330 2 0 {name=lr6a sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 620 390 2 0 {name=lr6b sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 600 360 0 0 {name=lr6c sig_type=std_logic lab=VOUT}
T {200k segment} 630 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 520 0 0 {name=R7 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 490 2 0 {name=lr7a sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 300 550 2 0 {name=lr7b sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 280 520 0 0 {name=lr7c sig_type=std_logic lab=VOUT}
T {200k segment} 310 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 520 0 0 {name=R8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 490 2 0 {name=lr8a sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 460 550 2 0 {name=lr8b sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 440 520 0 0 {name=lr8c sig_type=std_logic lab=VOUT}
T {200k segment} 470 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 520 0 0 {name=R9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 490 2 0 {name=lr9a sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 620 550 2 0 {name=lr9b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 520 0 0 {name=lr9c sig_type=std_logic lab=VOUT}
T {200k segment} 630 530 0 0 0.2 0.2 {}
