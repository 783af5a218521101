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

Input gate loads VREF
---------------------

With VREF fed through 1 Mohm and the ramp term removed, the comparator still took up to 9.2 nA
from VREF at tt (pgood bench). The input device (W 12 um, L 3 um) was in triode at low VOUT and
its gate coupled the rising mirror node into VREF, and the tail node's step at each PG edge
kicked a few femtocoulombs into it. The pair is now W 4 um, L 2 um and a 3 pF MIM sits on VREF,
which gives 1.14 nA at tt, 0.73 nA at ss and 1.56 nA at ff. That still misses 1 nA at tt and ff.
A W 2 um, L 2 um pair gave 0.7 to 1.5 nA but made the ss cliff below worse.

Capacitive tap at ss
--------------------

At ss 0 C the divider carries a few nanoamps, so during a 30 mV/us ramp the tap follows the
capacitive ratio of its two sides. With a replica gate MRP larger than W 7 um (L 3 um) the tap
led VOUT / 2 by enough that the first stage tripped at 0.73 V and PG then fell again, a trip
error near -210 mV. A smaller MRP leaves the comparator's delay uncompensated, and the ramp lag
is 12.5 mV at tt and 14.9 mV at ss against 10 mV. The old compensation on the reference input
gave 1.9 and -1.5 mV, so this is open.

Falling trip too slow for the pgood bench at ss
-----------------------------------------------

With the slower tail, PG at ss had not fallen by the end of the 10 us hold at 0.7 V, and the
bench refused the run. The hold is now 20 us.

Comparator resting between states
---------------------------------

With the tail made of two L 20 um halves (about 4 nA at tt), the draw bench's copy that rises
straight to 1.0 V settled with stage2 half way, the first inverter conducting 112 nA and the
floor rail lifted, so that the fast tail stayed partly on (124 nA against 28 nA from above).
A single tail device (about 8 nA) gives the same draw from both sides.

Kit bins
--------

nfet_01v8 at W 0.42 um and L 20 um stops ngspice at ss with a negative Pclm, and
nfet_01v8_lvt has no bin at L 40 um. Longer devices are made of L 20 um halves in series or
kept at L 8 um.

Draw at ff 70 C over 100 nA
---------------------------

The draw of the limiter and comparator at 1.0 V with PG high was 181 nA at ff 70 C (limiter
50 nA, comparator 132 nA of which the divider took 91 nA, the tail 22 nA and the second stage
16 nA). Three attempts were recorded with ``signoff sim signoff/lentune.toml draw --corner ff``:

1. Limiter mirror gain 8 to 2 with the gate pull-down raised to 1.2 Mohm, divider units,
   tail and falling-trip sink each made of two L 20 um (L 8 um for the sink) halves in series,
   two top units against one bottom unit, and a fast tail of W 1 um, L 8 um: 87 nA. The copy
   that rises from below rested between states (previous note), and the ramp lag grew to 22 mV
   at tt.
2. The same with the falling-trip sink back to one device: 92 nA, with the same resting state.
3. The same with the tail back to one device and the fast tail back to W 2 um, L 6 um:
   103 nA, limiter 16 nA and comparator 87 nA, with both approaches agreeing.

The row draw_ff therefore stays at 200 nA, and 103 nA is the best figure of a working
comparator.

Planted plate swap cut RF off six capacitors
--------------------------------------------

The first version of the planted layout fault took C5 off the RF sheet by erasing the met3 on
both sides of it. The sheet was the only RF connection along the top row, so C7 to C15 lost RF
too, and LVS reported six bottom plates off RF rather than one capacitor turned over. The patch
now carries RF round C5 on a met3 strip above the row, 1.34 um clear of the MIM as capm spacing
asks, and LVS reports exactly one bottom plate missing from RF and one top plate on it.

Nested variables in the divider deck
------------------------------------

The first divider deck stored each node's alpha in ``alpha_$k`` and read it back as
``$alpha_$k``. ngspice does not nest variable substitution and stopped with "alpha_: no such
variable". Each node now gets its two AC runs, without and with the test capacitor, in one pass
of the loop, and the deck prints the worst alpha only when all eight nodes were measured.

Extraction counts the MIM plates twice
--------------------------------------

The extracted pump couples each ladder node to the other plate's net with 23 to 24 fF more than
the schematic (532.7 against 508.8 fF of coupling at tt, from the divider bench). Magic adds its
met4-over-met3 overlap capacitance under the MIM, where the top plate itself lies between the
two metals and the kit's model already holds the capacitance. No layout change removes it. The
pump's own row has ample margin (worst alpha 99.03 % at ff), and the figure is recorded in Pump
and match sizing, section Drawn pump, so that the extracted coupling is read as about 4.7% high.

Held readings replayed their own start
--------------------------------------

