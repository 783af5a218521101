* antenna port and external inductor, shared by the RF benches
* pin_dbm is set by the including deck

.param freq = 900meg
.param lmatch = 50n
.param qmatch = 8
.param vamp = {sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
.param pavail = {1m * pwr(10, pin_dbm / 10)}

vant ant 0 dc 0 sin(0 {vamp} {freq})
rant ant port 50
vport port port_m 0
lmatch port_m lx {lmatch}
rmatch lx rf {2 * 3.14159265 * freq * lmatch / qmatch}

* available power, read by the control blocks
vpav pav 0 {pavail}
