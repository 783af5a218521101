v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=PG}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VLOAD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=READY}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=LOCK}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=HOLD}
T {divider} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MDT1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=dt1_a}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=tap}
T {top unit, first of two L 20 um segments, own p-well at tap} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MDT2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 2 0 {name=l5 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 240 30 2 0 {name=l7 sig_type=std_logic lab=dt2_a}
C {devices/lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=tap}
T {copy of MDT1} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MDB1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l17 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 290 2 0 {name=l19 sig_type=std_logic lab=db1_a}
C {devices/lab_pin.sym} 20 260 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {bottom unit, first of two segments} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 260 0 0 {name=MDB3 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 230 2 0 {name=l25 sig_type=std_logic lab=tap_extra}
C {devices/lab_pin.sym} 420 260 0 0 {name=l26 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 460 290 2 0 {name=l27 sig_type=std_logic lab=db3_a}
C {devices/lab_pin.sym} 460 260 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {switched unit, two segments, cut off while PG is high} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MDS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 2 0 {name=l33 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 20 550 2 0 {name=l35 sig_type=std_logic lab=tap_extra}
C {devices/lab_pin.sym} 20 520 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {joins MDB3 while PG is low} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 520 0 0 {name=MRP W=9 L=3 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 490 2 0 {name=l37 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 200 520 0 0 {name=l38 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 240 550 2 0 {name=l39 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 240 520 2 0 {name=l40 sig_type=std_logic lab=tap}
T {gate load to VOUT, W 9 um for a slight lead against the segments} 160 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 520 0 0 {name=CW1 m=1 value=6f}
C {devices/lab_pin.sym} 440 490 2 0 {name=l41 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 440 550 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {est. 60 um met1} 460 510 0 0 0.2 0.2 {}
T {Two units against one set the falling trip near 0.90 V, at half the} 600 465 0 0 0.2 0.2 {}
T {MDS has standard Vt, so that pg_n on a lifted floor leaves it off.} 600 495 0 0 0.2 0.2 {}
T {MRP puts a little more gate on the VOUT side than M2 puts below, so that} 600 515 0 0 0.2 0.2 {}
T {tap leads VOUT / 2 on a ramp, which offsets part of the delay.} 600 535 0 0 0.2 0.2 {}
T {first stage} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 2 0 {name=l56 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l58 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1040 2 0 {name=l59 sig_type=std_logic lab=VSS}
T {input pair, small gate to keep VREF current low} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1040 0 0 {name=M2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1010 2 0 {name=l60 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 200 1040 0 0 {name=l61 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 240 1070 2 0 {name=l62 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 1040 2 0 {name=l63 sig_type=std_logic lab=VSS}
T {copy of M1} 160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1040 0 0 {name=M3 W=6 L=3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1070 2 0 {name=l64 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l65 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 460 1010 2 0 {name=l66 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 460 1040 2 0 {name=l67 sig_type=std_logic lab=VOUT}
T {mirror, W 6 um for speed, area for offset} 380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1040 0 0 {name=M4 W=6 L=3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 1070 2 0 {name=l68 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l69 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 680 1010 2 0 {name=l70 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 680 1040 2 0 {name=l71 sig_type=std_logic lab=VOUT}
T {copy of M3} 600 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MT W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l72 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l73 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l74 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {tail, two L 20 um segments, about 4 nA} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1300 0 0 {name=MTF W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1270 2 0 {name=l76 sig_type=std_logic lab=tail_fast}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 240 1330 2 0 {name=l78 sig_type=std_logic lab=fast_src}
C {devices/lab_pin.sym} 240 1300 2 0 {name=l79 sig_type=std_logic lab=VSS}
T {wide, on 1 Mohm of poly, so its current moves little with the corner} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1300 0 0 {name=MTS W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1270 2 0 {name=l80 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l81 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 460 1330 2 0 {name=l82 sig_type=std_logic lab=tail_fast}
C {devices/lab_pin.sym} 460 1300 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {on while PG is low} 380 1350 0 0 0.2 0.2 {}
T {The tail takes about 100 nA more while PG is low, for speed at the} 600 1290 0 0 0.2 0.2 {}
T {rising trip, and about 8 nA once PG is high.} 600 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 2 0 {name=l84 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l85 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l86 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 1560 2 0 {name=l87 sig_type=std_logic lab=VOUT}
T {L 1 um, low leakage at ff} -60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1560 0 0 {name=M6 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 1530 2 0 {name=l88 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 200 1560 0 0 {name=l89 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 240 1590 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1560 2 0 {name=l91 sig_type=std_logic lab=VSS}
T {sink from 0 V, 5 V oxide, L 2 um for a small draw at ff} 160 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1560 0 0 {name=M7C W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 1530 2 0 {name=l92 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l93 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 460 1590 2 0 {name=l94 sig_type=std_logic lab=sink_fast}
C {devices/lab_pin.sym} 460 1560 2 0 {name=l95 sig_type=std_logic lab=VSS}
T {on while PG is low} 380 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1560 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 1530 2 0 {name=l96 sig_type=std_logic lab=sink_fast}
C {devices/lab_pin.sym} 640 1560 0 0 {name=l97 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 1590 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 1560 2 0 {name=l99 sig_type=std_logic lab=VSS}
T {extra sink while PG is low} 600 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1560 0 0 {name=M8C W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 2 0 {name=l100 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l101 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 900 1590 2 0 {name=l102 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 900 1560 2 0 {name=l103 sig_type=std_logic lab=VSS}
T {on while PG is high} 820 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1560 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1530 2 0 {name=l104 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1080 1560 0 0 {name=l105 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1120 1590 2 0 {name=l106 sig_type=std_logic lab=sink_a}
C {devices/lab_pin.sym} 1120 1560 2 0 {name=l107 sig_type=std_logic lab=VSS}
T {sink for the falling trip, first of two segments} 1040 1610 0 0 0.2 0.2 {}
T {outputs} -60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=MI1P W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 2 0 {name=l108 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l109 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l110 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 1820 2 0 {name=l111 sig_type=std_logic lab=VOUT}
T {pg_n high from low VOUT, narrow and long against leakage at ff} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1820 0 0 {name=MI1N W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1790 2 0 {name=l112 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 200 1820 0 0 {name=l113 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 240 1850 2 0 {name=l114 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 240 1820 2 0 {name=l115 sig_type=std_logic lab=floor}
T {own p-well at floor} 160 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1820 0 0 {name=MI2P W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1850 2 0 {name=l116 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l117 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 460 1790 2 0 {name=l118 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 460 1820 2 0 {name=l119 sig_type=std_logic lab=VOUT}
T {PG pull-up, long for low leakage} 380 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1820 0 0 {name=MI2N W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 1790 2 0 {name=l120 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 640 1820 0 0 {name=l121 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 680 1850 2 0 {name=l122 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 680 1820 2 0 {name=l123 sig_type=std_logic lab=floor}
T {wide, keeps PG low at low VOUT} 600 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1820 0 0 {name=MSW W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1850 2 0 {name=l124 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l125 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 900 1790 2 0 {name=l126 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 900 1820 2 0 {name=l127 sig_type=std_logic lab=VOUT}
T {load switch, under 10 mV at 1 uA} 820 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MI3P W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 2 0 {name=l128 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l129 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 2050 2 0 {name=l130 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 2080 2 0 {name=l131 sig_type=std_logic lab=VOUT}
T {weak, with CEN} -60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 2080 0 0 {name=MI3N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 2050 2 0 {name=l132 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 200 2080 0 0 {name=l133 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 240 2110 2 0 {name=l134 sig_type=std_logic lab=fast_dis}
C {devices/lab_pin.sym} 240 2080 2 0 {name=l135 sig_type=std_logic lab=floor}
T {weak, own p-well at floor} 160 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2080 0 0 {name=CEN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 2050 2 0 {name=l136 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 880 2110 2 0 {name=l137 sig_type=std_logic lab=VSS}
T {100 fF, with MI3P} 820 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 2080 0 0 {name=CPG model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 2 0 {name=l138 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 440 2110 2 0 {name=l139 sig_type=std_logic lab=VSS}
T {holds PG low on a ramp} 380 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 2080 0 0 {name=CO3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 2050 2 0 {name=l140 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 660 2110 2 0 {name=l141 sig_type=std_logic lab=VOUT}
T {holds pg_n high} 600 2130 0 0 0.2 0.2 {}
T {fast follows PG over a few microseconds. A sudden change of the tail} 1040 2050 0 0 0.2 0.2 {}
T {leaves the mirror on its old current and flips stage1 back, and} 1040 2070 0 0 0.2 0.2 {}
T {with a weak source PG then chatters.} 1040 2090 0 0 0.2 0.2 {}
T {floor rail} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MPD W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 2 0 {name=l142 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l143 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2340 2 0 {name=l145 sig_type=std_logic lab=VSS}
T {floor pull-down} -60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 2340 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 2370 2 0 {name=l146 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 200 2340 0 0 {name=l147 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 240 2310 2 0 {name=l148 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 240 2340 2 0 {name=l149 sig_type=std_logic lab=VOUT}
T {clamp diode} 160 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2340 0 0 {name=MC2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2370 2 0 {name=l150 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 420 2340 0 0 {name=l151 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 460 2310 2 0 {name=l152 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 460 2340 2 0 {name=l153 sig_type=std_logic lab=clamp}
T {copy of MC1, own n-well} 380 2390 0 0 0.2 0.2 {}
T {floor is 0 V up to about 1.6 V and is lifted by MC1 and MC2} 600 2310 0 0 0.2 0.2 {}
T {above that, so that pg_n, PG and the 1.8 V devices that they} 600 2330 0 0 0.2 0.2 {}
T {drive stay within 1.95 V with VOUT at 2.0 V.} 600 2350 0 0 0.2 0.2 {}
T {wire loads} -60 2510 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2600 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 0 2570 2 0 {name=l154 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 0 2630 2 0 {name=l155 sig_type=std_logic lab=VSS}
T {est. 50 um met1} 20 2590 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 2600 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 220 2570 2 0 {name=l156 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 220 2630 2 0 {name=l157 sig_type=std_logic lab=VSS}
T {est. 50 um met1} 240 2590 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 2600 0 0 {name=CW4 m=1 value=4f}
C {devices/lab_pin.sym} 440 2570 2 0 {name=l158 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 440 2630 2 0 {name=l159 sig_type=std_logic lab=VSS}
T {est. 40 um met1} 460 2590 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 2600 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 660 2570 2 0 {name=l160 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 660 2630 2 0 {name=l161 sig_type=std_logic lab=VSS}
T {est. 50 um met2} 680 2590 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 2600 0 0 {name=CW6 m=1 value=4f}
C {devices/lab_pin.sym} 880 2570 2 0 {name=l162 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 880 2630 2 0 {name=l163 sig_type=std_logic lab=VSS}
T {est. 40 um met2} 900 2590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 2600 0 0 {name=CW7 m=1 value=3f}
C {devices/lab_pin.sym} 1100 2570 2 0 {name=l164 sig_type=std_logic lab=tap_extra}
C {devices/lab_pin.sym} 1100 2630 2 0 {name=l165 sig_type=std_logic lab=VSS}
T {est. 30 um met1} 1120 2590 0 0 0.2 0.2 {}

T {current of four units against two.} 600 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2080 0 0 {name=CVR model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2050 2 0 {name=lcvr1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1100 2110 2 0 {name=lcvr2 sig_type=std_logic lab=VSS}
T {3 pF, soaks up switching kicks on VREF} 1040 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3630 0 0 {name=MHS2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3600 2 0 {name=l562 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} -20 3630 0 0 {name=l563 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 20 3660 2 0 {name=l564 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3630 2 0 {name=l565 sig_type=std_logic lab=VSS}
T {as MHS, on lock at once} -60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3630 0 0 {name=MHL2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 3600 2 0 {name=l566 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 200 3630 0 0 {name=l567 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 240 3660 2 0 {name=l568 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 3630 2 0 {name=l569 sig_type=std_logic lab=VSS}
T {as MHL, on lock at once} 160 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3630 0 0 {name=MHP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 3600 2 0 {name=l570 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l571 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 460 3660 2 0 {name=l572 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 460 3630 2 0 {name=l573 sig_type=std_logic lab=VOUT}
T {pg_n high against M5 and MI1N} 380 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3630 0 0 {name=MHT W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 3600 2 0 {name=l574 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 640 3630 0 0 {name=l575 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 680 3660 2 0 {name=l576 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 680 3630 2 0 {name=l577 sig_type=std_logic lab=VOUT}
T {stage1 high, so M5 is off} 600 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 3630 0 0 {name=MFE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3600 2 0 {name=l578 sig_type=std_logic lab=fast_gnd}
C {devices/lab_pin.sym} 860 3630 0 0 {name=l579 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 900 3660 2 0 {name=l580 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 3630 2 0 {name=l581 sig_type=std_logic lab=VSS}
T {opens the fast tail as ready rises} 820 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3630 0 0 {name=MHS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3600 2 0 {name=l582 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 1080 3630 0 0 {name=l583 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1120 3660 2 0 {name=l584 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 3630 2 0 {name=l585 sig_type=std_logic lab=VSS}
T {holds pg_n high, PG low} 1040 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3630 0 0 {name=MHL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3600 2 0 {name=l586 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 1300 3630 0 0 {name=l587 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1340 3660 2 0 {name=l588 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 3630 2 0 {name=l589 sig_type=std_logic lab=VSS}
T {floor at VSS without VREF} 1260 3680 0 0 0.2 0.2 {}
T {While LOCK is high, stage1 is held high, stage2 and the floor low, pg_n high and the fast} 1040 2920 0 0 0.2 0.2 {}
T {tail off. On release the fast tail turns on first and HOLD lets stage2 go later,} 1040 2940 0 0 0.2 0.2 {}
T {so that the mirror has settled before PG can rise.} 1040 2960 0 0 0.2 0.2 {}
T {fast tail degeneration} 1300 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1330 0 0 {name=RF1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 1300 2 0 {name=l500 sig_type=std_logic lab=fast_src}
C {devices/lab_pin.sym} 1360 1360 2 0 {name=l501 sig_type=std_logic lab=fast_r1}
C {devices/lab_pin.sym} 1340 1330 0 0 {name=l502 sig_type=std_logic lab=VSS}
T {200k} 1370 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1330 0 0 {name=RF2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 1300 2 0 {name=l503 sig_type=std_logic lab=fast_r1}
C {devices/lab_pin.sym} 1520 1360 2 0 {name=l504 sig_type=std_logic lab=fast_r2}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l505 sig_type=std_logic lab=VSS}
T {200k} 1530 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1330 0 0 {name=RF3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1300 2 0 {name=l506 sig_type=std_logic lab=fast_r2}
C {devices/lab_pin.sym} 1680 1360 2 0 {name=l507 sig_type=std_logic lab=fast_r3}
C {devices/lab_pin.sym} 1660 1330 0 0 {name=l508 sig_type=std_logic lab=VSS}
T {200k} 1690 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 1330 0 0 {name=RF4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 1300 2 0 {name=l509 sig_type=std_logic lab=fast_r3}
C {devices/lab_pin.sym} 1840 1360 2 0 {name=l510 sig_type=std_logic lab=fast_r4}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l511 sig_type=std_logic lab=VSS}
T {200k} 1850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1330 0 0 {name=RF5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1300 2 0 {name=l512 sig_type=std_logic lab=fast_r4}
C {devices/lab_pin.sym} 2000 1360 2 0 {name=l513 sig_type=std_logic lab=fast_gnd}
C {devices/lab_pin.sym} 1980 1330 0 0 {name=l514 sig_type=std_logic lab=VSS}
T {200k} 2010 1340 0 0 0.2 0.2 {}
T {precharge} -60 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=MPA W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 2 0 {name=lpc10 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} -20 3900 0 0 {name=lpc11 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 3930 2 0 {name=lpc12 sig_type=std_logic lab=pc_tail}
C {devices/lab_pin.sym} 20 3900 2 0 {name=lpc13 sig_type=std_logic lab=VSS}
T {tap side, small gate on the tap} -60 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 3900 0 0 {name=MPB W=2.4 L=1 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 3870 2 0 {name=lpc20 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 200 3900 0 0 {name=lpc21 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 240 3930 2 0 {name=lpc22 sig_type=std_logic lab=pc_tail}
C {devices/lab_pin.sym} 240 3900 2 0 {name=lpc23 sig_type=std_logic lab=VSS}
T {1.2 times MPA, regulation near 0.94 V} 160 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 3900 0 0 {name=MLB1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 3870 2 0 {name=lpc30 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 3900 0 0 {name=lpc31 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 460 3930 2 0 {name=lpc32 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 460 3900 2 0 {name=lpc33 sig_type=std_logic lab=VOUT}
T {mirror diode, long for matching} 380 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 3900 0 0 {name=MLB2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 3870 2 0 {name=lpc40 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 640 3900 0 0 {name=lpc41 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 680 3930 2 0 {name=lpc42 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 680 3900 2 0 {name=lpc43 sig_type=std_logic lab=VOUT}
T {copy of MLB1} 600 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 3900 0 0 {name=MLA1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 3870 2 0 {name=lpc50 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 860 3900 0 0 {name=lpc51 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 900 3930 2 0 {name=lpc52 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} 900 3900 2 0 {name=lpc53 sig_type=std_logic lab=VOUT}
T {copy of MLB1} 820 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 3900 0 0 {name=MLA2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 3870 2 0 {name=lpc60 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1080 3900 0 0 {name=lpc61 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 1120 3930 2 0 {name=lpc62 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} 1120 3900 2 0 {name=lpc63 sig_type=std_logic lab=VOUT}
T {copy of MLB1} 1040 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=MPE1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4130 2 0 {name=lpc70 sig_type=std_logic lab=pc_tail}
C {devices/lab_pin.sym} -20 4160 0 0 {name=lpc71 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 4190 2 0 {name=lpc72 sig_type=std_logic lab=pc_en}
C {devices/lab_pin.sym} 20 4160 2 0 {name=lpc73 sig_type=std_logic lab=VSS}
T {on once PG is high, minimum switch} -60 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 4160 0 0 {name=MPE2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 4130 2 0 {name=lpc80 sig_type=std_logic lab=pc_en}
C {devices/lab_pin.sym} 200 4160 0 0 {name=lpc81 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 240 4190 2 0 {name=lpc82 sig_type=std_logic lab=pc_bias}
C {devices/lab_pin.sym} 240 4160 2 0 {name=lpc83 sig_type=std_logic lab=VSS}
T {off once MSW is closed, minimum switch} 160 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 4160 0 0 {name=MPT1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 4130 2 0 {name=lpc90 sig_type=std_logic lab=pc_bias}
C {devices/lab_pin.sym} 420 4160 0 0 {name=lpc91 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 460 4190 2 0 {name=lpc92 sig_type=std_logic lab=pc_bias2}
C {devices/lab_pin.sym} 460 4160 2 0 {name=lpc93 sig_type=std_logic lab=VSS}
T {tail, as MT} 380 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 4160 0 0 {name=MPT2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 4130 2 0 {name=lpc100 sig_type=std_logic lab=pc_bias2}
C {devices/lab_pin.sym} 640 4160 0 0 {name=lpc101 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 4190 2 0 {name=lpc102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 4160 2 0 {name=lpc103 sig_type=std_logic lab=VSS}
T {in series, half the current of MT} 600 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 4160 0 0 {name=MPC W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 4130 2 0 {name=lpc110 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 860 4160 0 0 {name=lpc111 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} 900 4190 2 0 {name=lpc112 sig_type=std_logic lab=pc_d}
C {devices/lab_pin.sym} 900 4160 2 0 {name=lpc113 sig_type=std_logic lab=VOUT}
T {lvt, 5 uA at ss with full drive} 820 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 4160 0 0 {name=MPS W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 4130 2 0 {name=lpc120 sig_type=std_logic lab=pc_d}
C {devices/lab_pin.sym} 1080 4160 0 0 {name=lpc121 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 1120 4190 2 0 {name=lpc122 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 1120 4160 2 0 {name=lpc123 sig_type=std_logic lab=VOUT}
T {as MSW, open until PG is high, 2 mV at 1 uA} 1040 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 4160 0 0 {name=MYU1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4130 2 0 {name=lpc130 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1300 4160 0 0 {name=lpc131 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1340 4190 2 0 {name=lpc132 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} 1340 4160 2 0 {name=lpc133 sig_type=std_logic lab=VOUT}
T {MPC off while PG is low, standard Vt for low leakage} 1260 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 4160 0 0 {name=MYU2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 4130 2 0 {name=lpc140 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1520 4160 0 0 {name=lpc141 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 1560 4190 2 0 {name=lpc142 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} 1560 4160 2 0 {name=lpc143 sig_type=std_logic lab=VOUT}
T {MPC off once closed, standard Vt} 1480 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4420 0 0 {name=MLC W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4390 2 0 {name=lpc150 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 4420 0 0 {name=lpc151 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 20 4450 2 0 {name=lpc152 sig_type=std_logic lab=near_ref}
C {devices/lab_pin.sym} 20 4420 2 0 {name=lpc153 sig_type=std_logic lab=VOUT}
T {copy of MLB1, half of MLB} -60 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 4420 0 0 {name=MNK1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 4390 2 0 {name=lpc160 sig_type=std_logic lab=near_ref}
C {devices/lab_pin.sym} 200 4420 0 0 {name=lpc161 sig_type=std_logic lab=near_ref}
C {devices/lab_pin.sym} 240 4450 2 0 {name=lpc162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 4420 2 0 {name=lpc163 sig_type=std_logic lab=VSS}
T {sink diode, unit} 160 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 4420 0 0 {name=MNK2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 4390 2 0 {name=lpc170 sig_type=std_logic lab=near_ref}
C {devices/lab_pin.sym} 420 4420 0 0 {name=lpc171 sig_type=std_logic lab=near_ref}
C {devices/lab_pin.sym} 460 4450 2 0 {name=lpc172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 4420 2 0 {name=lpc173 sig_type=std_logic lab=VSS}
T {copy of MNK1} 380 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 4420 0 0 {name=MNK4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 4390 2 0 {name=lpc180 sig_type=std_logic lab=near}
C {devices/lab_pin.sym} 640 4420 0 0 {name=lpc181 sig_type=std_logic lab=near_ref}
C {devices/lab_pin.sym} 680 4450 2 0 {name=lpc182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 4420 2 0 {name=lpc183 sig_type=std_logic lab=VSS}
T {half of the diode} 600 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 4420 0 0 {name=MSN W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 4390 2 0 {name=lpc190 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 860 4420 0 0 {name=lpc191 sig_type=std_logic lab=pc_m}
C {devices/lab_pin.sym} 900 4450 2 0 {name=lpc192 sig_type=std_logic lab=near}
C {devices/lab_pin.sym} 900 4420 2 0 {name=lpc193 sig_type=std_logic lab=VLOAD}
T {copy of MLB1 from VLOAD, own n-well} 820 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4680 0 0 {name=MRS W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4650 2 0 {name=lpc200 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 4680 0 0 {name=lpc201 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 4710 2 0 {name=lpc202 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 20 4680 2 0 {name=lpc203 sig_type=std_logic lab=VOUT}
T {reset while PG is low, minimum size} -60 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 4680 0 0 {name=MU2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 4650 2 0 {name=lpc210 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 200 4680 0 0 {name=lpc211 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 240 4710 2 0 {name=lpc212 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 240 4680 2 0 {name=lpc213 sig_type=std_logic lab=VOUT}
T {pull-up until closed, standard Vt} 160 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 4680 0 0 {name=MU1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4650 2 0 {name=lpc220 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 420 4680 0 0 {name=lpc221 sig_type=std_logic lab=near}
C {devices/lab_pin.sym} 460 4710 2 0 {name=lpc222 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 460 4680 2 0 {name=lpc223 sig_type=std_logic lab=VOUT}
T {standard Vt, off at a half-way near} 380 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 4680 0 0 {name=MNS2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 4650 2 0 {name=lpc230 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 640 4680 0 0 {name=lpc231 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 680 4710 2 0 {name=lpc232 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 680 4680 2 0 {name=lpc233 sig_type=std_logic lab=VSS}
T {set only while PG is high, minimum size} 600 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 4680 0 0 {name=MNS1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 4650 2 0 {name=lpc240 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 860 4680 0 0 {name=lpc241 sig_type=std_logic lab=near}
C {devices/lab_pin.sym} 900 4710 2 0 {name=lpc242 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 900 4680 2 0 {name=lpc243 sig_type=std_logic lab=VSS}
T {set when near, minimum size} 820 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4680 0 0 {name=MKP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 4650 2 0 {name=lpc250 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1080 4680 0 0 {name=lpc251 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1120 4710 2 0 {name=lpc252 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 1120 4680 2 0 {name=lpc253 sig_type=std_logic lab=VSS}
T {keeps MSW closed, minimum size} 1040 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 4680 0 0 {name=MDIP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 4650 2 0 {name=lpc260 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1300 4680 0 0 {name=lpc261 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 1340 4710 2 0 {name=lpc262 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1340 4680 2 0 {name=lpc263 sig_type=std_logic lab=VOUT}
T {inverter, minimum size} 1260 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 4680 0 0 {name=MDIN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 4650 2 0 {name=lpc270 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1520 4680 0 0 {name=lpc271 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 1560 4710 2 0 {name=lpc272 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 1560 4680 2 0 {name=lpc273 sig_type=std_logic lab=VSS}
T {inverter, on the floor rail} 1480 4730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4940 0 0 {name=MI3S W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4910 2 0 {name=lpc280 sig_type=std_logic lab=fast_dis}
C {devices/lab_pin.sym} -20 4940 0 0 {name=lpc281 sig_type=std_logic lab=fast_dis}
C {devices/lab_pin.sym} 20 4970 2 0 {name=lpc282 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 20 4940 2 0 {name=lpc283 sig_type=std_logic lab=VSS}
T {diode, L 20 um slows the fall of fast} -60 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5200 0 0 {name=CPY model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5170 2 0 {name=lpcc10 sig_type=std_logic lab=pc_y}
C {devices/lab_pin.sym} 0 5230 2 0 {name=lpcc11 sig_type=std_logic lab=VSS}
T {0.24 pF, dominant pole of the precharge loop} -60 5250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 5200 0 0 {name=CO4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 5170 2 0 {name=lpcc20 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 220 5230 2 0 {name=lpcc21 sig_type=std_logic lab=VOUT}
T {holds done_n high} 160 5250 0 0 0.2 0.2 {}
T {MPC precharges VLOAD once PG is high. MPA and MPB compare the tap with VREF and} 1600 3900 0 0 0.2 0.2 {}
T {regulate VOUT near 0.93 V, above the falling trip, so that the load takes only what} 1600 3920 0 0 0.2 0.2 {}
T {the supply can spare. CPY sets the dominant pole of that loop against Cout.} 1600 3940 0 0 0.2 0.2 {}
T {MSN is a copy of the mirror diode with its source on VLOAD. Once VLOAD is within about} 1600 3960 0 0 0.2 0.2 {}
T {20 mV of VOUT it outruns MNK4, near rises and the latch pulls done_n low, which closes} 1600 3980 0 0 0.2 0.2 {}
T {MSW and turns the precharge bias off until PG falls.} 1600 4000 0 0 0.2 0.2 {}
T {MI3S slows the fall of fast after PG rises to about 10 us at tt, so that the first} 1600 4020 0 0 0.2 0.2 {}
T {stage's mirror follows the fast tail down and stage1 does not swing back high.} 1600 4040 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 0 0 0 {name=MDT1B W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 -30 2 0 {name=lxmdt1bd sig_type=std_logic lab=dt1_a}
C {devices/lab_pin.sym} 2400 0 0 0 {name=lxmdt1bg sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2440 30 2 0 {name=lxmdt1bs sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2440 0 2 0 {name=lxmdt1bb sig_type=std_logic lab=tap}
T {second segment of MDT1} 2360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 0 0 0 {name=MDT2B W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 -30 2 0 {name=lxmdt2bd sig_type=std_logic lab=dt2_a}
C {devices/lab_pin.sym} 3100 0 0 0 {name=lxmdt2bg sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3140 30 2 0 {name=lxmdt2bs sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3140 0 2 0 {name=lxmdt2bb sig_type=std_logic lab=tap}
T {second segment of MDT2} 3060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 260 0 0 {name=MDB1B W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 230 2 0 {name=lxmdb1bd sig_type=std_logic lab=db1_a}
C {devices/lab_pin.sym} 2400 260 0 0 {name=lxmdb1bg sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2440 290 2 0 {name=lxmdb1bs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 260 2 0 {name=lxmdb1bb sig_type=std_logic lab=VSS}
T {second segment of MDB1} 2360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 260 0 0 {name=MDB3B W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 230 2 0 {name=lxmdb3bd sig_type=std_logic lab=db3_a}
C {devices/lab_pin.sym} 3100 260 0 0 {name=lxmdb3bg sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3140 290 2 0 {name=lxmdb3bs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 260 2 0 {name=lxmdb3bb sig_type=std_logic lab=VSS}
T {second segment of MDB3} 3060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 1300 0 0 {name=MTB W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2440 1270 2 0 {name=lxmtbd sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 2400 1300 0 0 {name=lxmtbg sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2440 1330 2 0 {name=lxmtbs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 1300 2 0 {name=lxmtbb sig_type=std_logic lab=VSS}
T {second segment of MT} 2360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1560 0 0 {name=M8B W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1530 2 0 {name=lxm8bd sig_type=std_logic lab=sink_a}
C {devices/lab_pin.sym} 2400 1560 0 0 {name=lxm8bg sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2440 1590 2 0 {name=lxm8bs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 1560 2 0 {name=lxm8bb sig_type=std_logic lab=VSS}
T {second segment of M8} 2360 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MDT1S W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 2 0 {name=lxmdt1sd sig_type=std_logic lab=dt1_a}
C {devices/lab_pin.sym} 3380 0 0 0 {name=lxmdt1sg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3420 -30 2 0 {name=lxmdt1ss sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3420 0 2 0 {name=lxmdt1sb sig_type=std_logic lab=VOUT}
T {shorts MDT1 while PG is low, wide for a small drop} 3340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 0 0 0 {name=MDT2S W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3640 30 2 0 {name=lxmdt2sd sig_type=std_logic lab=dt2_a}
C {devices/lab_pin.sym} 3600 0 0 0 {name=lxmdt2sg sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3640 -30 2 0 {name=lxmdt2ss sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3640 0 2 0 {name=lxmdt2sb sig_type=std_logic lab=VOUT}
T {shorts MDT2 while PG is low, as MDT1S} 3560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 260 0 0 {name=MDB1S W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 230 2 0 {name=lxmdb1sd sig_type=std_logic lab=db1_a}
C {devices/lab_pin.sym} 3380 260 0 0 {name=lxmdb1sg sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 3420 290 2 0 {name=lxmdb1ss sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 260 2 0 {name=lxmdb1sb sig_type=std_logic lab=VSS}
T {shorts MDB1B while PG is low, as MDT1S} 3340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 260 0 0 {name=MDB3S W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3640 230 2 0 {name=lxmdb3sd sig_type=std_logic lab=db3_a}
C {devices/lab_pin.sym} 3600 260 0 0 {name=lxmdb3sg sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 3640 290 2 0 {name=lxmdb3ss sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3640 260 2 0 {name=lxmdb3sb sig_type=std_logic lab=VSS}
T {shorts MDB3B while PG is low, as MDT1S} 3560 310 0 0 0.2 0.2 {}
T {Each divider unit is two L 20 um segments in series. While PG is low the switches} 2200 -200 0 0 0.2 0.2 {}
T {short one segment of every unit, so the divider runs at the current of a single segment} 2200 -180 0 0 0.2 0.2 {}
T {for the rising trip and at half of it once PG is high, when only the slow falling trip} 2200 -160 0 0 0.2 0.2 {}
T {and the precharge amplifier use the tap.} 2200 -140 0 0 0.2 0.2 {}