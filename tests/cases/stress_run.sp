* stress test deck: two bank bits and a pass device two levels down
.include cells.spice
.include stress_macro.spice

vsrc rf 0 sin(0 1 900meg)
rt1 t1 0 100k
RT0 T0 VOUT 100k
rload vload 0 1meg

XDUT rf VOUT vload
+ t1 t0 0 LENTUNE

.tran 20p 3u 2u
.control
set num_threads=1
save v(vout)
run
.endc
.end
