lentune rerise: the power-good trip when the rail rises again after the field has gone

.include spice/lentune.spice

* Each copy is the macro less its pump: limiter, power good with its lock-out,
* trim driver with the straps at code 15, bank (RF and the plate node at VSS,
* so that it loads VOUT only through its switches' wells) and Cout, on a stiff
* rail. VREF is 0.475 V through 1 kohm, PG carries 20 fF, and VLOAD 50 pF and
* 1 Mohm.
*
* Every rail rises from 0 V at 20 mV/us, the -14 dBm pump's rate into Cout
* (2 uA into 100 pF), to 1.2 V at 60 us and stays there for 300 us. It then
* falls, to 0.35 V at 2 mV/us (copy a) or at 6.7 mV/us (copy b, 1 uA emptying
* Cout and 50 pF), or to 0 V at 10 mV/us (copy c), stays there for 200 us and
* rises again at 20 mV/us to 1.2 V. Each copy's reference has its own 1 kohm,
* so that a test can offset one copy alone.
.subckt rerise_macro vout vref pg vload
xdrv vout ready vout vout vout vout g3 g2 g1 g0 0 lentune_trimdrv
xbank 0 vout 0 g3 g2 g1 g0 0 lentune_bank
xlim vout 0 lentune_limiter
xpg vout vref pg vload 0 ready lentune_power_good
xcout vout 0 lentune_cout
cpg pg 0 20f
cload vload 0 50p
rload vload 0 1meg
.ends rerise_macro

vrail_a vout_a 0 pwl(0 0 60u 1.2 360u 1.2 785u 0.35 985u 0.35 1027.5u 1.2)
vrail_b vout_b 0 pwl(0 0 60u 1.2 360u 1.2 486.87u 0.35 686.87u 0.35 729.37u 1.2)
vrail_c vout_c 0 pwl(0 0 60u 1.2 360u 1.2 480u 0 680u 0 740u 1.2)

vref_src vref_in 0 0.475
rref_a vref_in vref_a 1k
rref_b vref_in vref_b 1k
rref_c vref_in vref_c 1k

xm_a vout_a vref_a pg_a vload_a rerise_macro
xm_b vout_b vref_b pg_b vload_b rerise_macro
xm_c vout_c vref_c pg_c vload_c rerise_macro

.control
set num_threads=1
save v(vout_a) v(vout_b) v(vout_c) v(vref_in)
save v(xm_a.xpg.xcmp.cmp) v(xm_b.xpg.xcmp.cmp) v(xm_c.xpg.xcmp.cmp)
save v(xm_a.ready) v(xm_b.ready) v(xm_c.ready)
tran 50n 1040u 0 50n

* The trip is where the comparator's output cmp crosses VOUT / 2 upwards, and
* its error is VOUT there less twice the set reference. Each rise is searched
* from where VOUT passes 0.5 V upwards, the second rise from its second such
* pass, and a copy whose cmp is already above VOUT / 2 there trips at 0.5 V. The
* release is where READY crosses VOUT / 2 upwards, or 0.5 V where READY is
* already above, or -1 where it does not rise within 35 us of 0.5 V. A rise
* without a trip ends the run. Figures ending 1 are the first rise's, ending 2
* the second's. trip_error_mv is the second-rise error of
* largest size over the copies, printed with its sign, and release_second_max_v
* the highest second-rise release (-1 where no copy released within 35 us).
meas tran vref_set find v(vref_in) at=1u
let target_v = 2 * vref_set
* ngspice reads a dot after $copy as part of the variable's name, so the
* inner nets are named one by one
let cmp_a = v(xm_a.xpg.xcmp.cmp)
let cmp_b = v(xm_b.xpg.xcmp.cmp)
let cmp_c = v(xm_c.xpg.xcmp.cmp)
let ready_a = v(xm_a.ready)
let ready_b = v(xm_b.ready)
let ready_c = v(xm_c.ready)
let worst = 0
let latest = -1
foreach copy a b c
  let vout_v = v(vout_$copy)
  let cmp_rel = cmp_$copy - vout_v / 2
  let ready_rel = ready_$copy - vout_v / 2
  foreach rise 1 2
    let t_05 = -1
    meas tran t_05 when vout_v=0.5 rise=$rise
    if t_05 < 0
      echo "rerise: VOUT of copy $copy did not pass 0.5 V on rise $rise"
      quit 1
    end
    let t_end = t_05 + 35e-6
    let cmp_at_05 = 99
    let ready_at_05 = 99
    meas tran cmp_at_05 find cmp_rel at=$&t_05
    meas tran ready_at_05 find ready_rel at=$&t_05
    if cmp_at_05 = 99 | ready_at_05 = 99
      echo "rerise: copy $copy was not read at 0.5 V on rise $rise"
      quit 1
    end
    let trip_v = 0.5
    if cmp_at_05 < 0
      let t_trip = -1
      meas tran t_trip when cmp_rel=0 rise=1 td=$&t_05
      if t_trip < 0 | t_trip > t_end
        echo "rerise: copy $copy did not trip on rise $rise"
        quit 1
      end
      meas tran trip_v find vout_v at=$&t_trip
    end
    let release_v = 0.5
    if ready_at_05 < 0
      let t_rel = -1
      meas tran t_rel when ready_rel=0 rise=1 td=$&t_05
      let release_v = -1
      if t_rel > 0 & t_rel < t_end
        meas tran release_v find vout_v at=$&t_rel
      end
    end
    let error_mv = 1000 * (trip_v - target_v)
    echo "trip_error_mv_$copy$rise = $&error_mv"
    echo "release_v_$copy$rise = $&release_v"
    if $rise = 2
      if abs(error_mv) > abs(worst)
        let worst = error_mv
      end
      if release_v > latest
        let latest = release_v
      end
    end
  end
end
echo "trip_error_mv = $&worst"
echo "release_second_max_v = $&latest"
.endc
.end
