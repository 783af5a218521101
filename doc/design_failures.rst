Design failure notes
====================

Each entry is a failure met while building the first transistor-level macro, with its cause and
the fix. Figures come from raw ngspice runs at tt 27 C unless a run is named.

Pump delivered negative current
-------------------------------

The first pump experiment (16 stages, W 0.42 um, ideal sine at the RF node, VOUT held at 1.0 V)
delivered -0.84 uA at 0.3 V peak and the input looked like 140 kohm. The diodes had been
instantiated with the drain on the higher ladder node, so each device conducted backwards.
Every diode now has drain and gate on the lower node (the anode) and its source on the higher
one, and the same pump delivers 1.7 uA at 0.3 V peak.

Best inductor for the pump misses the reflection row
----------------------------------------------------

The method's ideal-diode inductor (about 104 nH, X = 588 ohm) and a first pick of 82 nH gave
the pump the most power, but the reflection at 82 nH was -6.1 dB at the centre code. With a
Q of 8 the inductor's series loss is X/8, and the port sees that loss plus the transformed pump
resistance, G X^2 for a small G. At 82 nH that sum is about 134 ohm, far from 50 ohm. The match
now uses 50 nH, where the port sits between 59 and 98 ohm over the corners, and the bank was
rescaled for the larger capacitance (about 620 fF at resonance).

Bank switch too lossy
---------------------

With a 1 um switch each on unit added 7.3 uS at 900 MHz (about 3.6 kohm on-resistance at a
1.0 V gate), so the bank at code 15 loaded the RF node with 9 kohm, well under ten times the
pump's 2.8 kohm. The switch slice is now 8 um in two fingers, with the drain on the shared
inner strip to keep the off capacitance small.

Trim window short of the last cycle
-----------------------------------

The trim bench wrote the transient stop time with six significant digits, so the record ended a
fraction of a cycle before cycle 300 and the drift window was refused. Times in the generated
decks are now written with ten digits.

``pi`` in a parameter expression
--------------------------------

``.param`` expressions in this ngspice do not know ``pi``, and the inductor's series loss
failed with "Cannot compute substitute". The constant is written out.

Ideal ladder start misreads at ss and ff
----------------------------------------

The main bench starts the ladder at its ideal voltages and averages cycles 200 to 300, as the
specification asks. At tt that reading is within 1.5 % of a settled one, but at ss it is 11 %
low and at ff 31 % high (``trim`` bench, centre code, raw corner headers, before the limiter
and comparator were in the macro). The finding R3 of the review predicted this. The corner
rows therefore take the trim bench's settled readings, and main is only judged at tt.

Delivered current short at ff 70 C
----------------------------------

At ff 70 C the macro delivers 0.41 uA at -14 dBm after trim, against the specification's
1.0 uA (row vout_14dbm, ``signoff sim signoff/lentune.toml trim --corner ff``). The
limiter and comparator take 181 nA of that at ff. The native diode's reverse leak at V_GS = 0 is 8.2 uA at -0.2 V for
the narrowest device at ff, twice the tt figure, and the sizing method predicts that the
best pump the kit allows needs -12.1 dBm there before switch loss and detuning. Three attempts
are recorded:

1. Width and stage count by the method (``make sizing``). The narrowest device (0.42 um) is
   best at ff by 1 dB over 0.84 um, and the needed power falls with N up to 16, so N = 16 and
   W = 0.42 um were built. First result (82 nH, centre code, ideal ladder start, raw run):
   0.47 uA.
2. Inductor moved from 82 to 56 and then 50 nH, with the bank rescaled, so that the port's
   reflection improves at ff and the trim can reach the power peak there. Trimmed and settled
   at 50 nH (``trim`` bench with raw corner files and a stand-in comparator, code 9): 0.58 uA,
   and 0.41 uA once the comparator's own draw was in the macro.
3. Fewer stages at ff, from an ideal sine at the RF node with VOUT held at 1.0 V (raw runs,
   0.35 V peak, 0.5 pF coupling): N = 16 gave 2.19 uA for 37 uW in, N = 12 gave 1.32 uA for
   26 uW and N = 8 gave -0.27 uA, so no smaller N helps.

The row stays unmet at ff and is listed in ``signoff/pending`` with its figure.

Off bank plates overstressed at 0 dBm
-------------------------------------

The first bank held each off plate at VOUT/2 (ladder node 8) through a weak pfet, as the
review's fix R5 asked. At 0 dBm the off plates of bit 3 swung 2.19 V peak to peak at tt
(-0.54 to 1.65 V), because the plate followed the RF node almost fully through its unit MIM.
The negative peaks forward-biased the off switch's drain junction, which pulled the plate's
mean down to 0.54 V, and the pfet's drain reached 2.17 V against its VOUT well (``stress.py``
on a raw limit run with a stand-in comparator; 2.18 V at ss, 1.99 V at ff). No bias level fits a
swing that is larger than the 1.95 V window. Two changes fixed it:

1. Each unit now has a second MIM from its plate to VSS, so the off plate sees about 55 % of
   the RF swing. The unit MIM and the switch were enlarged to keep the step near 2.2 % and the
   bank's loss resistance above ten times the pump's (3.53 um unit, 2.87 um divider, 12 um
   switch).
2. The plates are biased from ladder node 10 (0.625 VOUT) rather than node 8, which centres
   them in the window between VSS and 1.95 V at the clamp voltage.

