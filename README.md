# lentune

lentune is a hard macro on SKY130 that powers a battery-free RFID sensor tag. A 900 MHz field
at a 50 ohm antenna port passes an external inductor (Q 8) and drives a 16-stage Dickson pump
of native NMOS diodes (nfet_03v3_nvt, L 0.5 um). The pump charges a 100 pF MIM capacitor on
VOUT and must deliver 1 uA at 1.0 V from -14 dBm. A 4-bit MIM bank at the RF node completes
the match and is trimmed in production, a limiter holds VOUT below 2.0 V, and a nanowatt
power-good comparator connects the tag's load to VLOAD once VOUT has passed 0.95 V. PG rises
only once the load switch has closed, so a tag's logic on VLOAD can leave reset on it. The
datasheet is `doc/datasheet.rst`.

```
 antenna 50R   external 50 nH, Q 8            lentune
 ---o-----------[ L ]----+--- RF -----------+
                         |                  |
            +------------+-------+   +------+---------------+  VOUT
            | lentune_bank       |   | lentune_rect         |---------+------------+-----------+
            | fixed MIM + 4 bits |   | 16 native diodes,    |         |            |           |
            | of unit cells,     |   | 0.5 pF MIM coupling  |   lentune_cout  lentune_limiter  lentune_pgood --> PG
            | nfet_01v8 switches |   +------+---------------+     100 pF     knee + shunt      |   |  |
            +---+-----------+----+          |                                          VREF -+   |  +--> VLOAD
                |           +---- VPLATE ---+  (ladder node 10, biases the off plates)           |
            G3..0                                                        lentune_lockout READY |
            +---+----------------+                                                               |
            | lentune_trimdrv    |<--------------------------------------------------------------+
            | G = TRIM and READY |
            +---+----------------+
            TRIM3..0
```

The pump and the bank are drawn (`layout/`, Magic Tcl) and every bench that holds them
simulates their extracted netlists. The bank's switch gates are driven from VOUT by
lentune_trimdrv: each gate is its trim pin and the power-good lock-out's READY, so the bank
sits at code 0 until VOUT passes the lock-out's release and then closes at once. The
lock-out (lentune_lockout) is biased from VOUT alone and also holds the comparator
(lentune_pgood) with PG low and the load switch off below its release. The two form the
power-good block in the macro's netlist.

The macro `lentune` (`spice/lentune.spice`) has these ports:

| Port | Direction | Level | Function |
|---|---|---|---|
| RF | inout | 0 V DC, over 1 V peak at 0 dBm | RF node at the far end of the external inductor |
| VOUT | output | 0.9 to 2.0 V | rectified rail with Cout, limiter and comparator |
| VLOAD | output | VOUT once connected | switched supply for the tag's load, precharged from the comparator's trip and connected once it has caught up with VOUT, within the detector's threshold of 24 to 53 mV over the corners from 1.0 to 2.0 V (Pump and match sizing, Connecting the load; see PG) |
| PG | output | VOUT or VSS | power good: rises once the load switch has closed, 100.5 to 519 us after the comparator's trip with 1 uA and 50 pF on VLOAD and within 0.5 us of the switch closing (connect bench), and within 176 us of the start with VOUT at the limiter's clamp in a strong field or held at up to 2.0 V (connect_strong bench); falls with the comparator at the falling trip near 0.90 V |
| VREF | input | 0.475 V | reference for the power-good trip (2 x VREF rising) |
| TRIM3..TRIM0 | input | VOUT or VSS | static trim code |
| VSS | ground | 0 V | substrate and return |

## Results

<!-- results: written by doc/results.py, do not edit by hand -->

Figures from `signoff run on each configuration, 2026-12-26`. Each cell is the worst figure at that corner; mismatch rows give the worst of their samples. Source is the netlist that made the figure: the drawn pump and bank extracted with their capacitance (the other cells as schematics with estimated wire loads), the schematic alone, or the model.

