# lentune

lentune is a hard macro on SKY130 that powers a battery-free RFID sensor tag. A 900 MHz field
at a 50 ohm antenna port passes an external inductor (Q 8) and drives a 16-stage Dickson pump
of native NMOS diodes (nfet_03v3_nvt, L 0.5 um). The pump charges a 100 pF MIM capacitor on
VOUT and must deliver 1 uA at 1.0 V from -14 dBm. A 4-bit MIM bank at the RF node completes
the match and is trimmed in production, a limiter holds VOUT below 2.0 V, and a nanowatt
power-good comparator connects the tag's load to VLOAD once VOUT has passed 0.95 V.

```
 antenna 50R   external 50 nH, Q 8            lentune
 ---o-----------[ L ]----+--- RF -----------+
                         |                  |
            +------------+-------+   +------+---------------+  VOUT
            | lentune_bank       |   | lentune_rect         |---------+------------+-----------+
            | fixed MIM + 4 bits |   | 16 native diodes,    |         |            |           |
            | of unit cells,     |   | 0.5 pF MIM coupling  |   lentune_cout  lentune_limiter  lentune_pgood --> PG
            | nfet_01v8 switches |   +------+---------------+     100 pF     knee + shunt      |   |
            +---+-----------+----+          |                                          VREF -+   +--> VLOAD
                |           +---- VPLATE ---+  (ladder node 10, biases the off plates)
            TRIM3..0
```

The macro `lentune` (`spice/lentune.spice`) has these ports:

| Port | Direction | Level | Function |
|---|---|---|---|
| RF | inout | 0 V DC, over 1 V peak at 0 dBm | RF node at the far end of the external inductor |
| VOUT | output | 0.9 to 2.0 V | rectified rail with Cout, limiter and comparator |
| VLOAD | output | VOUT when PG | switched supply for the tag's load |
| PG | output | VOUT or VSS | power good |
| VREF | input | 0.475 V | reference for the power-good trip (2 x VREF rising) |
| TRIM3..TRIM0 | input | VOUT or VSS | static trim code |
| VSS | ground | 0 V | substrate and return |

## Results

<!-- results: written by doc/results.py, do not edit by hand -->

Figures from `make setup test (signoff run signoff/lentune.toml) in a clean clone, 2026-12-22`. Each cell is the worst figure at that corner; mismatch rows give the worst of their samples. Source is the netlist that made the figure: the schematic (transistors with estimated wire loads) or the model. No figure here comes from an extracted layout yet.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| main_typical | at least 1.2 uA | 1.776 |  |  | schematic | met |
| main_mismatch (10 samples) | at least 1.2 uA | 1.528 |  |  | schematic | met |
| vout_14dbm | at least 1 uA | 1.895 | 2.126 | 0.4138 (unmet) | schematic | unmet, pending |
| s11_14dbm | at most -8 dB | -12.36 | -11.3 | -9.41 | schematic | met |
| trim_cover_low | at least 0 % | 18.39 | 9.497 | 25.4 | schematic | met |
| trim_cover_high | at least 0 % | 15.21 | 30.01 | 3.052 | schematic | met |
| trim_step | at most 3 % | 2.24 | 2.634 | 1.897 | schematic | met |
| limiter_clamp | at most 2 V |  |  | 1.463 | schematic | met |
| pg_trip | -30 to 30 mV | -0.4182 | -1.967 | -4.753 | schematic | met |
| pg_trip_mismatch (20 samples) | -30 to 30 mV | -9.164 |  |  | schematic | met |
| draw | at most 150 nA | 55.66 |  |  | schematic | met |
| startup | at most 300 us |  |  |  | model | not built, pending |
| model_vout | -5 to 5 % |  |  |  | model | not built, pending |
| vout_17dbm | at least 1 uA | 0.6381 (unmet) |  |  | schematic | stretch, unmet |
| pce_10dbm | at least 10 % | 4.441 (unmet) |  |  | schematic | stretch, unmet |
| main_pg | at least 0.9 V | 1 |  |  | schematic | met |
| held_drift | -1 to 1 % | -0.1502 | -0.0693 | -0.8208 | schematic | met |
| held_pg | at least 0.9 V | 1 | 1 | 1 | schematic | met |
| bank_loss | at least 10 | 14.82 | 643.4 | 18.41 | schematic | met |
| limiter_budget | at most 1.9 V | 1.634 | 1.764 | 1.463 | schematic | met |
| device_stress | at most 1.95 V | 1.726 | 1.859 | 1.548 | schematic | met |
| off_plate | at least 0 V | 0.143 | 0.3464 | 0.0144 | schematic | met |
| draw_ff | at most 200 nA |  |  | 181.4 | schematic | met |
| draw_agree | -5 to 5 % | -0.0118 | -0.04239 | -0.002645 | schematic | met |
| draw_pg | at least 0.9 V | 0.9999 | 1 | 0.9998 | schematic | met |
| pg_trip_slow | -30 to 30 mV | -2.327 | -0.4852 | -4.756 | schematic | met |
| pg_lag | -10 to 10 mV | 1.909 | -1.482 | 0.0031 | schematic | met |
| diode_forward | at least 0 uA | 11.26 | 8.073 | 14.64 | schematic | met |
| diode_reverse | at least 0 uA | 4.348 | 1.871 | 8.241 | schematic | met |

<!-- end of results -->

## Run time

One 300-cycle transient of the whole macro is the unit of cost. On the schematic it takes 6.1 s of
analysis and 7.6 s with loading the models (the main deck at tt, one ngspice thread). The trim
bench needs 7 or 8 such units for each corner and runs in about 85 s. CI (`.ci/run` in a clean clone with an empty HOME, 8 cores) took 144 s
of wall time on 2026-12-22, with the sign-off's simulations taking 140 s.

## Running it

Everything runs on a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem and the
`signoff` command. `signoff` is the project's sign-off tool and is needed to run the benches.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the open list in `signoff/pending`.

Install the Python packages, build the netlists from the schematics, run the main bench at
typical and print its figures:

    make setup main

Install the same packages and pass the tests, as CI does (pytest, then `signoff run` on every
configuration in `signoff/`, which must end in SIGNOFF PASS or SIGNOFF OPEN):

    make setup test

`.ci/run` checks that the tools are present, prints the open list and calls `make setup test`.
`make sizing` repeats the diode fits and the pump sizing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the five leaf cells |
| spice/ | the macro |
| benches/ | ngspice decks and the trim command bench |
| model/ | trim procedure, waveform measurements, diode fit and sizing |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | pytest for the model code, with its inputs in tests/cases/ |
| doc/ | design review, sizing record and design failure notes |
