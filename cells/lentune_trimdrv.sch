v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VOUT}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=READY}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=TRIM3}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=TRIM2}
C {devices/ipin.sym} -300 160 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=TRIM0}
C {devices/opin.sym} -300 240 0 0 {name=p6 lab=G3}
C {devices/opin.sym} -300 280 0 0 {name=p7 lab=G2}
C {devices/opin.sym} -300 320 0 0 {name=p8 lab=G1}
C {devices/opin.sym} -300 360 0 0 {name=p9 lab=G0}
C {devices/iopin.sym} -300 400 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 0 0 0 {name=MPT0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=nand0}
T {long, leaks little at ff} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 150 0 0 0 {name=MPR0 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 2 0 {name=l4 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 130 0 0 0 {name=l5 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 170 30 2 0 {name=l6 sig_type=std_logic lab=nand0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 150 0 0 {name=MNT0 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 2 0 {name=l7 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 20 180 2 0 {name=l9 sig_type=std_logic lab=stack0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 300 0 0 {name=MNR0 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l10 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 20 330 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {series pair: low only when both high} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 150 0 0 {name=MPO0 W=0.42 L=0.5 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 2 0 {name=l13 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 320 180 2 0 {name=l15 sig_type=std_logic lab=G0}
T {gate held at VOUT: a static load} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 300 0 0 {name=MNO0 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l16 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l17 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 320 330 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {holds the gates low until READY} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 0 0 0 {name=MPT1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l19 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 620 30 2 0 {name=l21 sig_type=std_logic lab=nand1}
C {sky130_fd_pr/pfet3_01v8.sym} 750 0 0 0 {name=MPR1 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 2 0 {name=l22 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 770 30 2 0 {name=l24 sig_type=std_logic lab=nand1}
C {sky130_fd_pr/nfet3_01v8.sym} 600 150 0 0 {name=MNT1 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 2 0 {name=l25 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 620 180 2 0 {name=l27 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/nfet3_01v8.sym} 600 300 0 0 {name=MNR1 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 2 0 {name=l28 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l29 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 620 330 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 900 150 0 0 {name=MPO1 W=0.42 L=0.5 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 2 0 {name=l31 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 880 150 0 0 {name=l32 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 920 180 2 0 {name=l33 sig_type=std_logic lab=G1}
C {sky130_fd_pr/nfet3_01v8.sym} 900 300 0 0 {name=MNO1 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 2 0 {name=l34 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l35 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 920 330 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 0 0 0 {name=MPT2 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l37 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l39 sig_type=std_logic lab=nand2}
C {sky130_fd_pr/pfet3_01v8.sym} 1350 0 0 0 {name=MPR2 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 2 0 {name=l40 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l41 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1370 30 2 0 {name=l42 sig_type=std_logic lab=nand2}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 150 0 0 {name=MNT2 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 2 0 {name=l43 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l44 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1220 180 2 0 {name=l45 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 300 0 0 {name=MNR2 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l46 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l47 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 150 0 0 {name=MPO2 W=0.42 L=0.5 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 2 0 {name=l49 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l50 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1520 180 2 0 {name=l51 sig_type=std_logic lab=G2}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 300 0 0 {name=MNO2 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 2 0 {name=l52 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l53 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1520 330 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 0 0 0 {name=MPT3 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l55 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l56 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l57 sig_type=std_logic lab=nand3}
C {sky130_fd_pr/pfet3_01v8.sym} 1950 0 0 0 {name=MPR3 W=0.42 L=1 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -30 2 0 {name=l58 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l59 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1970 30 2 0 {name=l60 sig_type=std_logic lab=nand3}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 150 0 0 {name=MNT3 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 2 0 {name=l61 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l62 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l63 sig_type=std_logic lab=stack3}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 300 0 0 {name=MNR3 W=0.42 L=1 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l64 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l65 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 150 0 0 {name=MPO3 W=0.42 L=0.5 body=VOUT nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 2 0 {name=l67 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l68 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 2120 180 2 0 {name=l69 sig_type=std_logic lab=G3}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 300 0 0 {name=MNO3 W=0.42 L=0.5 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l70 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l71 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {bit gate = TRIM and READY, from VOUT} -300 -80 0 0 0.3 0.3 {}
T {wire loads} -60 510 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW1 m=1 value=1f}
C {devices/lab_pin.sym} 0 570 2 0 {name=lcw1a sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 0 630 2 0 {name=lcw1b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 20 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 600 0 0 {name=CW2 m=1 value=1f}
C {devices/lab_pin.sym} 220 570 2 0 {name=lcw2a sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 220 630 2 0 {name=lcw2b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 240 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 600 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 440 570 2 0 {name=lcw3a sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 440 630 2 0 {name=lcw3b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 460 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 600 0 0 {name=CW4 m=1 value=1f}
C {devices/lab_pin.sym} 660 570 2 0 {name=lcw4a sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 660 630 2 0 {name=lcw4b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 680 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 600 0 0 {name=CW5 m=1 value=1f}
C {devices/lab_pin.sym} 880 570 2 0 {name=lcw5a sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 880 630 2 0 {name=lcw5b sig_type=std_logic lab=VSS}
T {est. 5 um met1} 900 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 600 0 0 {name=CW6 m=1 value=1f}
C {devices/lab_pin.sym} 1100 570 2 0 {name=lcw6a sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1100 630 2 0 {name=lcw6b sig_type=std_logic lab=VSS}
T {est. 5 um met1} 1120 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 600 0 0 {name=CW7 m=1 value=1f}
C {devices/lab_pin.sym} 1320 570 2 0 {name=lcw7a sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1320 630 2 0 {name=lcw7b sig_type=std_logic lab=VSS}
T {est. 5 um met1} 1340 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1540 600 0 0 {name=CW8 m=1 value=1f}
C {devices/lab_pin.sym} 1540 570 2 0 {name=lcw8a sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 1540 630 2 0 {name=lcw8b sig_type=std_logic lab=VSS}
T {est. 5 um met1} 1560 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 760 0 0 {name=CW9 m=1 value=5f}
C {devices/lab_pin.sym} 0 730 2 0 {name=lcw9a sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 0 790 2 0 {name=lcw9b sig_type=std_logic lab=VSS}
T {est. 50 um met2 to the bank} 20 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 760 0 0 {name=CW10 m=1 value=5f}
C {devices/lab_pin.sym} 220 730 2 0 {name=lcw10a sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 220 790 2 0 {name=lcw10b sig_type=std_logic lab=VSS}
T {est. 50 um met2 to the bank} 240 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 760 0 0 {name=CW11 m=1 value=5f}
C {devices/lab_pin.sym} 440 730 2 0 {name=lcw11a sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 440 790 2 0 {name=lcw11b sig_type=std_logic lab=VSS}
T {est. 50 um met2 to the bank} 460 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 760 0 0 {name=CW12 m=1 value=5f}
C {devices/lab_pin.sym} 660 730 2 0 {name=lcw12a sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 660 790 2 0 {name=lcw12b sig_type=std_logic lab=VSS}
T {est. 50 um met2 to the bank} 680 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 760 0 0 {name=CW13 m=1 value=3f}
C {devices/lab_pin.sym} 880 730 2 0 {name=lcw13a sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 880 790 2 0 {name=lcw13b sig_type=std_logic lab=VSS}
T {est. 30 um met2 from the strap} 900 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 760 0 0 {name=CW14 m=1 value=3f}
C {devices/lab_pin.sym} 1100 730 2 0 {name=lcw14a sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1100 790 2 0 {name=lcw14b sig_type=std_logic lab=VSS}
T {est. 30 um met2 from the strap} 1120 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 760 0 0 {name=CW15 m=1 value=3f}
C {devices/lab_pin.sym} 1320 730 2 0 {name=lcw15a sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 790 2 0 {name=lcw15b sig_type=std_logic lab=VSS}
T {est. 30 um met2 from the strap} 1340 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 1540 760 0 0 {name=CW16 m=1 value=3f}
C {devices/lab_pin.sym} 1540 730 2 0 {name=lcw16a sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1540 790 2 0 {name=lcw16b sig_type=std_logic lab=VSS}
T {est. 30 um met2 from the strap} 1560 750 0 0 0.2 0.2 {}