Configuration `signoff/lentune.toml`:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| main_typical | at least 1.2 uA | 1.774 |  |  | extracted bank and rect | met |
| main_mismatch (10 samples) | at least 1.2 uA | 1.491 |  |  | extracted bank and rect | met |
| vout_14dbm | at least 1 uA | 1.984 | 2.139 | 0.5131 (unmet) | extracted bank and rect | unmet, pending |
| s11_14dbm | at most -8 dB | -10.73 | -16.27 | -9.465 | extracted bank and rect | met |
| trim_cover_low | at least 0 % | 14.19 | 5.228 | 21.63 | extracted bank and rect | met |
| trim_cover_high | at least 0 % | 19.76 | 34.56 | 7.284 | extracted bank and rect | met |
| trim_step | at most 3 % | 2.276 | 2.665 | 1.94 | extracted bank and rect | met |
| limiter_clamp | at most 2 V |  |  | 1.465 | extracted bank and rect | met |
| pg_trip | -30 to 30 mV | 11.38 | -0.7034 | 6.865 | schematic | met |
| pg_trip_mismatch (20 samples) | -30 to 30 mV | 24.68 |  |  | schematic | met |
| draw | at most 150 nA | 20.64 |  |  | schematic | met |
| startup | at most 300 us | 34.91 |  |  | model | met |
| model_vout | -5 to 5 % | -0.1502 | 0.3721 | -0.04414 | model | met |
| vout_17dbm | at least 1 uA | 0.6435 (unmet) |  |  | extracted bank and rect | stretch, unmet |
| pce_10dbm | at least 10 % | 4.436 (unmet) |  |  | extracted bank and rect | stretch, unmet |
| vout_14dbm_met | at least 1 uA | 1.984 | 2.139 |  | extracted bank and rect | met |
| main_pg | at least 0.9 V | 1 | 1 | 1 | extracted bank and rect | met |
| main_corners | at least 1.2 uA | 1.774 | 1.179 (unmet) | 0.6977 (unmet) | extracted bank and rect | stretch, unmet |
| draw_corners | at most 150 nA | 20.64 | 6.736 | 89.59 | schematic | met |
| held_error | -1 to 1 % | 0.3684 | 0.2154 | 0.1734 | extracted bank and rect | met |
| pretrip | at least 0 uA | 1.869 | 2.102 | 0.3168 | extracted bank and rect | met |
| pretrip_pg | -0.1 to 0.2 V | 4.709e-06 | 5.219e-06 | 5.693e-05 | extracted bank and rect | met |
| rise | at least 0 uA | 1.04 | 0.5055 | 0.2154 | extracted bank and rect | met |
| rise_pg | -0.1 to 0.2 V | 3.035e-06 | 6.993e-07 | 1.002e-05 | extracted bank and rect | met |
| held_pg | at least 0.9 V | 1 | 1 | 1 | extracted bank and rect | met |
| bank_loss | at least 10 | 38.35 | 1623 | 24.21 | extracted bank and rect | met |
| trim_cover_low_true | at least 2 % | 17.09 | 8.1 | 24.57 | extracted bank and rect | met |
| trim_cover_high_true | at least 2 % | 14.95 | 29.79 | 2.414 | extracted bank and rect | met |
| trim_step_true | at most 3 % | 2.148 | 2.539 | 1.811 | extracted bank and rect | met |
| limiter_budget | at most 1.9 V | 1.597 | 1.688 | 1.465 | extracted bank and rect | met |
| device_stress | at most 1.95 V | 1.724 | 1.814 | 1.587 | extracted bank and rect | met |
| off_plate | at least 0 V | 0.2578 | 0.4211 | 0.1594 | extracted bank and rect | met |
| draw_ff | at most 100 nA |  |  | 89.59 | schematic | met |
| draw_agree | -5 to 5 % | -0.01269 | -0.1466 | -0.00125 | schematic | met |
| draw_pg | at least 0.9 V | 1 | 1 | 0.9999 | schematic | met |
| pg_trip_slow | -30 to 30 mV | -2 | -1.507 | -3.128 | schematic | met |
| pg_lag | -10 to 10 mV | 13.38 (unmet) | 0.8033 | 9.993 | schematic | unmet, pending |
| diode_forward | at least 0 uA | 11.26 | 8.073 | 14.64 | schematic | met |
| diode_reverse | at least 0 uA | 4.348 | 1.871 | 8.241 | schematic | met |
| pg_trip_3sigma (20 samples) | -30 to 30 mV | 36.59 (unmet) |  |  | schematic | unmet, pending |
| pg_vref_current | at most 1 nA | 0.6184 | 0.357 | 0.8331 | schematic | met |
| limiter_share | at most 40 nA | 1.908 |  |  | schematic | met |
| limiter_share_ff | at most 80 nA |  | 0.3612 | 13.14 | schematic | met |
| comparator_corners | at most 80 nA | 18.73 | 6.375 | 76.46 | schematic | stretch, met |
| comparator_share | at most 80 nA | 18.73 |  |  | schematic | met |
| draw_pglow | at most 600 nA | 128.1 | 75.55 | 271.4 | schematic | met |
| limiter_margin | at least 45 deg | 58.96 | 55.21 | 64.85 | schematic | met |
| lockout_release | 0.7 to 0.92 V | 0.7917 | 0.7305 | 0.8142 | schematic | met |
| lockout_release_mismatch (20 samples) | 0.7 to 0.92 V | 0.7569 |  |  | schematic | met |
| lockout_pg | -0.1 to 0.2 V | 0.06413 | 0.129 | 0.03465 | schematic | met |
| lockout_vload | -0.1 to 0.1 V | 0.0005279 | 0.0002661 | 0.009036 | schematic | met |
| lockout_release_fast | 0.7 to 0.92 V | 0.8292 | 0.863 | 0.8428 | schematic | met |
| lockout_hysteresis | at least 10 mV |  |  |  | schematic | not measured, pending |
| lockout_draw | at most 20 nA | 1.774 | 0.3399 | 18.74 | schematic | met |
| draw_pglow_ff | at most 250 nA |  |  | 271.4 (unmet) | schematic | unmet, pending |
| connect_edges | 1 to 1 | 1 | 1 | 1 | schematic | met |
| connect_vload | at least 0.9 V | 0.9978 | 0.9959 | 0.9985 | schematic | met |
| model_pump | -2 to 2 % | 0.3154 | 0.1934 | -0.07155 | model | met |
| connect_strong | at most 0 | 0 | 0 | 0 | extracted bank and rect | met |
| connect_pg_early | at most 0 us | 0 | 0 | 0 | schematic | met |
| pg_trip_rerise | -30 to 30 mV | 9.34 | 11.38 | 4.84 | extracted bank and rect | met |
| connect_mismatch (20 samples) | at most 0 | 0 |  |  | extracted bank and rect | met |

