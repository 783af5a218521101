* two levels of our own cells around kit devices
.subckt inner A B VSS
XM1 A A mid VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=0.42
+ ad=0.1218 as=0.1218
C1 mid VSS 1f
XR1 mid B VSS sky130_fd_pr__res_high_po W=0.35 L=10
.ends
.subckt outer IN OUT VSS
x1 IN node_a VSS inner
x2 node_a OUT VSS inner
Cw node_a VSS 2f
Cx a#b VSS 1f
.ends