Raw limit runs with the same stand-in then gave a largest device voltage of 1.73, 1.86 and
1.55 V and a lowest off-plate voltage of 0.14, 0.35 and 0.01 V at tt, ss and ff. The trim
straps in the benches were also lowered from 100 kohm to 1 kohm, because the off gates'
coupling pulled a 100 kohm strap below VSS.

Limiter mirror drawn as one multi-finger device
-----------------------------------------------

A single W = 8 um, nf = 8 device in place of eight unit mirrors carried 3.5 times the unit's
current rather than 8 (V_SG 1.0 V, tt), because the model takes its parameters from the total
width and the narrow unit is stronger per micrometre. The mirror is now eight repeated W = 1 um
instances.

Limiter shunt ringing on 100 pF
-------------------------------

A 100 um shunt with a 600 kohm gate pull-down made the loop ring on the output capacitor, with an
impedance peak 3.4 to 4.6 times the capacitor's own at 150 to 300 uA. A 10 um shunt with a
300 kohm pull-down peaks at 1.38 at most.

Time step of the 0 dBm bench
----------------------------

At 25 points per RF cycle the clamp voltage read about 7 mV low at tt (1.611 V against 1.618 V
at 50 and 100 points). The limit bench uses 50 points per cycle.

Power-good divider led the ramp
-------------------------------

A MIM that balanced the comparator's input gate on the divider tap matched at one bias only, and
at ss the tap led VOUT/2 so that PG tripped at 0.80 V. A replica of the input gate (MRP) now
tracks the MOS capacitance.

Power-good comparator too slow at nanoamps
------------------------------------------

The first comparators lagged 15 to 50 mV at 30 mV/us. The tail now runs at about 160 nA while
PG is low and 8 nA once it is high, and a small ramp term on the reference input offsets the
remaining delay. Switching the tail at once left the mirror on its old current and PG chattered
at ss and ff, so the enable now changes over microseconds.

Power-good hysteresis switch and floor
--------------------------------------

Driving the hysteresis switch from PG let the inverters' crossbar current hold VOUT at the trip
through the 50 kohm source, so it is driven from pg_n, one stage earlier. pg_n discharging into
the output stages' floor rail lifted the floor by 0.2 to 0.6 V and kept an lvt switch on, so the
switch is a standard-threshold device. Hysteresis by a parallel top device raised the divider
current 2.4 times with PG high, so bottom units are cut off instead.

Power-good leakage at ff 70 C
-----------------------------

Short lvt PMOS devices leaked tens of nA at ff, and in some mismatch samples the lvt PG pull-up
held PG above VOUT/2 below 0.2 V. Lengths are now at least 1 um, the switch is standard
threshold, the pull-up is longer and the pull-down wider.

Floating nodes in the comparator
--------------------------------

Nodes between two off devices drifted to 2.5 to 3.9 V in ngspice with VOUT under 1 V. Every
node now has a DC path, series composites were removed, and ``tap_extra`` carries a wire load.

Thick-oxide logic at low VOUT
-----------------------------

5 V devices could not hold PG low or pg_n high below about 0.6 V. The output logic is 1.8 V
devices on a floor rail that a two-PMOS clamp lifts above about 1.6 V, so no 1.8 V device sees
more than 1.95 V with VOUT at 2.0 V.

Measure lines read as figures
-----------------------------

ngspice prints every ``meas`` result as ``name = value``, and the sign-off command reads such
lines as figures. The diode deck reads its sweep by index, checking the sweep voltage there,
instead of using ``meas``.

MIM plates too close in the first bank layout
---------------------------------------------

The first drawn bank had each unit and divider MIM on its own bottom plate, 0.61 um apart along
the row and 0.8 um between the rows. KLayout refused the spacing between bottom plates and
between a bottom plate and other metal3 (capm.2b and capm.2b_a, 1.2 um), and Magic's full rules
refused capm within 1.34 um of unrelated metal3 (capm.11), 884 times in all. The unit row's bottom
plates, which are all RF, are now one merged plate, and the dividers' bottom plates, all VSS,
another. Each dummy MIM is shorted to the merged plate under it, the rows are 1.25 um apart, and
the metal3 of each plate's via stack keeps 1.25 um from the divider plate.

Wire loads refused by LVS
-------------------------

LVS refused the bank's schematic because it still held the estimated wire loads (CwRF and the
others), which are ideal capacitors. The drawn bank is simulated extracted, so they were removed.

Drawn bank heavier than its schematic
-------------------------------------

With the fixed MIM at the schematic's 10.12 um the extracted bank was 60 fF heavier than its
schematic at every code (``bank_steps`` at tt), 17 to 29 fF of it from the double-counted MIM
plates and the rest from the RF plate and strap. In the macro (``trim`` bench with the bank's
layout key) the search picked code 0 at tt and the low end covered the resonance by only 0.6% at
ss, against the 2% that the trim budget asks. The fixed MIM is now 9.32 um, 34 fF less at tt,
which leaves 6.6% at the low end at ss and 7.5% at the high end at ff.

Bank plates missing from the extracted netlist
----------------------------------------------

With the drawn bank in the macro the 0 dBm bench stopped with "no writable vector found",
because it saves the off plates by their schematic names (``xdut.xbank.p3_0`` and so on) and the
extraction had named all but one of them after their position. Each plate now carries a metal2
label with its schematic name in the top cell.