Configuration `signoff/lentune_bank.toml`:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| bank_dnl | at most 0.25 LSB | 0.00549 | 0.00485 | 0.00633 | extracted bank | met |

Configuration `signoff/lentune_rect.toml`:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| rect_alpha | at least 95 % | 99.2 | 99.29 | 99.03 | extracted rect | met |

<!-- end of results -->

Everything unmet is listed, with its reason, in `signoff/pending`.

## Model against transistors

The model (`model/`, notes in `doc/model.rst`) takes its parameters from block runs that the
`model` bench makes at each corner, and is compared with the extracted macro in the same run.
Figures from the sign-off run above:

| Figure | tt | ss | ff |
|---|---|---|---|
| model's best code / trim search's code from it | 2 / 2 | 0 / 0 | 7 / no search (point below the release) |
| VOUT into 1 uA, model | 1.4889 V | 1.5787 V | 0.5896 V |
| VOUT into 1 uA, transistors (held points) | 1.4912 V | 1.5729 V | 0.5888 V |
| model_vout | -0.15 % | +0.37 % | +0.14 % |
| pump alone, drawn / model | 1.4924 / 1.4971 uA | 1.4264 / 1.4291 uA | 1.0379 / 1.0371 uA |
| net current at 0.1, 0.5, 0.85 V, model | 3.153, 2.575, 2.025 uA | 3.476, 2.859, 2.317 uA | 2.042, 1.166, 0.527 uA |
| net current at 0.1, 0.5, 0.85 V, transistors | 3.148, 2.573, 2.040 uA | 3.467, 2.867, 2.315 uA | 2.035, 1.162, 0.547 uA |
| start-up to 0.9 V, model | 34.9 us | 34.9 us | 74.1 us |

