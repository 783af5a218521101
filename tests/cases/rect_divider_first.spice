* stand-in pump for the divider bench: C_AC 500 fF on every RF-coupled node, C_par 25 fF on n1 and 10 fF elsewhere
.subckt lentune_rect RF VOUT VPLATE VSS
cac1 n1 RF 500f
cpar1 n1 VSS 25f
cvss2 n2 VSS 500f
cac3 n3 RF 500f
cpar3 n3 VSS 10f
cvss4 n4 VSS 500f
cac5 n5 RF 500f
cpar5 n5 VSS 10f
cvss6 n6 VSS 500f
cac7 n7 RF 500f
cpar7 n7 VSS 10f
cvss8 n8 VSS 500f
cac9 n9 RF 500f
cpar9 n9 VSS 10f
cvss10 VPLATE VSS 500f
cac11 n11 RF 500f
cpar11 n11 VSS 10f
cvss12 n12 VSS 500f
cac13 n13 RF 500f
cpar13 n13 VSS 10f
cvss14 n14 VSS 500f
cac15 n15 RF 500f
cpar15 n15 VSS 10f
cout VOUT VSS 1p
.ends lentune_rect