The trim bench first restarted each reading from the ladder's averaged node voltages and
extended a reading by starting it again from its own end. At ff 70 C every extension of code 10
repeated the same decay, 428 nA falling to 407 nA over 300 cycles, while an unbroken run of
1,200 cycles from the same start settled at 390 nA (raw ngspice run of the trim bench's deck).
Restoring every inner node of the macro, bank plates and comparator included, changed nothing.
The restart loses the match network's stored energy, and the pump's ladder then recovers from
the RF ring-up with its own slow mode, so every restart adds the same error. The old drift rule
passed those readings, and the ff figure read 0.414 uA where the settled part gives 0.391 uA.
A reading that has not settled is now run again from its last end state, twice as long and
unbroken, and accepted only when the remaining error estimated from its decay is small
(Trim, held readings).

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

Lock-out from a native against a thick-oxide diode
--------------------------------------------------

A native nfet_03v3_nvt with its gate on VSS above a diode-connected nfet_g5v0d10v5 settles
where the two gate-source voltages cancel, and that node (0.28 to 0.34 V) was meant as the
reference of a small comparator against the divider tap. The current there is a few picoamperes
to a few nanoamperes, the node moved 60 mV over the corners and the comparator did not switch at
ss. The reference now sets a current only, and the release comes from a PMOS diode against the
native in one chain.

Lock-out compared the chain with itself
---------------------------------------

The first chain mirrored its own diode MLE1 into the comparison, so both sides carried the same
current and the output never changed state. A separate reference branch (MLN2, MLE2) now sets
the current that the chain is compared with.

Lock-out outputs floated at low VOUT
------------------------------------

With thick-oxide devices on lk_det nothing conducted below about 0.5 V, the drain junction of
MLP2 coupled lk_det up with VOUT, and lock stayed near half of VOUT. The comparison devices are
now nfet_01v8, and the first inverter's PMOS is lvt, so lock is high from about 0.3 V.

Release upset the comparator
----------------------------

Holding both tails off and letting them go at the release stepped the tail current from 0 to
over 100 nA. The mirror node, with about 0.9 pF of gate, could not follow, stage1 fell, PG rose
for a few hundred nanoseconds and the hysteresis held it high (draw bench, copy c, ff). The main
tail is no longer held, ready opens the fast tail, and stage2 is held a microsecond longer
through a 1 pF delay (hold). A lock that only pulled stage2 low fought M5 while the comparator
was live, with PG at 0.6 V and 50 nA drawn at 0.6 V with VREF lagging (lockout bench, tt), so
stage1 is held high and pg_n high as well.

Lock-out too slow at ss
-----------------------

The chain's reference is a few picoamperes at ss 0 C. On the lockout bench's 10 mV/us rise the
gate node lk_p stays behind VOUT, MLP2 sees too much source-gate voltage, and the lock-out
releases near 0.60 V, so PG follows VOUT with VREF lagging. A 50 fF MIM from lk_p to VOUT made
the release late at tt instead (0.97 V), and 18 fF on lk_det stopped it releasing at ss by
1.0 V. Three times the currents moved the tt release to 0.95 V with the same first inverter.
This is open: the release needs more current at ss without the ff draw growing, for example a
reference whose current moves less with the corner.

Lock-out hold devices leak at ff
--------------------------------

An lvt PMOS of W 4 um, L 0.5 um holding pg_n high leaked with PG high at ff 70 C, and the draw
with PG high rose from 109 to 164 nA. Standard-threshold hold PMOS devices bring it to 133 nA.
It is still over the 103 nA of the cell before the lock-out, so draw_ff stays at 200 nA.

Pre-trip draw at ff 70 C
------------------------

The fast tail's bias from an lvt gate on VREF tripled at ff, and the draw with PG low at 0.98 V
was 562 nA. Three attempts with ``signoff sim signoff/lentune.toml draw --corner ff``:

1. Fast tail W 8 um, L 2 um on 1 Mohm of poly, with the tails held by the lock-out: 257.5 nA,
   but PG rose falsely at the release (previous notes).
2. The same with W 16 um: 265 nA, and the VREF current rose to 4.3 nA at tt.
3. Attempt 1 with the main tail free and the hold devices of the final cell: 281 nA.

The aim of 250 nA is missed, and 257.5 nA is the best figure.

Net current dipped on the way up at ff
--------------------------------------

With each bank switch gate tied to VOUT through its trim pin, the held sweep at ff 70 C, code
15, gave a net current of -0.021 uA at VOUT 0.65 V (``make rise`` before the change). The
switches were half on and the comparator's fast tail drew about 0.3 uA while the pump gave
little more. Holding the gates at 0 (``RISE_CODE=0``) gave 0.54 uA at the same point. The gates
now come from lentune_trimdrv, each the AND of its trim pin and the lock-out's READY, powered
from VOUT, and the lock-out also holds the fast tail off. The sweep's least net current is now
1.17, 0.66 and 0.28 uA at tt, ss and ff, at 0.9 V.

Held readings that never decay
------------------------------

Below the lock-out's release the detector's picoampere nodes drift for far longer than a held
run, so a rise reading at tt showed window steps of 0.07 and 0.53 nA on 2.74 uA, a step ratio
above 1 and so an infinite remaining error, and the bench stopped at its extension cap. The
rise and pre-trip rows ask only for the sign of a current of a microamp or more, so those
readings are taken once the error, or for a record with no decay its last step carried on for
2,000 cycles, is under a quarter of the reading. The trim readings keep the strict rule.

PG latched high in the pre-trip reading
---------------------------------------

With the lock-out in the cell, the pre-trip reading (VOUT held at 0.98 V, VREF 0.495 V,
started from an operating point with PG at 0 V) ends with PG high at tt and ss (0.98 and
0.99 V), while ff holds it low. The comparator before the lock-out held PG low at all three
corners in the same run.

The cause was the run, not the comparator. At VOUT 0.98 V with VREF 0.495 V the comparator
lies between its falling trip (about 0.94 V) and its rising trip (0.99 V), where both PG states
are stable, and the operating point chose PG high once the lock-out's nodes were in the
circuit. Holding the PG node at 0 V for the operating point did not set the comparator's inner
nodes. A PG-low held run now starts with VREF 0.1 V higher, where PG low is the only state,
and brings it to its level over 30 ns, as VOUT would have come up from below. The pre-trip
reading then ends with PG low at tt and ss (12 and -31 uV) and gives 1.874 and 2.128 uA
(``signoff sim signoff/lentune.toml trim --corner tt``, ``--corner ss``).

Device stress at the slow cold crossing
---------------------------------------

At ss 0 C with res and cap low the largest voltage on a 1.8 V device at 0 dBm was 1.964 V
against 1.95 V (``signoff sim crossings/lentune.toml limit --corner ss_cold_low``). The device
is the bit-3 output pfet of lentune_trimdrv, from VOUT to the off gate G3, which the RF on the
bit-3 plates pulls 0.16 V below VSS. VOUT clamped at 1.80 V there, because the limiter's clamp
spread 0.37 V over the crossings. Its 5 V pfet diode moved 0.26 V, and the knee had to carry 1.8
times the current at the slow cold corner that it carried at the fast hot one (low poly, high
shunt threshold). The attempts below were judged on DC sweeps of the limiter alone at the seven
corners, with the pump taken as the loop bench's Norton line through each corner's clamp, and on
the loop deck with the cell in place of the limiter.

1. A thin-oxide pfet at high current density (W 0.42 um, L 4 um), near its zero-temperature
   point, with an lvt nfet diode: the clamp rose to 1.884 V at the slow cold corner and still
   spread 0.35 V. At that density the pfet is in moderate inversion, and the 1.8 times larger
   knee current moved its source-gate voltage by 0.22 V.
2. A thin-oxide pfet of W 8 um, L 4 um and a 2.4 Mohm pull-down: 1.721 V at the slow cold
   corner and 7.6 nA at 1.0 V, ff 70 C, but a phase margin of 1.5 to 9 degrees. The mirror's
   gate capacitance loaded the knee and the larger pull-down brought the gate pole down to the
   crossover.
3. A shunt of W 2 um, L 2 um and a 4.8 Mohm pull-down: the mirror lifted the gate to within
   30 to 140 mV of VOUT, so the shunt worked as a gated diode in strong inversion, and the
   clamp spread only 0.19 V (1.652 V at the slow cold corner) with at least 51 degrees of
   margin. But VOUT reached 1.79 V at 42 uA and passed 2.0 V at 105 uA, where the first
   limiter held 1.85 V at 300 uA, so the clamp would give way just above 0 dBm.

A degenerated shunt was also tried for margin and dropped, because the loop bench opens the
loop at the transconductance of a grounded-source shunt. The fix is a thin-oxide knee at
moderate density (pfet_01v8 W 1 um, L 2 um, nfet diode W 4 um), a 1.8 Mohm pull-down on an
n-well tied to VOUT and a shunt of W 4 um, L 0.5 um (Pump and match sizing, Power good and
limiter). The same crossing now gives 1.881 V with VOUT at 1.721 V.

Precharge device of standard threshold
--------------------------------------

The first precharge device was a pfet_01v8 of W 4 um, L 0.5 um. With the schematic's device
parameters it has a threshold near 0.98 V at tt, so with its gate at 0.19 V and VOUT at
1.15 V it passed 0.78 uA, VLOAD stalled at 0.78 V on the resistive load and VOUT rose to 1.15 V
(scratch copy of the ``connect`` deck at tt). MPC is now a pfet_01v8_lvt of W 8 um, L 1 um, which
passes 1 uA with about 0.45 V of gate drive at tt and 5 uA with the full drive at ss.

Precharge loop compensated to VOUT
----------------------------------

With the 0.5 pF loop capacitor CPY from the amplifier's output to VOUT, the gate of MPC
followed VOUT, so MPC acted as a current source and the amplifier as an integrator. The loop had
two integrators and no damping. At tt VOUT overshot to 1.36 V before MPC opened, then fell
to 0.89 V, and PG toggled 29 times in the constant-current copy. CPY now goes to VSS, so that
MPC's own transconductance loads VOUT and the loop has one dominant pole at the amplifier's
output.

Loop capacitor size
-------------------

CPY sets the loop's bandwidth against Cout and also how fast MPC opens after the trip. At
7 um square (about 0.1 pF) the loop rang and PG toggled 171 times at tt and 53 times at ss
in the constant-current copy (``signoff sim signoff/lentune.toml connect``). At 16 um square it
was stable, but MPC took about 150 us to open at tt, and on the pgood bench's ramp VLOAD had
not caught up by the time the switch drop is taken (331 mV at tt). CPY is 11 um square
(about 0.24 pF), and the pgood bench now holds 1.2 V for 315 us before its falling ramp,
because at ss the precharge of VLOAD with 1 uA of load takes up to 250 us.

Pull-ups that leak at ff
------------------------

An lvt pull-up on the amplifier's output (W 2 um, L 0.5 um) leaked 7 nA at ff 70 C with its
gate at VOUT, which balanced the amplifier's 11 nA tail. MPC's gate sat at 0.6 V, VLOAD stayed
19 mV below VOUT, right on the detector's threshold, and the latch input sat at 0.55 V with
190 nA flowing through the latch (scratch copy of the pgood deck at ff). The pull-ups on the
amplifier's output and in the latch are now standard-threshold devices.

Precharge before the trip
-------------------------

With standard-threshold pull-ups the amplifier's output lagged VOUT on the 30 mV/us ramp at
low VOUT, MPC conducted and VLOAD reached 0.59 V before VOUT passed 0.9 V at ff (pgood bench).
MPS, a switch of the same kind as MSW driven from pg_n, now sits between MPC and VLOAD, so
that the lock-out and the comparator hold the precharge path open below the trip as they hold
MSW.

PG fell again just after the trip
---------------------------------

When PG rises, fast falls within about 1.5 us and the fast tail of about 100 nA stops, while
the first stage's mirror, with about 1.7 pF of gate, still carries its old current. stage1
swung back high although the tap was 20 mV above VREF, and PG fell for about 1 us about 2 us
after the trip. This was seen at ff and, with the regulation point at 0.94 V, at tt (two edges
in each copy of the connect bench). A diode-connected lvt device (MI3S, W 0.42 um, L 20 um)
in series with MI3N now slows the fall of fast. The same device with its gate on VREF worked as
well but raised the VREF current on the pgood bench from 2.45 to 4.41 nA at tt, so it is a
diode.

Constant-current connection at ff 70 C
--------------------------------------

At ff 70 C the limiter and the power-good block draw 134 nA at 1.0 V with PG high (draw bench),
of which 16 nA is the limiter, about 45 nA the divider, 22 nA the main tail, 16 nA the second
stage's sinks and 25 nA the lock-out's hold inverter, whose lvt PMOS leaks with its gate at
VOUT. The connect bench's source gives 1/V microamperes, so with the constant-current load of
1 uA the supply has 1/V - 1 uA to spare: 75 nA at 0.93 V and 99 nA at 0.91 V. That is less than
the draw, so the precharge device never has current left for VLOAD, and even with the switch
closed VOUT would settle where 1/V = 1 uA + draw, below the 0.90 V falling trip. The resistive
copy meets the same limit, because with VOUT held above the falling trip the load resistor
takes the whole surplus with VLOAD near 0.83 V. The connect rows at ff therefore need the ff
draw well under 75 nA, and they stay open.

Tighter VLOAD detector
----------------------

With MNK4 and MNK5 sinking two thirds of the detector's reference, instead of half, the
threshold fell to about 0.4 nVt. At tt the constant-current copy then held VLOAD 13.8 mV below
VOUT with the amplifier still regulating, near never rose and MSW stayed open (copy of the
connect deck run in ngspice). The sink is back at half, and MSW closes 11 to 22 mV below VOUT.

Smaller fast-tail device against the VREF current
-------------------------------------------------

The largest VREF current on the pgood bench at tt comes at the lock-out's release, where the
fast tail starts and the source of MTF moves by about 0.14 V under its gate. With MTF at
W 4 um instead of 8 um (nominal runs of the pgood and draw decks), the VREF current fell from
2.53 to 1.80 nA at tt and from 4.03 to 2.49 nA at ff, still above 1 nA, and the draw with PG
low at ff fell from 282.8 to 270.7 nA, still above 250 nA. The trip error at 30 mV/us rose from
15.2 to 17.2 mV at tt, which would leave the tt mismatch run (27.2 mV at worst against 30 mV)
with under 1 mV of margin. MTF stays at W 8 um.

Lock-out released by its own node lag
-------------------------------------

The lockout bench is refused at ss 0 C because the cell releases during the 10 mV/us rise to
0.6 V, although a DC sweep of the same cell releases at 0.722 V there. The chain carries 18 pA at ss 0 C. While locked lk_p sits on lk_s, and the gates of MLP1,
MLP2 and the wide diode MLE1 hold both at 0.089 V after the 40 us hold at 0.6 V (0.139 V at
DC), so MLP2 sees 0.51 V of source-gate voltage and the hysteresis latches the
false release. At tt the same currents leave lk_det slow, and of 20 mismatch samples six gave
no release on the rising ramp and two no relock by 0.3 V. The cause is the current, not the
threshold. Three attempts to raise it follow. The first was kept for a time, with the hold
inverter mended as below, and the cell that replaced it is in the next note. Each was run as the lockout bench in plain ngspice with the kit's corner
files, or with ``signoff sim`` where named.

1. MLE1 to MLE4 as nfet_01v8_lvt, five times the current. ``signoff sim signoff/lentune.toml
   lockout --corner tt``: release 0.840 V, relock 0.653 V, 1.18 nA at 0.6 V, and 18 of 20
   samples released inside the window (one at 0.952 V, and one copy gave no release on the
   rising ramp).
   At ff 0.868 V with 18.7 nA at 0.6 V, ff 0 C 0.908 V and ss 70 C 0.778 V (crossings), but ss
   0 C and ss 0 C with res and cap low were still refused, and the draw bench at ff rose from
   132.6 to 148.3 nA, 1.7 nA under the draw_corners limit. Most of the draw at ff turned out to
   be the hold inverter's lvt PMOS (W 1 um, L 0.5 um), which leaked 25 nA with HOLD low. A
   standard-threshold PMOS there stopped the leak but held HOLD too weakly during the rise, and
   the power-good cell then drew 26.5 nA at 0.6 V at ff. An lvt PMOS of L 2 um does both, and
   the draw bench at ff gives 124.7 nA. A 100 fF MIM on lk_det to hold it
   low during the rise did not save ss and lost the relock at tt.
2. A second chain as the reference (PMOS diode 16 times stronger than MLP1), with both chain
   currents compared at their nfet_01v8_lvt diodes so that the gate charge of lk_p stays out
   of the comparison. At ff it released at 0.890 V with 10.2 nA at 0.6 V, but at tt and ss the
   relock was lost, most likely because on a falling VOUT both diodes carry the discharge
   current of their PMOS gates and the ratio stays near 1. Smaller devices to cut that charge
   released the cell near 0.5 V at tt, where the mirror node of the first chain appears to lag
   the rise.
3. The same two chains with the comparison turned round (the reference's PMOS copy pulls the
   decision node up), so that slewing errs towards lock. The cell never released on the ramp at
   tt, ss or ff, although a DC sweep of the two chains alone gave a ratio of 0.87 to 0.95 at
   1.0 V against the 0.6 needed. The copies of the reference's PMOS were narrower devices
   (W 0.52 and 0.74 um against 2.1 um), and an operating point at tt showed them carrying 1.2
   times the diode's current in place of 0.6. The kit's pfet_01v8 bins differ that much with
   width (at L 0.5 um and 0.5 V of gate drive, W 0.84 um carried 69 pA and W 8.4 um 54 pA), so
   every mirror must be built from repeated identical devices. The same sweep showed that
   below 0.45 V at ss junction leakage takes the chain ratio back towards 1, which would
   release the cell at low VOUT.

A wider MLP1 and MLP2 (W 0.84 um) with the lvt diodes of attempt 1 raised the release at tt to
0.865 V, probably because lk_p then carries more gate charge. Every subthreshold bias tried
(the native on an nfet_01v8, lvt or PMOS diode, at several sizes) spread by 100 to 1000 between
ss 0 C and ff 70 C, except the native on a PMOS diode, which spread by 10 at 2 to 17 pA. The cell in the next note closes the lock-out rows.

Lock-out mirrors and ramp balance
---------------------------------

The present cell came from three more findings, each run as the lockout bench in plain ngspice
with the kit's corner files and then with ``signoff sim``. First, every mirror is now made of
repeated devices of one size: eight PMOS copies of MLP1 against two copies of MLE2, where the
first cell had one copy against fractional widths of a wide diode. That put 19 of 20 mismatch
samples at tt inside 0.749 to 0.843 V with a release ratio of five to two, and all 20 with eight
to two. Second, with eleven PMOS gates on lk_p the cell released late on a fast rise (1.06 V at
30 mV/us at tt, none by 1.2 V at ss), because the gates drag lk_p up with VOUT and MLP1 then
carries less than the chain. A MIM from lk_s to VSS balances them: 98 fF made the 1 mV/us release early at ss (0.679 V), 50 fF
left 0.933 V at 30 mV/us at ss 0 C with res and cap low, and 55 fF kept both inside the window.
With nine gates once a sink and three copies are switched out on release, 45 fF does the same. Third, with a standard MLI2N, READY stayed high at ss to the end of
the falling ramp although LOCK had risen near 0.5 V, so the bench found no relock. MLI2N is now
lvt. The pgood bench at ff gives a trip error of 8.0 mV against 1.9 mV with the first cell, and the
ramp lag at ff (11.2 mV) now misses its limit as it already did at tt and ss.

Longer divider units against the ramp lead
------------------------------------------

To cut the draw at ff 70 C, every divider unit was first made of three L 20 um segments in
series, the main tail and the falling-trip sink of two, with the ramp lead MRP unchanged
(W 7 um). The draw with PG high at ff fell from 134 to 81 nA, but the extra gate area moved the
tap ahead of VOUT / 2 on the 30 mV/us ramp, the trip error went to -14.5 mV at tt and the
pre-trip copy of the draw bench (VOUT held 20 mV under the trip) latched PG high at tt and ss,
because at ss the divider does not bring the tap back to VOUT / 2 before the rising trip.
``signoff sim signoff/lentune.toml draw --corner ss`` and a scratch ramp deck were used:

1. Three segments, MRP W 5.5 um: trip error 1.1, 7.1 and 10.9 mV at tt, ss and ff, but PG
   still latched high in the pre-trip copy at ss (tap 5 mV above VREF at the end of the ramp).
2. Two segments, MRP W 7 um: -15.4 mV at ss and the same latch at ss.
3. MRP W 3.5 um with three segments: no latch, but the trip error at ss rose to 30.5 mV.

The divider is therefore switched: each unit has two segments, and while PG is low a switch
shorts one of them, so that the rising trip sees the divider of one segment as before.

Switched divider variants that toggled PG at ff
-----------------------------------------------

Two further steps cut the draw at ff while precharging, but the ``connect`` bench at ff then
counted two PG edges in both copies (``signoff sim signoff/lentune.toml connect --corner ff``):

1. Three segments a unit, three for the main tail, the falling-trip sinks replaced by a 5 V
   device gated by stage1, and the precharge amplifier at half its tail with CPY 7.8 um square:
   73.5 nA with PG high at ff. The stronger falling-trip sink let PG fall while VOUT sat at
   0.907 V, 5 mV above the falling trip, after the trip.
2. The switched divider with the bottom switch placed between the tap and the second segment
   and the same half-current amplifier: two edges at ff as well.

With the same three segments but the original VREF-biased sinks the pgood bench at ss failed
instead, because PG had not fallen 20 us after VOUT dropped to 0.7 V. The cell keeps two
segments, the original sinks at half their current and the amplifier as it was.

Bias gates behind a filter
--------------------------

The VREF current on the pgood bench was 2.57, 1.82 and 3.86 nA at tt, ss and ff against 1 nA.
The bias gates were moved to vref_b, a copy of VREF behind 10 Mohm of poly and 3 pF, in three
steps (``signoff sim signoff/lentune.toml pgood --corner C --samples 0``):

1. Every gate on vref_b, the input pairs M1 and MPB included: 0.44 nA at tt and 0.74 nA at ff,
   but the trip error at 30 mV/us rose from 13 to 20.4 mV at tt and the ramp lag to 21.2 mV,
   because the mirror's swing during the ramp lifts M1's gate, which now recovers over 30 us.
   That leaves too little margin for the mismatch run.
2. The bias gates alone on vref_b and M1 on VREF with CVR at 3 pF: 0.85 nA at tt but 1.11 nA
   at ff. The ff peak comes 0.5 us after PG falls on the 30 mV/us ramp down, when the fast tail
   starts and the tail node drops by 70 mV under M1's gate.
3. The same with the fast tail started more slowly (MI3P at L 8 um and CEN 10 um square):
   1.12 nA at ff, no better, because the charge is the same and still reaches VREF within
   CVR's 3 us.

CVR is now 6 pF on top of step 2 and MRP W 10 um, which gives 0.62, 0.33 and 0.84 nA at tt, ss
and ff.

Precharge at ff with the lock-out's leak removed
------------------------------------------------

To see what the connect rows at ff need, the lock-out's hold inverter PMOS MLI3P was made a
standard-threshold device in a scratch copy of the netlists (not in the cell), and the
precharge amplifier's tail was halved with two more L 20 um segments and CPY cut to 7.8 um
square. The block then drew about 56 nA while precharging at 0.94 V at ff, and the ``connect``
bench at ff ended with VLOAD at 0.88 V (resistive) and 0.38 V (constant current), with one PG
edge in each copy. The constant-current copy charges 50 pF with only the supply's spare current
less the draw (about 20 nA here), so it needs the draw near 30 nA to reach 0.9 V within the
3 ms run. The halved amplifier also let VOUT dip to 0.910 V at tt, 9 mV above the falling
trip, so it was not kept.

Wider fast-tail device on more poly
-----------------------------------

To bring the draw with PG low at ff under 250 nA, MTF was widened so that its gate-source
voltage matters less against the resistor (branch currents of a scratch transient with PG low
at 0.95 V). W 16 um on 1.2 Mohm gave 85.7, 59.3 and 125.5 nA at tt, ss and ff, and W 64 um on
1.6 Mohm 71.3, 50.1 and 103.3 nA, against 93.4, 63.7 and 138.2 nA for W 8 um on 1 Mohm. The
ratio of ff to tt stays near 1.45 in every case, because the ff corner pairs the fast devices
with low poly resistance, so a tail scaled back to the tt current saves nothing at ff. MTF
stays at W 8 um on 1 Mohm.

PG lifted before the lock-out's inverters wake
----------------------------------------------

With the switched divider and the present lock-out together, the lockout bench at ff 70 C
found PG at 0.221 V while locked, over the 0.2 V of lockout_pg (the clean-clone sign-off run;
0.118 and 0.160 V at tt and ss). A scratch copy of the bench with the cell's nodes saved put the
peak at VOUT 0.28 V on the 10 mV/us rise, where LOCK already follows VOUT but the floor under
the output inverter sat at 0.15 V, because its pull-downs (MHL and MHL2, standard threshold)
barely conduct with 0.25 V on their gates, so MI2N could not hold PG down. MPL, an lvt device
of W 0.42 um and L 2 um from PG to VSS on LOCK, now holds PG low directly while locked, and
lockout_pg reads 0.089, 0.152 and 0.151 V at tt, ss and ff (``signoff sim signoff/lentune.toml
lockout --corner C``). Released, it is off, and the draw at ff with PG high stays at 81.9 nA.

Opposite-sign steps in the settling estimate
--------------------------------------------

The remaining error of a held reading was first estimated from three windows of 50 cycles, and
where the two steps between them had opposite signs the larger step was taken as the error. A
fast mode across the windows flips the sign of the last step while the ladder's slow mode still
moves, so that bound can be several times too small (design review R30, a code 10 reading at ff
that confirmed 25 nA lower than its 7.8 nA estimate). The estimate now fits six windows that
grow with each extension with one mode, and where that does not explain them with a slow and a
fast mode, and takes the slow mode's remaining amplitude. A record that no fit explains gives an
infinite error. On a synthetic slow mode under a fast one in both orders of sign the estimate
lands within 1 % of the known error, where the larger step is under half of it
(``tests/test_measure.py``). With it the trim bench at ff reads code 10 at 0.4996 uA and picks
code 8 at 0.5050 uA, its neighbours within 0.93 % of settled, and at tt picks code 3 at
1.9613 uA (``signoff sim signoff/lentune.toml trim --corner ff``, and ``tt``).

Settling estimate at its noise floor
------------------------------------

The first version of the new estimate bounded a reading whose last two steps lay under the
noise floor (5e-4 of the reading) by that floor carried on with a mode of 1,000 cycles, which is
exactly 1.0 % of the reading, the limit of the chosen-code rule. In the first ``model`` run at ff
the held point at 0.575 V read 951.0 nA with an estimate of 9.51 nA and so missed the rule by a
hair, and three extensions, each restarting the match, then wandered by a few nA and ended with
an infinite error. The floor now enters only as the tolerance of the fits, and the largest error
of the fits that explain the record is taken, so the same record gives -0.15 nA.

VREF lift below the release
---------------------------

The held runs that start with PG low lift VREF by 0.1 V and bring it down in 30 ns, so that the
comparator takes PG low between its two trips. Below the lock-out's release the comparator's
reference filter then decays from the lifted level for thousands of cycles (vref_b went from
0.574 to 0.559 V over the 4,200 cycles of three extensions in the first ``model`` run at ff),
and with the bank's off plates drifting at code 0 the current wandered by a few nA. The point at 0.535 V read 1.0201 uA
with the lift and 1.0345 uA without it. The model bench now lifts VREF only between the release
and the rising trip, since below the release the lock-out holds PG low and above the trip only
PG high is stable.

Draw block through 1 kohm
-------------------------

The first draw staircase fed the limiter and the power-good block through 1 kohm, as the draw
bench does, but at 1.8 V the limiter takes about 160 uA and the rail sat 0.16 V below its level.
The staircase now feeds them through 10 ohm, reads the rail's own mean at each level, and
refuses a level that sits more than 10 mV off. The limiter's share also grows tenfold per 0.1 V
near 1.5 V, so the draw is interpolated in log current on levels 0.1 V apart or closer.

Pump solver crawled
-------------------

Newton's method on each cathode voltage at first took the derivative of the diode current by
its own voltage alone. While a diode conducts forward its cathode is also its source, so a
rising cathode adds body bias as well, and without that term the steps fell short and the
pump's table took 170 s a corner. With the body term the table takes about 20 s.

PG before the load was connected
--------------------------------

PG rose at the comparator's trip, while VLOAD was still being precharged, so a tag's logic on
VLOAD could leave reset on a rail anywhere between 0 and 0.9 V. The comparator's output is now
an inner net, cmp, which drives the hysteresis, the fast tail, the precharge and the detector's
reset as PG did, and the trip rows are measured on it. The PG pin is a NOR of pg_n and done_n
(MOP1, MOP2, MON1 and MON2, pull-downs on floor as MI2N), so it rises only once the latch has
closed MSW and falls with cmp. MOL, a copy of MPL on the pin, holds it low while locked.

With the pin waiting for the switch, sample 16 of the pgood bench's mismatch run at tt never
raised PG, because MSW never closed there: VOUT was held at 1.2 V, the precharge path left
VLOAD a few millivolts below VOUT, and the detector's threshold in that sample lay closer than
that. The same sample had read a switch drop of 13.5 mV before, through the precharge path
(``signoff sim signoff/lentune.toml pgood --corner tt``). The detector's nominal threshold is
about nVt ln 2, so the offsets of MSN against MLC and of the sink mirror MNK1, MNK2 and MNK4
decide it. Two sizes were run:

1. All five at W 2 um, L 4 um, four times the area: all 20 samples closed the switch (drop 2.7
   to 3.2 mV), but in the connect bench at tt the constant-current copy closed MSW with VLOAD
   at 0.659 V and VOUT at 0.864 V, PG rose twice and VLOAD ended at 0.148 V. MLC and MSN hang on
   pc_m, the gate of the precharge amplifier's mirror, and doubled its capacitance.
2. The sink mirror MNK1, MNK2 and MNK4 alone at W 2 um, L 4 um, MLC and MSN as before: all 20
   samples closed the switch (drop 2.7 to 3.2 mV), and the connect bench at tt gave one edge in
   each copy with VLOAD at 0.999 and 0.998 V. This was kept until the sink went to a third (Load
   switch open in mismatch samples).

Parameter in a behavioural source
---------------------------------

The connect bench's source was first written as ``i = {1u + idraw} / max(v(vout), 0.5)``.
ngspice pastes the braced value into the expression without parentheses, so the source gave
1 uA plus idraw / V, nearly a constant 1.02 uA at tt, and the constant-current copy stalled
with VLOAD near 0.5 V (scratch copy of the deck with the nodes written out). The brace is now
inside parentheses, and a third copy held at 1.0 V prints the source's current there
(source_at_1v_na, 1020.0 nA at tt against a draw of 20.0 nA).

Lock-out relock lost at ss with wire loads
------------------------------------------

With estimated wire loads on every net of the lock-out and the trim driver (0.1 fF per um of
route, 1 to 15 fF a net), the lockout bench at ss 0 C found no relock by 0.3 V on the falling
ramp, while release, locked PG and VLOAD, fast release and locked draw stayed inside their rows
(``signoff sim signoff/lentune.toml lockout --corner ss``: release 0.727 V, fast release
0.859 V, PG at most 0.133 V). The same cell without the lock-out's wire loads relocked at
0.520 V (scratch copy of the deck). At ss 0 C the chain carries picoamperes, and 4 fF on lk_det
falling at 2 mV/us needs 8 pA, so lk_det falls behind VOUT and LOCK rises only below 0.45 V,
too weakly to pull READY down before the ramp ends. The bench now takes the relock last and
lists it as a measure that may fail, so the other rows are still judged there. Three attempts,
each a scratch copy of the deck at ss:

1. MLI1P and MLI1N at L 0.5 um instead of 1 um, which takes gate charge off lk_det and
   strengthens LOCK's pull-up: relock at 0.479 V (hysteresis 248 mV), release unchanged. But
   the draw bench at ff 70 C rose from 81.9 to 94.0 nA (``make connectcurve``, draw copy),
   since the shorter lvt MLI1P leaks with lk_det at VOUT, and in the same netlist the connect
   bench at tt closed MSW at the trip with VLOAD at 14 mV, so PG rose three times. Not kept.
2. MLI1N alone at L 0.5 um: no relock.
3. MOL, the pin's lock pull-down, removed to lighten LOCK: no relock.

lockout_hysteresis at ss stays open with its figure.

Trip spread at tt
-----------------

The rising trip at 30 mV/us over the 20 mismatch samples at tt has a mean of 11.5 mV and a
sigma of 8.3 mV, so mean plus three sigma is 36.5 mV against 30 mV (pg_trip_3sigma,
``signoff sim signoff/lentune.toml pgood --corner tt``). The spread is static: the ramp lag
varies by only 0.7 mV sigma across the samples, while the trip at 1 mV/us has a sigma of 8.0 mV.
A scratch copy of the pgood deck, cut at 200 us and run with ``--schematic`` over the same 20
samples, printed each device's threshold at the slow trip. A least-squares fit of the slow trip
error against the threshold differences of the input pair (M2 less M1), the mirror (M4 less
M3) and the divider (active top units less active bottom units) leaves 0.2 mV of residual:
2.0 times the pair's difference, -1.3 times the mirror's and 1.0 times the divider's. With
sigmas of 2.9, 4.3 and 1.7 mV for those differences, the pair gives 5.8 mV of the spread, the
mirror 5.4 mV and the divider 1.7 mV. The mirror's pfet_01v8_lvt devices, at 18 um2 each,
spread more than the pair's nfet_01v8_lvt devices at 8 um2. Three sizes were run on the same
scratch deck, against 11.5 mV, 8.3 mV and 36.4 mV there for the cell as it is:

1. Mirror M3 and M4 at W 12 um, L 6 um (four times the area): sigma 6.8 mV, but the mean rose
   to 18.1 mV, so mean plus three sigma is 38.5 mV, and the worst sample reached 32.4 mV.
2. Pair M1 and M2 at W 8 um, L 4 um (four times the area): sigma 5.9 mV, mean 19.7 mV, 37.4 mV,
   worst sample 30.7 mV.
3. Pair at W 8 um, L 2 um and mirror at W 12 um, L 3 um (twice the area each): sigma 6.1 mV,
   mean 17.8 mV, 35.9 mV, worst sample 30.4 mV.

Every larger device adds gate charge to the tap or the mirror, which adds ramp lag at 30 mV/us,
so the mean grows by about as much as the spread shrinks, and each variant pushes the worst
sample past the locked 30 mV of pg_trip_mismatch. None was kept. Cutting the spread needs the
lag cut first, and pg_trip_3sigma stays open with its figure.

Detector node floating below the trip
-------------------------------------

In one netlist of the lock-out attempts above, the connect bench at tt closed MSW 0.5 us after
the trip with VLOAD at 14 mV, and PG rose three times (``make connectcurve``). Below the trip
the precharge amplifier's tail is off, so MLC and the sink mirror carry nothing and near, the
detector's output, floats, coupled to VOUT through MU1's gate on the rising ramp. When cmp rose,
the latch took whatever near held. MNH, an nfet_01v8 of W 0.42 um and L 0.5 um on pg_n, was
added to hold near low until cmp rises, so the latch can only set once MSN's current has
overtaken the sink (its source later moved to floor, Load switch left open with VOUT at the
clamp).

Cover at ff resting on the double count
---------------------------------------

With the 9.32 um fixed MIM the sign-off run read 5.36% of cover at the high end at ff, but 4.8
points of it came from Magic's double count of the bank's MIM plates, so the layout reached only
about 0.6% above resonance, below the 2% that the trim budget asks. The trim bench now also
gives cover and step less the double count, and the fixed MIM is 9.72 um, which gives 2.82% at
the high end at ff and 8.17% at the low end at ss less the double count (Pump and match sizing,
Fixed MIM against the double count).

The larger fixed MIM moves code 7 further from the ss power peak, which lies below code 0. The
main bench at ss (ideal ladder start, code 7, ``signoff sim signoff/lentune.toml main --corner
ss``) now reads 1.179 uA against 1.296 uA before, below the 1.2 uA of the stretch row
``main_corners``, which held at ss before. The settled trim curve reads 1.402 uA at code 7 at ss
and the trim bench 2.149 uA at its code, so the part itself is far from short there, but the
row no longer holds at ss. A fixed MIM between 9.32 and 9.72 um would trade the 2.82% of cover
at the high end at ff, less the double count, against that row, at about 0.55 points of cover
for each 0.1 um by estimate from the two sizes; it was not tried.

Centre code at ss after the fixed capacitor grew
------------------------------------------------

Raising the bank's fixed MIM from 9.32 to 9.72 um, for the cover at the high end at ff without
the plate double count, moved code 7 further above the ss power peak. The main bench, which runs
at code 7 from the ideal ladder start, then read 1.179 uA at ss against 1.296 uA before
(``signoff sim signoff/lentune.toml main --corner ss``), below the 1.2 uA of the printed row
main_corners. That row gates nothing, because away from tt the ideal ladder start misreads the
settled current, and the settled readings at the trimmed code still give 2.149 uA at ss
(vout_14dbm_met). By estimate each 0.1 um of the fixed MIM trades about 0.55 points of the ff
high-end cover against this figure, so no size between 9.32 and 9.72 um was run.

Load switch left open with VOUT at the clamp
--------------------------------------------

In a strong field the limiter holds VOUT at 1.45 to 1.70 V. With VOUT at the clamp at ff 70 C,
with the rail held at 2.0 V at ss, and held at 1.7 or 2.0 V at tt, MSW never closed and PG
stayed low (``signoff sim signoff/lentune.toml connect_strong --corner C``: 2, 2 and 4 of its
ten copies unconnected after 1 ms at ff, ss and tt). The detector's mirror took its current from
the precharge amplifier's diode MLB1 and MLB2. With the tap far above VREF the amplifier's tail
runs through MPA alone, so that diode, and with it MLC and MSN, carried almost nothing, while
MNH, gated by pg_n resting on the floor that the clamp lifts (0.227 V at VOUT 1.454 V at ff),
pulled near down. The connect bench never saw it, because its source holds VOUT near 0.93 to
1.0 V, where the amplifier is balanced.

The detector now has a bias of its own, MLD on a tail of MT's device switched by cmp and done_n
as the amplifier's is, and MNH's source is on floor, where pg_n rests once cmp is high. Two
sizes of that tail were run:

1. Two L 20 um segments (4.5, 1.6 and 11 nA at tt, ss and ff, from an operating point of the
   pair alone): connect_strong held at every corner, but the detector then took twice that from
   VOUT while VLOAD charged, and with 1 uA on VLOAD PG rose 684 us after the trip at ff against
   509 us before (``signoff sim signoff/lentune.toml connect --corner ff``).
2. Four segments, half the current: connect_strong holds at every corner, and with 1 uA on
   VLOAD PG rises 539, 582 and 571 us after the trip at tt, ss and ff (connect bench). Kept.

With the detector on its own bias, the comparator's bounce at the falling trip reaches the PG
pin at ff: cmp returns high for 0.4 us, the latch sets again within it, and the pin goes back
to 0.91 V for about 0.2 us (``make pgcurve``), where it reached 0.38 V before. With MLC and MSN
at four times their area (Load switch open in mismatch samples) the latch no longer sets within
the bounce, and the pin comes back to 0.32 V at ff and 0.44 V at tt (``make pgcurve``). The
bounce of cmp itself is open (pg-fall-bounce).

Second rise late after the field has gone
-----------------------------------------

On a rail that rose at 20 mV/us to 1.2 V, stayed 300 us, fell to 0.35 V and rose again 200 us
later, the trip on the second rise was 130.9 mV late at ss 0 C after a 6.7 mV/us fall and
59.8 mV late after a 2 mV/us fall, with the lock-out releasing at 1.060 and 0.985 V; tt and ff
read 9.3 and 4.8 mV (``signoff sim signoff/lentune.toml rerise --corner C``). The lock-out's
inner nodes kept their charge. In the released state lk_s sits at the native's pinch-off, near
0.21 V, and when VOUT falls only MLE1 drains CBL, at picoamperes at ss 0 C, so after 200 us at
0.35 V lk_s was still at 0.13 V where a first rise passes with 0.05 V. The next rise lifted lk_p
from there, MLP1 and its copies carried less, and the cell held the comparator past 2 VREF.
Every earlier bench started from an empty macro, and the lockout bench's fall is not followed
by a rise.

CBL is now drained once VOUT has fallen: while READY is high and the chain carries far less
than the fifth of the reference at which the cell relocks, MLRA and MLRB pull lk_s down (Pump
and match sizing, Lock-out). The attempts, run as scratch decks with the bench's rails on the
power-good block, trim driver and bank in plain ngspice with signoff's corner headers, then
with ``signoff sim``:

1. A drain switched by LOCK and READY together, the relock's overlap, sunk by one to eight
   copies of MLE2: the second trip came within 10 mV at ss, but at ff 70 C the drain lowered
   lk_s during the relock on the lockout bench's fall, the cell released again, and LOCK
   crossed VOUT / 2 5 times with one copy and 33 times with eight. With the sink beside lk_s
   and the switches below it, one copy kept a single crossing at ff but left the trip 84.5 mV
   late at ss. A device of L 4 um on READY beside lk_s also kicked lk_s down when READY fell.
   Not kept.
2. The drain gated instead by the chain's own current, a short copy of MLP1 (MLW) against a
   narrow copy of MLE2 (MLWR) and an inverter, all from VOUT: the trip held, but held locked at
   0.6 V they took 2.9 nA more at ff, 21.8 nA against the 20 nA of lockout_draw.
3. MLW and the inverter fed from READY instead, which take nothing while locked. The inverter's
   PMOS at L 0.5 um leaked 11 nA with READY high at ff 70 C (the cell alone, released at 1.0 V,
   drew 37 nA against 23 nA); at L 2 um its gate slowed n_w so much that the trip at ss was
   76 mV late again; L 1 um leaks 0.9 nA and is kept. But the sign-off run then read the trim
   bench's pre-trip current at ff as 0.139 uA against 0.324 uA before: the cell had a second
   operating point at VOUT 0.98 V, with READY sagging to 0.86 V, n_w between the rails and the
   inverter, fed from READY, drawing 218 nA, and the bench's held run started from it. MLW now
   runs from VOUT and its sink is switched by READY (MLWS), so released n_w sits at VOUT, above
   the inverter's supply, and that point is gone (operating points from READY 0.87 V and n_w
   0.51 V at tt, ss and ff all settle with READY at VOUT).
