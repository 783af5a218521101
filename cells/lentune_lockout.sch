v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=READY}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=LOCK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MLP1 W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 60 2 0 {name=l501 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 90 0 0 {name=l502 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 20 120 2 0 {name=l503 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 20 90 2 0 {name=l504 sig_type=std_logic lab=VOUT}
T {chain diode, its length sets the release} -60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 220 90 0 0 {name=MLN1 W=2 L=0.8 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 240 60 2 0 {name=l505 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 200 90 0 0 {name=l506 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 120 2 0 {name=l507 sig_type=std_logic lab=lk_s}
T {native, pinches off at the release} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 90 0 0 {name=MLE1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 60 2 0 {name=l508 sig_type=std_logic lab=lk_s}
C {devices/lab_pin.sym} 420 90 0 0 {name=l509 sig_type=std_logic lab=lk_s}
C {devices/lab_pin.sym} 460 120 2 0 {name=l510 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 90 2 0 {name=l511 sig_type=std_logic lab=VSS}
T {lvt, sets the chain current} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 660 90 0 0 {name=MLN2 W=2 L=0.8 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 680 60 2 0 {name=l512 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 640 90 0 0 {name=l513 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 120 2 0 {name=l514 sig_type=std_logic lab=lk_r}
T {copy of MLN1, always pinched} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 90 0 0 {name=MLE2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 60 2 0 {name=l515 sig_type=std_logic lab=lk_r}
C {devices/lab_pin.sym} 860 90 0 0 {name=l516 sig_type=std_logic lab=lk_r}
C {devices/lab_pin.sym} 900 120 2 0 {name=l517 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 90 2 0 {name=l518 sig_type=std_logic lab=VSS}
T {copy of MLE1, reference current} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MLP2A W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 2 0 {name=l519 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 350 0 0 {name=l520 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 20 380 2 0 {name=l521 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 20 350 2 0 {name=l522 sig_type=std_logic lab=VOUT}
T {copy of MLP1, five always on} -60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 350 0 0 {name=MLP2B W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 320 2 0 {name=l523 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 200 350 0 0 {name=l524 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 240 380 2 0 {name=l525 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 240 350 2 0 {name=l526 sig_type=std_logic lab=VOUT}
T {copy of MLP1} 160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 350 0 0 {name=MLP2C W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 320 2 0 {name=l527 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 350 0 0 {name=l528 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 460 380 2 0 {name=l529 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 460 350 2 0 {name=l530 sig_type=std_logic lab=VOUT}
T {copy of MLP1} 380 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 350 0 0 {name=MLP2D W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 320 2 0 {name=l531 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 640 350 0 0 {name=l532 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 680 380 2 0 {name=l533 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 680 350 2 0 {name=l534 sig_type=std_logic lab=VOUT}
T {copy of MLP1} 600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 350 0 0 {name=MLP2E W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 320 2 0 {name=l535 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 860 350 0 0 {name=l536 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 900 380 2 0 {name=l537 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 900 350 2 0 {name=l538 sig_type=std_logic lab=VOUT}
T {copy of MLP1} 820 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 350 0 0 {name=MLP3A W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 2 0 {name=l539 sig_type=std_logic lab=lk_x}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l540 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 1120 380 2 0 {name=l541 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 1120 350 2 0 {name=l542 sig_type=std_logic lab=VOUT}
T {copy of MLP1, three more while locked} 1040 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 350 0 0 {name=MLP3B W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 320 2 0 {name=l543 sig_type=std_logic lab=lk_x}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l544 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 1340 380 2 0 {name=l545 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 1340 350 2 0 {name=l546 sig_type=std_logic lab=VOUT}
T {copy of MLP1} 1260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 350 0 0 {name=MLP3C W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 320 2 0 {name=l547 sig_type=std_logic lab=lk_x}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l548 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 1560 380 2 0 {name=l549 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 1560 350 2 0 {name=l550 sig_type=std_logic lab=VOUT}
T {copy of MLP1} 1480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 610 0 0 {name=MLX W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 580 2 0 {name=l551 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 610 0 0 {name=l552 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 20 640 2 0 {name=l553 sig_type=std_logic lab=lk_x}
C {devices/lab_pin.sym} 20 610 2 0 {name=l554 sig_type=std_logic lab=VOUT}
T {switch, on while ready is low} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 610 0 0 {name=MLE3A W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 580 2 0 {name=l555 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 200 610 0 0 {name=l556 sig_type=std_logic lab=lk_r}
C {devices/lab_pin.sym} 240 640 2 0 {name=l557 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 610 2 0 {name=l558 sig_type=std_logic lab=VSS}
T {copy of MLE2, sinks the reference} 160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 610 0 0 {name=MLE3B W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 580 2 0 {name=l559 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 420 610 0 0 {name=l560 sig_type=std_logic lab=lk_r}
C {devices/lab_pin.sym} 460 640 2 0 {name=l561 sig_type=std_logic lab=lk_h}
C {devices/lab_pin.sym} 460 610 2 0 {name=l562 sig_type=std_logic lab=VSS}
T {copy of MLE2, only while locked} 380 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 610 0 0 {name=MLH W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 580 2 0 {name=l563 sig_type=std_logic lab=lk_h}
C {devices/lab_pin.sym} 640 610 0 0 {name=l564 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 680 640 2 0 {name=l565 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 610 2 0 {name=l566 sig_type=std_logic lab=VSS}
T {switch, on while lock is high} 600 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 870 0 0 {name=MLI1P W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 840 2 0 {name=l567 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 870 0 0 {name=l568 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 20 900 2 0 {name=l569 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 20 870 2 0 {name=l570 sig_type=std_logic lab=VOUT}
T {lvt, so lock is high from 0.3 V} -60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 870 0 0 {name=MLI1N W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 840 2 0 {name=l571 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 200 870 0 0 {name=l572 sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 240 900 2 0 {name=l573 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 870 2 0 {name=l574 sig_type=std_logic lab=VSS}
T {small, light on lk_det} 160 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 870 0 0 {name=MLI2P W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 840 2 0 {name=l575 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 870 0 0 {name=l576 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 460 900 2 0 {name=l577 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 460 870 2 0 {name=l578 sig_type=std_logic lab=VOUT}
T {ready high above the release} 380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 870 0 0 {name=MLI2N W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 840 2 0 {name=l579 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 640 870 0 0 {name=l580 sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 680 900 2 0 {name=l581 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 870 2 0 {name=l582 sig_type=std_logic lab=VSS}
T {lvt, relocks ready near 0.5 V at ss} 600 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 870 0 0 {name=MLI3P W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 840 2 0 {name=l583 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 860 870 0 0 {name=l584 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 900 900 2 0 {name=l585 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 900 870 2 0 {name=l586 sig_type=std_logic lab=VOUT}
T {lvt for low VOUT, long against leakage} 820 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 870 0 0 {name=MLI3N W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 840 2 0 {name=l587 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l588 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1120 900 2 0 {name=l589 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 1120 870 2 0 {name=l590 sig_type=std_logic lab=VSS}
T {weak, hold falls after the fast tail is on} 1040 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 870 0 0 {name=MLI3M W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 840 2 0 {name=l591 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l592 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1340 900 2 0 {name=l593 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 870 2 0 {name=l594 sig_type=std_logic lab=VSS}
T {second half of MLI3N} 1260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1130 0 0 {name=CRD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1100 2 0 {name=l595 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 880 1160 2 0 {name=l596 sig_type=std_logic lab=VSS}
T {100 fF, slows ready with MLI2P} 820 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1130 0 0 {name=CHD model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1100 2 0 {name=l597 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1100 1160 2 0 {name=l598 sig_type=std_logic lab=VSS}
T {1 pF, delays hold with MLI3N} 1040 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1130 0 0 {name=CBL model=cap_mim_m3_1 W=4.75 L=4.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1100 2 0 {name=l599 sig_type=std_logic lab=lk_s}
C {devices/lab_pin.sym} 440 1160 2 0 {name=l600 sig_type=std_logic lab=VSS}
T {45 fF, balances the PMOS gates on a ramp} 380 1180 0 0 0.2 0.2 {}
T {MLP1, MLN1 and MLE1 carry one current. Below the release the PMOS limits it, above it} 1300 60 0 0 0.2 0.2 {}
T {the native pinches off at the current that MLN2 and MLE2 set. The chain reaches that} 1300 80 0 0 0.2 0.2 {}
T {current where the PMOS's source-gate voltage less the native's gate-source voltage} 1300 100 0 0 0.2 0.2 {}
T {equals VOUT, and both move the same way with process and temperature. Eight copies of} 1300 120 0 0 0.2 0.2 {}
T {MLP1 compare the chain current with two copies of the reference, so the chain must} 1300 140 0 0 0.2 0.2 {}
T {reach a quarter of the reference to release, with a factor of four in hand against} 1300 160 0 0 0.2 0.2 {}
T {mismatch once it has saturated. Released, five copies face one, a fifth. Every mirror} 1300 180 0 0 0.2 0.2 {}
T {is built from repeated devices of one size, because the kit's bins differ with width.} 1300 200 0 0 0.2 0.2 {}
T {While locked lk_p sits on lk_s and both move at about half the rate of VOUT. The nine} 1300 220 0 0 0.2 0.2 {}
T {PMOS gates tie them to VOUT and CBL ties them to VSS, in about equal measure, so that} 1300 240 0 0 0.2 0.2 {}
T {MLP1 carries no charging current on a ramp and the release moves little between 1 and} 1300 260 0 0 0.2 0.2 {}
T {30 mV/us.} 1300 280 0 0 0.2 0.2 {}
T {wire loads} -60 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=CW1 m=1 value=4f}
C {devices/lab_pin.sym} 0 1370 2 0 {name=lcw1a sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 0 1430 2 0 {name=lcw1b sig_type=std_logic lab=VSS}
T {est. 40 um met1} 20 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 1400 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 220 1370 2 0 {name=lcw2a sig_type=std_logic lab=lk_s}
C {devices/lab_pin.sym} 220 1430 2 0 {name=lcw2b sig_type=std_logic lab=VSS}
T {est. 20 um met1} 240 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 1400 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 440 1370 2 0 {name=lcw3a sig_type=std_logic lab=lk_r}
C {devices/lab_pin.sym} 440 1430 2 0 {name=lcw3b sig_type=std_logic lab=VSS}
T {est. 30 um met1} 460 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 1400 0 0 {name=CW4 m=1 value=4f}
C {devices/lab_pin.sym} 660 1370 2 0 {name=lcw4a sig_type=std_logic lab=lk_det}
C {devices/lab_pin.sym} 660 1430 2 0 {name=lcw4b sig_type=std_logic lab=VSS}
T {est. 40 um met1} 680 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 1400 0 0 {name=CW5 m=1 value=1f}
C {devices/lab_pin.sym} 880 1370 2 0 {name=lcw5a sig_type=std_logic lab=lk_x}
C {devices/lab_pin.sym} 880 1430 2 0 {name=lcw5b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 900 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1400 0 0 {name=CW6 m=1 value=1f}
C {devices/lab_pin.sym} 1100 1370 2 0 {name=lcw6a sig_type=std_logic lab=lk_h}
C {devices/lab_pin.sym} 1100 1430 2 0 {name=lcw6b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 1120 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 1400 0 0 {name=CW7 m=1 value=1f}
C {devices/lab_pin.sym} 1320 1370 2 0 {name=lcw7a sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 1320 1430 2 0 {name=lcw7b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 1340 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1540 1400 0 0 {name=CW8 m=1 value=15f}
C {devices/lab_pin.sym} 1540 1370 2 0 {name=lcw8a sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1540 1430 2 0 {name=lcw8b sig_type=std_logic lab=VSS}
T {est. 150 um met2, to the trim driver and the comparator} 1560 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CW9 m=1 value=6f}
C {devices/lab_pin.sym} 0 1530 2 0 {name=lcw9a sig_type=std_logic lab=LOCK}
C {devices/lab_pin.sym} 0 1590 2 0 {name=lcw9b sig_type=std_logic lab=VSS}
T {est. 60 um met2} 20 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 1560 0 0 {name=CW10 m=1 value=6f}
C {devices/lab_pin.sym} 220 1530 2 0 {name=lcw10a sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 220 1590 2 0 {name=lcw10b sig_type=std_logic lab=VSS}
T {est. 60 um met2} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1790 0 0 {name=MLW W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1760 2 0 {name=l601 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} -20 1790 0 0 {name=l602 sig_type=std_logic lab=lk_p}
C {devices/lab_pin.sym} 20 1820 2 0 {name=l603 sig_type=std_logic lab=n_w}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l604 sig_type=std_logic lab=VOUT}
T {MLP1 at a third of its length, about ten times its current} -60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1790 0 0 {name=MLWR W=1.68 L=1 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 1760 2 0 {name=l605 sig_type=std_logic lab=n_ws}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l606 sig_type=std_logic lab=lk_r}
C {devices/lab_pin.sym} 240 1820 2 0 {name=l607 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1790 2 0 {name=l608 sig_type=std_logic lab=VSS}
T {MLE2 at 1.68 um, about four fifths of the reference} 160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1790 0 0 {name=MLWS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1760 2 0 {name=l625 sig_type=std_logic lab=n_w}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l626 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1340 1820 2 0 {name=l627 sig_type=std_logic lab=n_ws}
C {devices/lab_pin.sym} 1340 1790 2 0 {name=l628 sig_type=std_logic lab=VSS}
T {MLWR's switch, off while locked} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1790 0 0 {name=MLDP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1760 2 0 {name=l609 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l610 sig_type=std_logic lab=n_w}
C {devices/lab_pin.sym} 460 1820 2 0 {name=l611 sig_type=std_logic lab=deep}
C {devices/lab_pin.sym} 460 1790 2 0 {name=l612 sig_type=std_logic lab=VOUT}
T {fed from ready, idle while locked; L 1 um, as at 0.5 um it leaked 10 nA at ff 70 C} 380 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1790 0 0 {name=MLDN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 1760 2 0 {name=l613 sig_type=std_logic lab=deep}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l614 sig_type=std_logic lab=n_w}
C {devices/lab_pin.sym} 680 1820 2 0 {name=l615 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 1790 2 0 {name=l616 sig_type=std_logic lab=VSS}
T {pulls deep low while the chain's current is high} 600 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1790 0 0 {name=MLRA W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1760 2 0 {name=l617 sig_type=std_logic lab=lk_s}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l618 sig_type=std_logic lab=deep}
C {devices/lab_pin.sym} 900 1820 2 0 {name=l619 sig_type=std_logic lab=lk_q}
C {devices/lab_pin.sym} 900 1790 2 0 {name=l620 sig_type=std_logic lab=VSS}
T {drains CBL, small, on the lk_s side so that ready's fall does not kick lk_s} 820 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1790 0 0 {name=MLRB W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1760 2 0 {name=l621 sig_type=std_logic lab=lk_q}
C {devices/lab_pin.sym} 1080 1790 0 0 {name=l622 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1120 1820 2 0 {name=l623 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1790 2 0 {name=l624 sig_type=std_logic lab=VSS}
T {off while locked, where deep may float high} 1040 1840 0 0 0.2 0.2 {}
T {The drain for CBL. READY high with the chain's current far below the fifth of the reference at which} 1600 1760 0 0 0.2 0.2 {}
T {the cell relocks means that VOUT has fallen while lk_s kept its charge. MLW and MLWR then leave n_w} 1600 1780 0 0 0.2 0.2 {}
T {low, deep follows READY high, and MLRA with MLRB drain lk_s until the chain's current returns to the} 1600 1800 0 0 0.2 0.2 {}
T {level at which n_w rises, a 10th to a 12th of the reference (ff to ss), or to 0 V at the bottom of a} 1600 1820 0 0 0.2 0.2 {}
T {fall, where the chain is off. The cell then relocks with CBL about as empty as on a first rise. With} 1600 1840 0 0 0.2 0.2 {}
T {READY high and VOUT up the chain carries most of the reference and n_w sits at VOUT, above the} 1600 1860 0 0 0.2 0.2 {}
T {inverter's supply READY, so the drain stays off and a sagging READY cannot pull n_w down. While locked} 1600 1880 0 0 0.2 0.2 {}
T {READY turns off MLWS, the inverter and MLRB, so the drain adds no current below the release.} 1600 1900 0 0 0.2 0.2 {}
T {wire loads of the drain} -60 1950 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2040 0 0 {name=CW11 m=1 value=1f}
C {devices/lab_pin.sym} 0 2010 2 0 {name=lcw11a sig_type=std_logic lab=n_w}
C {devices/lab_pin.sym} 0 2070 2 0 {name=lcw11b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 20 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 2040 0 0 {name=CW12 m=1 value=1f}
C {devices/lab_pin.sym} 220 2010 2 0 {name=lcw12a sig_type=std_logic lab=deep}
C {devices/lab_pin.sym} 220 2070 2 0 {name=lcw12b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 240 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 2040 0 0 {name=CW13 m=1 value=1f}
C {devices/lab_pin.sym} 440 2010 2 0 {name=lcw13a sig_type=std_logic lab=lk_q}
C {devices/lab_pin.sym} 440 2070 2 0 {name=lcw13b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 460 2030 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 2040 0 0 {name=CW14 m=1 value=1f}
C {devices/lab_pin.sym} 660 2010 2 0 {name=lcw14a sig_type=std_logic lab=n_ws}
C {devices/lab_pin.sym} 660 2070 2 0 {name=lcw14b sig_type=std_logic lab=VSS}
T {est. 10 um met1} 680 2030 0 0 0.2 0.2 {}
