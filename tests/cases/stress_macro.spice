* macro of the stress tests

.subckt lentune RF VOUT VLOAD TRIM1 TRIM0 VSS
xbank RF VOUT VMID TRIM1 TRIM0 VSS lentune_bank
xsw VOUT VLOAD VSS lentune_switch
Cwmid VMID VSS 1f
.ends lentune