4. The sink's width sets how soon n_w falls at the bottom of a fall at ss. With MLWR at
   W 0.84 um the 200 us wait gave 11.5 mV, but waits of 50 and 100 us left the trip 81 and
   125 mV late; at W 1.68 um waits of 20, 50, 100 and 200 us give 9.4 to 11.3 mV, for 8 nA more
   with the cell released at ff (31 against 23 nA, operating point). Kept. Narrower sinks, tried
   with MLW on READY, did worse: W 0.42 um drained only as the 200 us wait ended, and L 2 um not
   at all.

A clear of deep by HOLD, tried on the way, loaded READY through the inverter and held it at
0.64 V at tt, so MLRB on READY keeps the drain off while locked instead.

The added devices changed the fixed-seed mismatch draws of the other cells too. In the new draw
tt sample 17 of the pgood bench never closes the load switch before the falling ramp, so that
bench stopped there and pg_trip_mismatch and pg_trip_3sigma had no figure (the next note, Load
switch open in mismatch samples), and main_mismatch read 0.5675 uA for sample 5 at tt: the main bench's operating
point, which ngspice reached only through its transient fallback, left VLOAD at 0.86 V with the
precharge running, and the bench's 0.33 us run measured the precharge current as well. The same
sample held at 1.0 V without RF for 300 us connected, VLOAD 1.0 V and PG high (scratch copy of
the run's deck). The main bench now starts with VLOAD at VOUT, the settled state it measures,
and sample 5 reads as the others (signoff run: 1.620 to 1.784 uA over the ten samples). The
trim bench's held runs at ss then read PG at 0.03 V at every code, VLOAD at 0.76 V with the
switch open, for the same reason; its held runs above the trip now also start with VLOAD at
VOUT, and held_pg reads 1.0 V at every corner (signoff run).

After a fall to 0 V at ss 0 C, READY and lk_det keep their charge at VOUT 0 V, where no device
can drain them, and on the next rise READY is above VOUT / 2 from 0.5 V on: the cell does not
lock on that rise and PG rests on the comparator, whose trip is 11.1 mV late. That case is
open (lockout-unlocked-after-zero).

MLWR's sink also raised the draw with VOUT at 0.9 V after 1.0 V at ff from 194.8 to 202.3 nA,
over the crossings' 200 nA row (make crossings); that row is open (crossing-draw-ff-0v9).

Load switch open in mismatch samples
------------------------------------

In the fixed-seed draw that followed the lock-out's drain, tt sample 17 of the pgood bench never
closed MSW, so PG never rose and the bench stopped. The connect_samples bench (power-good block
with its poly load, and the macro less its pump with 1 Mohm and 50 pF, each fed through 50 kohm
from 1.05, 1.2 and 2.1 V) found 9 of its 20 samples at tt with a copy unconnected, all fed from
2.1 V: VLOAD 4.8 to 6.2 mV under VOUT, PG 0.33 to 0.49 V after 1 ms (``signoff sim
signoff/lentune.toml connect_samples --corner tt --samples 20``).

Cause: MSW closes only when near, where MSN's current meets MNK4's, rises far enough to set the
latch. With MNK4 at half of MLC's current the threshold was about nVt ln 2 of gap, and the
offsets of MSN, MLC and the sink mirror moved it by as much. Once VLOAD has caught up, the gap
is what the precharge path drops at the load current: 8.5 to 17.0 mV at 1.0 V and about 5 mV at
2.0 V. The threshold also falls as VOUT rises, because near must climb further before the latch
sets and MNK4's current rises with its drain voltage. In a scratch deck that holds VOUT and
brings VLOAD up towards it at 0.2 mV/us, the nominal threshold was 26.3 mV at tt with VOUT at
1.0 V and 7.9 mV at 2.0 V (19.4 and 4.8 mV at ss), and over 20 draws at tt (sigma 10.1 mV) it
reached down to 4.7 mV at 1.0 V, while at 2.0 V ten lay under the 4.8 mV drop, one of them never
closing.

Fix: MNK2 at twice MNK1's width, so that MNK4 takes a third of MLC's current, and MLC and MSN
at W 2 um, L 4 um, four times their area. In the same scratch deck the threshold is 34.9 to
52.9 mV at 1.0 V and 23.8 to 39.6 mV at 2.0 V over the corners, 34.4 to 61.2 mV and 22.3 to
48.8 mV over the 20 draws at tt (sigma 5.4 mV), and connect_samples connects every copy of every
sample at tt, and in scratch runs with 20 samples at ss and at ff. Four sizes were run first:

1. MLC, MSN and MLD at four times the area, the sink at half: sigma fell to 5.9 mV, but at
   2.0 V the lowest of the 20 draws was 2.3 mV, under the 4.8 mV drop.
2. MLC, MSN and MLD at four times the area with the sink at a third: the threshold held (23.2 mV
   at least at 2.0 V over 20 draws), but MLD's larger gate on det_m moved the rising trip at
   30 mV/us at ff by 0.05 mV, and the ramp lag there from 9.96 to 10.01 mV, over the 10 mV row
   (nominal pgood deck). MLD's offset moves MSN's and MLC's currents alike, so it stays a unit;
   with MLC and MSN alone enlarged the lag at ff is 9.99 mV.
3. Unit MLC and MSN with the sink at a quarter (two more diodes): the lag stayed at 9.96 mV and
   the lowest of 20 draws was 20.0 mV at 2.0 V, but the sigma stayed at 11.2 mV and the
   threshold reached 84.1 mV at 1.0 V, which would close the switch further from VOUT.
4. MLC and MSN at four times the area with a third unit diode, MNK3: the rows held (signoff run),
   but the added device moved the fixed-seed draws of every device after it in a deck, so in
   the lockout bench copy b took new draws and sample 18 released at 0.910 V against 0.792 V
   (0.757 to 0.832 V over the 20 samples before), and in the main bench sample 5 started from
   an operating point with the comparator undecided and read 1.463 uA against 1.655 uA. Placed
   beside MNK4 it also moved the comparator trips of the 20 pgood samples by up to 3.7 mV; placed
   last in the cell, by up to 0.3 mV, as the final cell does. MNK2 at twice the width makes the
   same third without a new device: the lockout bench's samples read as before (0.757 to
   0.832 V), and the pgood samples' trips are within 0.3 mV of the cell before.

With the final cell the main bench's sample 8 starts from an operating point with the comparator
undecided (cmp 0.41 V, done_n at VOUT, the fast tail on) and reads 1.491 uA against 1.680 uA
before; the row (at least 1.2 uA) holds, and the bench's start is open (main-sample8-undecided).
