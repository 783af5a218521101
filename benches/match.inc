* antenna port and external inductor, shared by the RF benches
* the including deck sets pavail and vamp from its pin_dbm

.param freq = 900meg
.param lmatch = 50n
.param qmatch = 8

vant ant 0 dc 0 sin(0 {vamp} {freq})
rant ant port 50
vport port port_m 0
lmatch port_m lx {lmatch}
rmatch lx rf {2 * 3.14159265 * freq * lmatch / qmatch}

* available power, read by the control blocks
vpav pav 0 {pavail}