One transient of the whole macro from empty at tt (`make startup`, at code 1) reaches 0.9 V in
36.17 us.

## Run time

One 300-cycle transient of the whole macro is the unit of cost. With the pump and the bank
extracted it takes 11.9 s of CPU time, models included (the main deck at tt, one ngspice
thread, run directly with ngspice while other runs shared the machine), against 7.6 s on the
schematic. In the run above the trim bench took 25, 36 and 28 units at tt, ss and ff, and the
model bench 28, 35 and 10 units. One reading at ss needed three extensions, the cap
(trim.extensions_max), so a reading's worst case is a 2,400-cycle run. `.ci/run` in a clean
clone with an empty HOME took 2,004 s of wall time on 8 cores, while `make crossings` and the
schematic runs of `make compare` shared the machine. Of that, the macro's spec check took
1,157 s and its fault check, which reruns the model bench at tt on the patched Cout, 808 s.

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
Longer runs are make targets whose results are recorded in `doc/`:

| Target | What it runs | Recorded in |
|---|---|---|
| `make layout` | the Magic scripts in `layout/`, into `build/layout/` | |
| `make sizing` | the diode fits and the pump sizing | doc/sizing.rst |
| `make rise` | held runs from 0.3 to 0.9 V at code 15, at tt, ss and ff | doc/sizing.rst |
| `make budget` | where the power goes at ff 70 C (`BUDGET_CODE`, `BUDGET_VOUT`) | doc/sizing.rst |
| `make crossings` | each block's shortest bench at the crossings of the ranges | doc/crossings.rst |
| `make compare` | the locked rows on the schematics beside the last sign-off run | doc/extracted.rst |
| `make trimcurve` | all 16 codes at VOUT 1.0 V and -14 dBm, held and settled, at tt, ss and ff | doc/records/trimcurve.txt |
| `make sweep` | delivered current and efficiency from -20 to -4 dBm at each corner's trim code | doc/records/sweep.txt |
| `make clamp` | settled VOUT with the load off from -10 to +2 dBm at each corner's trim code | doc/records/clamp.txt |
| `make startup` | one transient from an empty macro to VOUT 0.9 V at tt, -14 dBm, load off | doc/records/startup.txt |
| `make modelcurves` | the model's trim curve and start-up at each corner, from its block runs | doc/records/model_trimcurve.txt, model_startup.txt |
| `make pgcurve` | PG, the comparator's output and VLOAD on a slow ramp through both trips | doc/records/pgcurve.txt |
| `make connectcurve` | the load connection against time at each corner, both loads | doc/records/connectcurve.txt |
| `make datasheet` | the datasheet's characteristics from the last sign-off run and make crossings | doc/datasheet.rst |

`make trimcurve`, `sweep`, `clamp` and `startup` run one `signoff sim` a corner
(`build/long/BENCH-CORNER.log`), so `make -j3` runs the corners side by side and one corner
can be run first on its own.

`$PYTHON_EXE doc/layout_png.py CELL` draws `doc/CELL.png` from the built layout, and
`python3 doc/plots.py` draws the datasheet's curves from the records.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the six leaf cells |
| layout/ | Magic Tcl scripts of the drawn pump and bank |
| spice/ | the macro |
| benches/ | ngspice decks and the command benches (trim, model, rise, budget) |
| crossings/ | the configuration and runner of the crossing runs |
| model/ | trim procedure, waveform measurements, diode fit, sizing and the analytical model of pump and match |
| signoff/ | the macro's and the two drawn cells' configurations, the locked limits and the open list |
| tests/ | pytest for the model and bench code, with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet and its curves, design review, sizing record, trim, model, design failure notes, records of the long runs |
