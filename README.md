# lentune

lentune is a hard macro on SKY130 that powers a battery-free RFID sensor tag. A 900 MHz field
at a 50 ohm antenna port passes an external inductor (Q 8) and drives a 16-stage Dickson pump
of native NMOS diodes (nfet_03v3_nvt, L 0.5 um). The pump charges a 100 pF MIM capacitor on
VOUT and must deliver 1 uA at 1.0 V from -14 dBm. A 4-bit MIM bank at the RF node completes
the match and is trimmed in production, a limiter holds VOUT below 2.0 V, and a nanowatt
power-good comparator connects the tag's load to VLOAD once VOUT has passed 0.95 V.

```
 antenna 50R     external 50 nH, Q 8           lentune
 ---o-----------[ L ]-----+-- RF ---------------------------------------------+
                          |                                                  |
               +----------+---------+     +----------------------+           |
               | lentune_bank       |     | lentune_rect         |   VOUT    |
               | fixed MIM + 4 bits |     | 16 stages, native    |---+-------+-----+-----------> VOUT
               | of unit cells,     |     | diodes, 0.5 pF MIM   |   |       |     |
               | nfet_01v8 switches |     +----------+-----------+   |       |     |
               +--+--------------+--+                | VMID (VOUT/2) |       |     |
                  |  TRIM3..0    +-------------------+         lentune_cout  |  lentune_pgood --> PG
                                  off plates held at VMID          100 pF    |   VREF -+  +----> VLOAD
                                                                       lentune_limiter
```

The macro `lentune` (`spice/lentune.spice`) has these ports:

| Port | Direction | Level | Function |
|---|---|---|---|
| RF | inout | 0 V DC, up to about 1 V peak | RF node at the far end of the external inductor |
| VOUT | output | 0.9 to 2.0 V | rectified rail with Cout, limiter and comparator |
| VLOAD | output | VOUT when PG | switched supply for the tag's load |
| PG | output | VOUT or VSS | power good |
| VREF | input | 0.475 V | reference for the power-good trip (2 x VREF rising) |
| TRIM3..TRIM0 | input | VOUT or VSS | static trim code |
| VSS | ground | 0 V | substrate and return |

## Results

<!-- results: written by doc/results.py, do not edit by hand -->
<!-- end of results -->

## Run time

One 300-cycle transient of the whole macro is the unit of cost. On the schematic it takes 6.1 s of
analysis and 7.6 s with loading the models (the main deck at tt, one ngspice thread). The trim
bench needs 7 or 8 such units for each corner and runs in about 85 s. CI_WALL_TIME

## Running it

Everything runs on a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem and the
`signoff` command. `signoff` is the project's sign-off tool and is needed to run the benches.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the open list in `signoff/pending`.

Run the main bench at typical and print its figures:

    make main

Pass the tests, as CI does (pytest, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs the Python packages (numpy, scipy, scikit-rf, pytest), checks
that the tools are present, prints the open list and calls `make test`. `make sizing` repeats the
diode fits and the pump sizing.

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
