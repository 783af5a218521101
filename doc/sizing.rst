Pump and match sizing
=====================

The pump has 16 stages of diode-connected nfet_03v3_nvt at W = 0.42 um and L = 0.5 um, and the
external inductor is 50 nH (Q 8). The method below points to 45 nH, and the transistor runs at
the end of this page moved it to 50 nH. At 45 nH the shunt capacitance at the RF node that
delivers the most power to the pump is 630 fF, bank and pump together, at every corner. The numbers below
come from the minimum-available-power method of the rectifier thesis ("Modelling and Design of
Multistage Rectifiers for Ultra-Low Operating Voltage", chapter 3, the converter with matching
at minimum available power), fed with Shockley fits of the native diode at each corner. They
are model estimates. The transistor benches (``main`` and ``trim``) decide the rows.

All figures were made by two commands, run from the repository root::

    signoff sim signoff/lentune.toml diode --corner tt    # and --corner ss, --corner ff
    python3 -m model.sizing                              # runs ngspice at tt, ss, ff itself

``model.sizing`` runs the ``diode`` deck with the kit's ``.lib`` line at tt 27 C, ss 0 C and
ff 70 C, for W = 0.42, 0.84 and 1.26 um, and gives the same currents as the signoff runs at
W = 0.42 um. ``python3 -m model.sizing --corners ff --runs build/signoff/lentune.sim.diode/spec/diode``
fits the sweep of the last signoff run instead.

Diode characterisation
----------------------

The ``diode`` bench sweeps anode to source from -0.4 to +0.3 V with the source at V_SB = 0 and
at 1 V above the substrate. Forward current flows from anode to source, and the reverse figures
are printed as the current flowing back, so every figure is positive.

.. list-table:: ``diode`` bench, W = 0.42 um, currents in uA
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - i_fwd_0p05_ua (+0.05 V, V_SB 0)
     - 2.030
     - 1.088
     - 3.144
   * - i_fwd_0p2_ua (+0.2 V, V_SB 0)
     - 11.26
     - 8.073
     - 14.65
   * - i_rev_0p2_ua (-0.2 V, V_SB 0)
     - 4.348
     - 1.871
     - 8.241
   * - i_fwd_0p05_vsb1_ua
     - 0.674
     - 0.140
     - 1.762
   * - i_fwd_0p2_vsb1_ua
     - 6.499
     - 3.388
     - 10.12
   * - i_rev_0p2_vsb1_ua
     - 0.889
     - 0.159
     - 3.388

At V_SB = 0 the device carries a quarter to a half of its forward current in reverse, because
a diode-connected depletion device in reverse sees V_GS = 0. The body effect at V_SB = 1 V cuts
the leak by a factor of 2.4 to 12. We fit I = I_S (exp(V / n phi_t) - 1) by least squares on
the current over -0.2 to +0.2 V (``model/diode.py``).

.. list-table:: Shockley fits, W = 0.42 um, -0.2 to +0.2 V (``python3 -m model.sizing``)
   :header-rows: 1

   * - Corner
     - I_S, V_SB 0
     - n phi_t, V_SB 0
     - I_S, V_SB 1 V
     - n phi_t, V_SB 1 V
   * - tt 27 C
     - 6.94 uA
     - 202 mV
     - 1.05 uA
     - 98 mV
   * - ss 0 C
     - 2.29 uA
     - 128 mV
     - 0.163 uA
     - 64 mV
   * - ff 70 C
     - 19.0 uA
     - 341 mV
     - 5.14 uA
     - 178 mV

The rms residual is 1 to 2.5% of the largest current in the window. An n phi_t of 64 to
341 mV is far from a junction diode's 26 to 36 mV, so the device is closer to a weakly
rectifying resistor than to a diode.

Method
------

The inputs are R_ant = 50 ohm, Q_ind = 8, V_L = 1.0 V, f = 900 MHz and alpha_P = 0.95. The load
current I_L is 1.2 uA, the 1 uA load plus 0.2 uA taken as the worst-corner draw of the limiter
and the power-good comparator.

The thesis's method assumes identical diodes. In our pump the source of stage k sits at
k V_L / N above the substrate, so we give each stage its own fit, with ln I_S and n phi_t
interpolated linearly in V_SB between the two sweeps. Every stage carries I_L, so each stage
drops n phi_t ln(I0(alpha_P V_A / n phi_t) / (1 + I_L / I_S)) with its own parameters, the drops
add up to V_L, and the input power is the sum of the stages' terms. With identical stages this
is exactly the thesis's model. The match is the thesis's L-match (real port impedance at 50 ohm
with the inductor's series loss).

The code was checked on the thesis's own design example (section 3.2.3.2, n phi_t = 36 mV,
I_L = 1 uA, alpha_P = 0.99). It gives k_CA = 2.42, I_S = 0.78 uA, X = 214 ohm (38 nH,
826 fF), R_in = 2.0 kohm, V_A = 131 mV and -20.3 dBm at N = 22, within the reading accuracy of
the thesis's plots, and the least power falls near N = 22 as the thesis predicts
(``tests/test_diode.py``). For an ideal diode (36 mV, with our inputs) it gives -19.3 to -19.6 dBm
for N = 12 to 16, with L = 42 to 47 nH, C_R = 660 to 740 fF and R_in = 2.9 to 4.3 kohm.

Stage count and width
---------------------

.. list-table:: Available power needed, N = 16, one fit per stage (dBm)
   :header-rows: 1

   * - W
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - 0.42 um
     - -14.56
     - -15.38
     - -12.07
   * - 0.84 um
     - -14.50
     - -16.26
     - -11.01
   * - 1.26 um
     - -13.63
     - -16.11
     - -9.91

.. list-table:: Available power needed against N, W = 0.42 um, one fit per stage (dBm)
   :header-rows: 1

   * - N
     - 6
     - 8
     - 10
     - 12
     - 14
     - 16
   * - tt
     - -13.47
     - -14.03
     - -14.32
     - -14.47
     - -14.54
     - -14.56
   * - ss
     - -14.10
     - -14.75
     - -15.10
     - -15.28
     - -15.36
     - -15.38
   * - ff
     - -11.22
     - -11.64
     - -11.87
     - -11.99
     - -12.05
     - -12.07

The needed power falls with N up to 16 at every corner, so N = 16, the largest that the
specification allows, is used. At ff 70 C, the worst corner, the narrowest device is best by
1 dB, and it is also the best at tt. Only at ss would a wider device help (0.9 dB
at 0.84 um), and ss has the most margin. We use W = 0.42 um.

The method's own optimum is out of reach. With identical stages at the V_SB = 0 fit, the
optimum I_S at N = 16 is 3.9 uA at tt and 6.4 uA at ff, against 6.9 and 19 uA for the
narrowest device. Taking I_S as proportional to W, that needs about 0.24 um at tt and 0.15 um at
ff, below the kit's 0.42 um. At ff the optimum would gain 1.0 dB over the real device with the
same fit (0.3 dB at tt).

The inductor
------------

The inductor is fixed, so one value must serve every corner while the trim moves C. We size it
at ff 70 C. The thesis's L-match there gives 37 nH, but with the inductor's loss the power
delivered to the pump is not largest at the L-match. At a fixed inductor the trim finds the
code with the most delivered power, which sits below the L-match capacitance. The table shows
the needed power and the port reflection at that point for each inductor.

.. list-table:: N = 16, W = 0.42 um, C set for the most power (dBm needed / S11 in dB)
   :header-rows: 1

   * - L
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - 37.2 nH (L-match at ff)
     - -14.30 / -10.7
     - -14.51 / -9.1
     - -12.31 / -12.9
   * - 40 nH
     - -14.51 / -11.6
     - -14.78 / -9.9
     - -12.42 / -13.0
   * - 45 nH
     - -14.81 / -12.6
     - -15.19 / -11.3
     - -12.54 / -12.2
   * - 50 nH
     - -15.02 / -12.8
     - -15.52 / -12.2
     - -12.58 / -10.9
   * - 55 nH
     - -15.17 / -12.2
     - -15.78 / -12.7
     - -12.57 / -9.5

The ff figure is flat from 45 to 55 nH. By the model 45 nH is within 0.05 dB of the best at
ff and keeps S11 at -11.3 dB or better at every corner. Above 55 nH the reflection at ff
approaches the specification's -8 dB.

Model at 45 nH
--------------

.. list-table:: N = 16, W = 0.42 um, L = 0.5 um, external 45 nH with Q 8
   :header-rows: 1

   * - Corner
     - Needed, C for most power
     - C for most power
     - S11 there
     - C for a real port impedance
     - Needed there
     - R_in
     - V_A
   * - tt 27 C
     - -14.81 dBm
     - 630 fF
     - -12.6 dB
     - 691 fF
     - -14.55 dBm
     - 3.60 kohm
     - 302 mV
   * - ss 0 C
     - -15.19 dBm
     - 630 fF
     - -11.3 dB
     - 694 fF
     - -14.87 dBm
     - 6.63 kohm
     - 318 mV
   * - ff 70 C
     - -12.54 dBm
     - 630 fF
     - -12.2 dB
     - 682 fF
     - -12.41 dBm
     - 1.89 kohm
     - 334 mV

The capacitances are the total shunt capacitance at the RF node, bank and pump input together.
The capacitance for the most power depends on the inductor alone here, because R_in is
more than seven times the inductor's reactance at every corner. The bank must reach both it
and the capacitance for a real port impedance, which is 8 to 10% higher.

These figures include alpha_P = 0.95 but not the bank's switch loss (0.3 to 0.4 dB) or the
residual detuning after trim (0.3 dB). With those, the model leaves 0.1 dB of margin at -14 dBm
at tt and 0.5 dB at ss, and puts ff 70 C 2 dB short. The -14 dBm rows at ff are therefore
expected to miss, and tt is marginal.

Limits of the estimate
----------------------

The fit window matters because the device is not exponential. The pump's diodes swing over
about -0.4 to +0.27 V. Fitting each sweep over the pump's own swing (clipped to the sweep and
repeated until the window settles) raises the needed power at 45 nH to -14.10 dBm at tt,
-14.36 dBm at ss and -11.98 dBm at ff, 0.6 to 0.8 dB more than the -0.2 to +0.2 V window. The
``Design`` table of ``python3 -m model.sizing`` prints both. The method also takes the pump's
input as a resistor that depends on V_A alone, and it ignores the pump's input capacitance,
which the bank absorbs.

Transistor design
-----------------

The transistor macro was first tuned with raw ngspice runs of the ``main`` deck at tt (ideal
ladder start, 300 cycles). With the bank's resonance near the centre code, 75, 85 and 95 nH gave
1.69, 1.84 and 1.71 uA, and 82 nH gave 1.88 uA, but the reflection there was -6.1 dB, because
the port sees the inductor's series loss X/8 plus the transformed pump resistance. At 56 nH the
best code gave 2.01 uA and -10.4 dB. The model's table agrees that 50 nH is 0.2 to 0.3 dB better
than 45 nH at tt and ss and within 0.04 dB at ff, so the macro uses 50 nH, with the bank sized
for about 620 fF at resonance.

The ``trim`` bench at 50 nH (settled readings, run with the kit's corner files before the
limiter and comparator were in the macro) gave these figures:

.. list-table:: ``trim`` bench, 50 nH, at the code that the search picks
   :header-rows: 1

   * - Corner
     - Code
     - Delivered
     - S11
     - C at resonance
     - Pump G
   * - tt 27 C
     - 5
     - 1.98 uA
     - -12.2 dB
     - 619 fF
     - 354 uS
   * - ss 0 C
     - 0
     - 2.14 uA
     - -9.7 dB
     - 623 fF
     - 221 uS
   * - ff 70 C
     - 9
     - 0.58 uA
     - -9.6 dB
     - 609 fF
     - 568 uS

The ff corner is short, as the model predicted. The pump's input resistance at -14 dBm is
2.8 kohm at tt, lower than the model's 3.6 kohm, and the shunt capacitance at resonance is
close to the model's 690 fF less the 50/45 ratio of the inductors.

Power good and limiter
----------------------

The comparator compares a tap of VOUT from a MOS divider with VREF. The divider has two top
units from VOUT to the tap and one bottom unit to VSS, plus a second bottom unit that MDS
switches in while PG is low, so the rising trip sits at 2 x VREF by symmetry and the falling
trip near 0.90 V. Every unit is two diode-connected nfet_01v8_lvt segments (W 0.42 um, L 20 um)
in series in its own p-well. While PG is low a wide switch shorts one segment of every unit
(MDT1S and MDT2S from VOUT, MDB1S and MDB3S to VSS), so the rising trip sees the divider of a
single segment, whose current settles the tap quickly after a ramp. Once PG is high the
switches open and the divider takes half the current, which is enough for the slow falling
trip and for the precharge amplifier. A divider of longer units at all times was tried and
left the tap ahead of VOUT / 2 for too long at ss (Design failure notes, Longer divider units
against the ramp lead).

The first stage is an lvt pair (W 4 um, L 2 um) on a PMOS mirror (W 6 um, L 3 um) with a tail of
two L 20 um segments biased from VREF, which takes about 4 nA with PG high and about 100 nA more
while PG is low, for speed at the rising trip. The fast tail MTF (lvt, W 8 um, L 2 um) sits on
1 Mohm of high-resistance poly (five segments of W 0.35 um, L 200 um), so its current is set
mostly by VREF less a small gate-source voltage across the resistor and moves far less with the
corner than a bare lvt gate does. The falling-trip sink M8 is two L 8 um segments and the 5 V
sink M6 is at L 2 um, which halves the second stage's current with PG high.

Most of the draw at ff 70 C comes from subthreshold devices biased at a fixed gate voltage
(VOUT / 2 on the divider, VREF on the tails and sinks), whose current grows about eightfold from
ss 0 C to ff 70 C. The table gives the shares with PG high at 1.0 V (branch currents of a
scratch transient of the block at ff, VOUT held through 1 kohm) and the draw bench's figures.

.. list-table:: Draw with PG high at 1.0 V, ff 70 C
   :header-rows: 1

   * - Branch
     - before
     - now
   * - divider
     - 45.3 nA
     - 21.8 nA
   * - main tail MT
     - 22.0 nA
     - 10.9 nA
   * - second stage (M5 into M6, M7 and M8)
     - 16.8 nA
     - 8.8 nA
   * - lock-out
     - 30.1 nA
     - 31.1 nA
   * - limiter
     - 13.3 nA
     - 13.1 nA
   * - draw bench, idd_na
     - 133.0 nA
     - 89.9 nA

The branches of the comparator come from a scratch transient of the block at ff, the lock-out's
from an operating point of the cell alone at VOUT 1.0 V (its detector takes 21 nA of the 31 nA
there, the drain for CBL 8 nA and the hold inverter MLI3P 0.45 nA), and the limiter's from the
draw bench.

.. list-table:: Draw bench (``signoff sim signoff/lentune.toml draw --corner C``, schematic)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - PG high at 1.0 V (draw at most 150 nA, draw_ff at most 100 nA)
     - 20.6 nA
     - 6.7 nA
     - 89.9 nA
   * - comparator's share (at most 80 nA at tt)
     - 18.7 nA
     - 6.4 nA
     - 76.8 nA
   * - PG low at 0.98 V (draw_pglow_ff aims at 250 nA)
     - 128.1 nA
     - 75.6 nA
     - 271.7 nA

.. list-table:: Trip figures on the comparator's output cmp (``signoff run signoff/lentune.toml``, pgood bench at tt, ss and ff, schematic, with the lock-out's wire loads)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - trip error at 30 mV/us (pg_trip, -30 to 30 mV)
     - 11.3 mV
     - -0.4 mV
     - 6.8 mV
   * - trip error at 1 mV/us (pg_trip_slow)
     - -2.0 mV
     - -1.5 mV
     - -3.1 mV
   * - ramp lag (pg_lag, -10 to 10 mV)
     - 13.3 mV
     - 1.1 mV
     - 9.96 mV
   * - largest VREF current (pg_vref_current, at most 1 nA)
     - 0.62 nA
     - 0.36 nA
     - 0.83 nA
   * - falling trip
     - 0.901 V
     - 0.889 V
     - 0.895 V
   * - highest PG pin up to VOUT 0.9 V
     - 0.043 V
     - 0.053 V
     - 0.020 V
   * - switch drop at 0.95 V
     - 3.0 mV
     - 5.7 mV
     - 1.9 mV

The lock-out's release at ff moved from 0.848 to 0.814 V when the present lock-out came in, and
the ramp lag at ff from 8.1 to 10.2 mV. Halving the lock-out's hold delay (CHD 0.5 pF in a
scratch copy, plain ngspice at the three corners' models) left the lag at tt and ff as it was,
so the lag is the comparator's own. The lock-out's wire loads and the PG pin's driver took it
to 13.3, 5.1 and 10.0 mV, and the cell as it is now, with the drain for CBL, gives 13.3, 1.1
and 9.96 mV.

With 20 mismatch samples at tt the trip error at 30 mV/us lies between -5.3 and 24.5 mV in the
same run, with a mean of 10.5 mV and a sigma of 8.6 mV (36.5 mV against the 30 mV of
pg_trip_3sigma), but sample 17 never closes MSW before the falling ramp, so the bench stops
there and the two mismatch rows have no figure (open).
A fit over the samples of the cell before the detector's own bias was added (mean 11.5 mV, sigma
8.3 mV) put 5.8 mV of the sigma on the input pair, 5.4 mV on the mirror and 1.7 mV on the
divider (Design failure notes, Trip spread at tt). The other 19 samples close MSW on the way
up, with a switch drop of 2.8 to 3.1 mV at 0.95 V.

On a slow ramp through both trips (``make pgcurve``, 1 mV/us through 50 kohm, VLOAD with
1 Mohm and 50 pF, recorded in doc/records/pgcurve.txt) the comparator's output rises at 0.948,
0.948 and 0.947 V at tt, ss and ff and falls at 0.902, 0.891 and 0.896 V, a hysteresis of 46,
57 and 51 mV. The PG pin follows 116, 266 and 80 us after the rising trip, once MSW has closed.
At the falling trip cmp falls, returns to VOUT for 0.4 us at tt and ff, and then falls for
good. The pin, whose latch resets with the first fall, comes back to 0.44 V at tt and 0.32 V at
ff, under VOUT / 2, and settles low. ss falls once. This bounce is open.

Nothing in the cell draws DC current from VREF. The ramp term that used to pull the
reference input down by a few millivolts during a ramp took up to 50 nA from VREF and is gone.
What remains is the gate charge of the devices that VREF biases, which flows whenever a tail
starts or stops. Only the two input devices, M1 and MPB, sit on VREF itself. Every bias gate
(MT, MTF, M6, M7, M8, MPD and the precharge tail) hangs on vref_b, a copy of VREF behind 10 Mohm
of high-resistance poly (fifty 200 kohm segments) with a 3 pF MIM (CVB) to VSS. No DC current
flows, so vref_b equals VREF, while the charge that the bias gates take comes from CVB and
reaches the VREF pin only over about 30 us. The input pair is kept small, because its gate
carries the charge that the moving tail and mirror nodes couple into it, and a 6 pF MIM (CVR)
on VREF absorbs that charge. With the fast tail biased straight from VREF the largest VREF
current was 2.57, 1.82 and 3.86 nA at tt, ss and ff, most of it when the fast tail starts after
PG falls, and it is now 0.62, 0.33 and 0.84 nA (trip table above). Putting the input pair on
vref_b as well took it lower still but delayed the trip (Design failure notes, Bias gates
behind a filter). The ramp
compensation now acts on the divider side: the replica gate MRP on the VOUT side of the tap is
a little larger than the gates below it, so that the tap leads VOUT / 2 on a fast ramp. With the
switched divider MRP is W 10 um, because the shorted bottom segments still load the tap with
their gates. At ss the tap is set by its capacitances during a 30 mV/us ramp, and a larger lead
leaves the tap above VREF after a ramp that stops just under the trip, which latched PG high in
the pre-trip copy of the draw bench, so the divider-side lead cannot cover the whole delay
there.

Lock-out
~~~~~~~~

The lock-out holds PG low and the load switch off until VOUT passes a release level, from VOUT
alone. A chain (MLP1, a pfet_01v8 diode, then a native nfet_03v3_nvt MLN1 with its gate on VSS,
then an nfet_01v8_lvt diode MLE1) is compared with a reference branch (MLN2 and MLE2, copies of
MLN1 and MLE1 from VOUT). The native and its diode settle near 0.23 V, where the reference
carries 57 pA at ss 0 C, 0.60 nA at tt and 7.2 nA at ff 70 C (operating point at VOUT 1.0 V).
Below the release the PMOS limits the chain. The chain reaches the reference current where the
PMOS's source-gate voltage less the native's gate-source voltage equals VOUT, and both move the
same way with process and temperature, so that the release stays within about 0.1 V over the
corners although the current moves by a factor of 130.

Eight copies of MLP1 (MLP2A to MLP2E, and MLP3A to MLP3C through MLX) pull lk_det up against two
copies of MLE2 (MLE3A, and MLE3B through MLH), so the cell releases once the chain carries a
quarter of the reference. Once the chain has saturated it carries the reference current, four
times the threshold, which leaves room for the mismatch of the pairs. On release MLH drops one
sink and then MLX drops three copies, so five copies face one sink and the cell relocks at a
fifth of the reference. Dropping a sink also halves the current of the comparison branch once
released. Every mirror is built from repeated devices of one size, because the kit's bins differ
with width by more than the ratios wanted here (at L 0.5 um a pfet_01v8 of W 8.4 um carried less
than one of W 0.84 um at the same gate drive).

While locked, lk_p sits on lk_s and both move at about half the rate of VOUT. The nine PMOS
gates couple them to VOUT and the diode, the native and the 45 fF MIM CBL couple them to VSS.
With the two in balance MLP1 carries no charging current on a ramp, so the copies read the
static chain current, and the release moves by 31 mV at tt between 1 and 30 mV/us. Less
capacitance on VSS made the release late on a fast ramp (1.06 V at 30 mV/us at tt without CBL,
with eleven copies), and more made it early at ss on the slow one. MLI2N is lvt so that READY
falls again near 0.5 V at ss. A standard device of L 2 um there left READY high down to 0.3 V at
ss, with LOCK already high.

CBL keeps its charge when VOUT falls: released, lk_s sits at the native's pinch-off, near
0.21 V, and only MLE1 drains it, at picoamperes at ss 0 C. A drain therefore empties it once VOUT
has fallen. MLW, a copy of MLP1 at a third of its length fed from READY, carries about ten times
the chain's current (8.8 to 9.9 times at a source-gate voltage of 0.55 V, ff to ss, operating
point) against MLWR, MLE2 at W 1.68 um, which sinks about four fifths of the reference through
MLWS while READY is high. n_w falls, and the inverter MLDP and MLDN, fed from READY, lifts deep,
only while READY is high and the chain carries under a 10th (ff) to a 12th (ss) of the
reference, about half the fifth at which the cell relocks. That happens once VOUT has fallen
with lk_s still charged. MLRA and MLRB then drain lk_s until the chain's current is back at
that level, or to 0 V at the bottom of a fall, where the chain is off, so the cell relocks with
CBL about as empty as on a first rise. MLRB, on READY, holds the drain off while locked, when
deep may be left high. While locked READY also turns off MLWS and takes the inverter's supply,
so the drain adds nothing to the current below the release. Released, n_w sits at VOUT, above
the inverter's supply READY, so the inverter cannot load READY; with MLW fed from READY there
was a second operating point at ff, VOUT 0.98 V, with READY at 0.86 V and the cell drawing
218 nA.

The rerise bench runs the macro less its pump on a rail that rises at 20 mV/us to 1.2 V, stays
300 us, falls at 2 or 6.7 mV/us to 0.35 V or at 10 mV/us to 0 V, waits 200 us and rises again
at 20 mV/us. Before the drain the second trip was 130.9 mV late at ss 0 C, the lock-out
releasing at 1.060 V. With it the second trip is 9.3, 11.4 and 4.8 mV late at tt, ss and ff
(signoff run) and 5.9 to 9.1 mV at the crossings (make crossings), and the second release is
at most 0.870 V. After the fall to 0 V at ss 0 C, with and without res and cap low, READY is
already above VOUT / 2 at 0.5 V on the second rise, so the cell does not lock on that rise and
the trip is the comparator's alone (open, lockout-unlocked-after-zero).

While locked (lock high, ready low), the cell holds:

.. list-table::
   :header-rows: 1

   * - Device
     - Action
   * - MHS, MHS2
     - stage2 low, so pg_n is high
   * - MHP
     - pg_n high directly, so PG is low and MSW is off
   * - MHL, MHL2
     - the floor rail at VSS, which VREF would otherwise have to hold
   * - MHT
     - stage1 high, so M5 is off and nothing fights MHS
   * - MFE
     - the fast tail off, in series below its resistor

On release, ready opens the fast tail at once, and hold (a 1 pF MIM discharged by two lvt
devices of L 20 um in series) lets stage2 go about a microsecond later at ff. Without that
delay the step of the tail current pulled stage1 down before the mirror had followed, and PG
rose for a few hundred nanoseconds and latched through the hysteresis. The main tail is not
held, for the same reason.

.. list-table:: Lock-out figures (schematic; corners from ``signoff run signoff/lentune.toml``, lockout bench, crossings from ``make crossings``)
   :header-rows: 1

   * - Corner
     - release at 1 mV/us (0.7 to 0.92 V)
     - release at 30 mV/us
     - relock
     - hysteresis
     - cell's current at 0.6 V (at most 20 nA)
   * - tt 27 C
     - 0.792 V
     - 0.829 V
     - 0.717 V
     - 75 mV
     - 1.74 nA
   * - ss 0 C
     - 0.731 V
     - 0.863 V
     - none by 0.3 V
     - not measured
     - 0.32 nA
   * - ff 70 C
     - 0.814 V
     - 0.843 V
     - 0.776 V
     - 38 mV
     - 18.9 nA
   * - ss 0 C, res and cap low
     - 0.757 V
     - 0.900 V
     - none by 0.3 V
     - not measured
     - 0.30 nA
   * - ff 70 C, res and cap high
     - 0.814 V
     - 0.828 V
     - 0.776 V
     - 38 mV
     - 18.9 nA
   * - ss 70 C
     - 0.754 V
     - 0.780 V
     - 0.695 V
     - 59 mV
     - 5.09 nA
   * - ff 0 C
     - 0.830 V
     - 0.877 V
     - 0.746 V
     - 84 mV
     - 1.05 nA

The lock-out and the trim driver carry estimated wire loads on every net but the rails, at
about 0.1 fF per um of route: 1 to 4 fF on the lock-out's inner nets, 6 fF on LOCK and HOLD,
15 fF on READY, which runs to the trim driver and the comparator, and 1 to 5 fF on the trim
driver's nets. The corner rows above are with those loads. At ss 0 C the chain carries
picoamperes, and the 4 fF on lk_det, falling at 2 mV/us, delays it enough that LOCK rises only
below 0.45 V and READY is still at 0.45 V when VOUT reaches 0.3 V, so the bench finds no relock
there (it was 0.520 V without the loads), nor at ss 0 C with res and cap low. The lockout bench
takes the relock last and lists it as a measure that may fail, so the other rows are still
judged at ss, and lockout_hysteresis at ss is open (Design failure notes, Lock-out relock lost
at ss with wire loads).

PG stays at or below 0.133 V and VLOAD below 12 mV up to the release at every corner and
crossing. With 20
mismatch samples at tt (``signoff sim signoff/lentune.toml lockout --corner tt``, which runs
the samples of lockout_release_mismatch as well; here from the signoff run) the release lies
between 0.757 and 0.832 V, the release at 30 mV/us between 0.813 and 0.836 V, the relock
between 0.539 and 0.748 V, the hysteresis between 61 and 232 mV and the current at 0.6 V
between 1.60 and 2.06 nA. The release at 30 mV/us comes from a third copy
of the cell in the lockout bench (lockout_release_fast). Its highest figure, 0.900 V at ss 0 C with res and cap low, most likely comes from the balance
above, because CBL follows the MIM corner and the gates do not.

The hold inverter's PMOS MLI3P is lvt so that HOLD follows VOUT from a low level, and 2 um long,
because at W 1 um, L 0.5 um it leaked 25 nA with HOLD low at ff 70 C. Released at 1.0 V the cell draws 2.4 nA at tt and 31 nA at ff 70 C (operating point of the cell alone), most of it
the chain, the reference and the one sink; 0.6 and 8 nA of that are MLWR's sink through MLW. The draw and pgood benches with this cell:

.. list-table:: Draw and power-good figures with the lock-out (``signoff sim signoff/lentune.toml pgood draw --corner tt,ss,ff --samples 0``, schematic)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - draw at 1.0 V (limit 150 nA)
     - 34.9 nA
     - 11.7 nA
     - 126.1 nA
   * - draw with PG low at 0.98 V
     - 131.9 nA
     - 77.0 nA
     - 274.7 nA
   * - trip error at 30 mV/us (limit 30 mV)
     - 15.5 mV
     - 20.4 mV
     - 8.0 mV
   * - trip error at 1 mV/us
     - -1.7 mV
     - -1.0 mV
     - -3.2 mV
   * - ramp lag (limit 10 mV)
     - 17.2 mV
     - 21.4 mV
     - 11.2 mV

With the cell that used nfet_01v8 diodes the same pgood bench gave a trip error of 1.9 mV and a
ramp lag of 5.1 mV at ff (15.3 and 17.0 mV at tt), and its draw bench at ff gave 132.6 nA. The
lock-out added about 6 mV to the trip at 30 mV/us at ff, and the ramp lag missed its limit at
ff as well as at tt and ss.

These two tables were run with the comparator before its switched divider and with the
comparator's own PG pull-down alone. With the present comparator (Power good and limiter,
above) the clean-clone sign-off run of 2026-12-23 gives a release of 0.789, 0.726 and 0.814 V,
0.820, 0.826 and 0.838 V at 30 mV/us, a cell current at 0.6 V of 1.73, 0.27 and 18.9 nA and PG
at most 0.089, 0.151 and 0.152 V below the release at tt, ss and ff, and over its 20 mismatch
samples a release between 0.747 and 0.820 V. PG had reached 0.221 V at ff before MPL held it
(Design failure notes, PG lifted before the lock-out's inverters wake).

Earlier lock-outs
~~~~~~~~~~~~~~~~~

The first cell had one PMOS copy against fractional copies of a wide diode (MLE2 at W 4 um
against MLE3 and MLE4 at W 0.8 um), nfet_01v8 diodes and no balance on lk_p. It released at
0.852 V at tt and 0.848 V at ff, was refused at ss 0 C, at ss 0 C with res and cap low and at
ff 0 C, and only 12 of 20 mismatch samples at tt released and relocked. A DC sweep of that cell
alone (plain ngspice with the kit's corner files) released at 0.722 V at ss 0 C, 0.767 V at tt
and 0.817 V at ff 0 C, so its threshold was sound. What broke it was the current. The reference
carried 18 pA at ss 0 C (172 pA at tt and 2.2 nA at ff 70 C, at VOUT 0.6 V), and the gates of
MLP1, MLP2 and the wide diode MLE1 held lk_p at 0.089 V after the 40 us hold at 0.6 V against
0.139 V at DC. MLP2 then saw 0.51 V of source-gate voltage and released the cell during the
rise. The design failure notes record the attempts between that cell and this one.

Connecting the load
~~~~~~~~~~~~~~~~~~~

VLOAD can carry 50 pF besides the tag's 1 uA. Closing the main switch MSW on an empty VLOAD at
the trip shares the charge of Cout with the load, and without a precharge the ``connect``
bench showed PG rising 8 to 224 times while the load charged (1.5 ms runs at the three
corners). The cell therefore precharges VLOAD through its own device and closes MSW only once
VLOAD has caught up.

The comparator's decision is an inner net, cmp. It drives the hysteresis, the fast tail, the
precharge amplifier and the detector's reset, and the trip rows are measured on it. The PG pin
is a NOR of pg_n and done_n (MOP1 and MOP2 in series from VOUT, MON1 and MON2 to floor), so it
rises only once cmp is high and the latch has closed MSW, and it falls with cmp at the falling
trip. MOL holds the pin at VSS while the lock-out holds LOCK high, as MPL holds cmp.

The precharge path is MPC (pfet_01v8_lvt, W 8 um, L 1 um) in series with MPS, a pfet_01v8
switch like MSW (W 4 um, L 0.15 um) driven from pg_n, so that the lock-out and the comparator
hold it open below the trip as they hold MSW. MPC's gate pc_y is the output of a small amplifier:

* MPA and MPB (lvt, L 1 um) compare the tap with VREF. MPB is 1.2 times as wide as MPA, and with
  cmp high the tap crosses VREF at the falling trip, so the amplifier turns MPC on above about
  0.94 V and off below it. VOUT is held there while the load takes whatever the supply can
  spare, and the falling trip near 0.90 V is never reached.
* The tail is two copies of MT's device in series (about 4 nA at tt). It is switched on by
  MPE1 (cmp) and MPE2 (done_n), so it draws nothing below the trip or once the switch is closed.
* CPY (11 um square, about 0.24 pF) from pc_y to VSS is the dominant pole. MPC's own
  transconductance loads VOUT, so the loop has a single pole at pc_y against Cout.

The detector compares VLOAD with VOUT by ratio, on a bias of its own. MLD, a unit diode
(pfet_01v8_lvt, W 1 um, L 2 um) from VOUT, carries the current of four L 20 um segments of MT's
device in series (MKT1 to MKT4, about 2.2 nA at tt, 0.8 nA at ss and 5.5 nA at ff, half of MT),
switched on by MDE1 (cmp) and MDE2 (done_n) as the amplifier's tail is. MLC copies MLD into the
sink diodes MNK1 and MNK2, MNK2 twice MNK1's width, and MNK4, a copy of MNK1, sinks a third of
that from near. MSN, a copy of MLC, has its source and n-well on VLOAD, so its current falls by
e for every nVt that VLOAD lies below VOUT, and near rises once the gap is below about nVt ln 3.
Its current does not depend on the amplifier's balance, which is far off whenever the tap is
well above VREF: in a strong field the limiter holds VOUT at 1.45 to 1.70 V, and the rail may
sit anywhere up to 2.0 V. The four segments keep the detector's share of the spare current
small while VLOAD charges.

The threshold must stay above what the precharge path (MPC and MPS) drops at the load current,
or MSW never closes and PG never rises. With the 1 Mohm loads that drop is 8.5 to 17.0 mV at
1.0 V (ff to ss), 6.6 to 9.0 mV at 1.14 V and 4.6 to 5.4 mV from 1.45 to 2.0 V (scratch copies
of the connect_samples deck at each corner without MSN, so that MSW never closes). The
threshold falls as VOUT rises, because near must climb further before the latch sets, and
MNK4's current rises with its drain voltage. MLC and MSN are W 2 um, L 4 um, four times MLD's
area at its W/L, and the sink mirror is of W 2 and 4 um at L 4 um: their offsets set the
threshold, while MLD's offset moves both currents alike. The sink's third comes from widening
MNK2 rather than from a third diode, so that no device is added and every device keeps its
place in the fixed-seed draws. In a scratch deck that holds VOUT and brings VLOAD up towards it
at 0.2 mV/us, the threshold is 44.8 mV at tt with VOUT at 1.0 V and 32.6 mV at 2.0 V (34.9 and
23.8 mV at ss, 52.9 and 39.6 mV at ff). Over 20 fixed-seed mismatch draws at tt it is 34.4 to
61.2 mV at 1.0 V and 22.3 to 48.8 mV at 2.0 V, with a sigma of 5.4 mV. Taking that sigma, the
margin over the drop is 6.3 sigma at 1.0 V and 5.1 sigma at 2.0 V at tt, and 3.3 and 3.5 sigma
at ss; the connect_samples deck run with 20 samples at ss, and at ff, connected every copy
(``signoff sim signoff/lentune.toml connect_samples --corner ss --samples 20``). The cell
before had half the sink (nVt ln 2) and unit MLC and MSN: in the same scratch deck its 20 draws
reached down to 4.7 mV at 1.0 V, and at 2.0 V ten lay under the 4.8 mV drop, one of which never
closed.

The detector's output near sets a static latch, reset by cmp, whose output done_n drives MSW's
gate and turns both tails off. MNH holds near low while cmp is low, since the detector carries
no current below the trip; its source is on floor, where pg_n rests once cmp is high, so that it
is off then however far the floor is lifted. CO4 holds done_n at VOUT while VOUT is too low for
the latch to work.

When cmp rises, the fast tail stops. MI3S, a diode-connected lvt device in series with MI3N,
lets fast fall to 0.4 V in about 10 us at tt, 30 us at ss and 3 us at ff instead of 1.5 us,
so that the first stage's mirror follows the tail current down. Without it stage1 swung back
high for about 1 us after the trip and PG fell again.

The connect bench feeds VOUT from a source of constant power that stands for a part that just
meets the specification: at 1.0 V it gives 1.0 uA for the load plus the block's own draw at
1.0 V with PG high, which a first run of the same deck reads from a copy of the limiter and the
power-good block held there (20.6, 6.7 and 89.6 nA at tt, ss and ff). Copy r carries a 1 Mohm
bench resistor and copy c a 1 uA sink, each with 50 pF. The bench prints the time that PG
spends above VOUT / 2 while VLOAD is under 0.9 V (connect_pg_early), and when PG rose against
the comparator's trip and the switch's closing.

.. list-table:: Connect figures (``make connectcurve``, which runs ``signoff sim signoff/lentune.toml connect --corner C --schematic``, 3 ms), resistive / constant-current copy
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - source at 1.0 V
     - 1020.6 nA
     - 1006.7 nA
     - 1089.6 nA
   * - PG edges (limit 1)
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - PG high with VLOAD under 0.9 V (limit 0)
     - 0 / 0 us
     - 0 / 0 us
     - 0 / 0 us
   * - comparator's trip
     - 60 / 60 us
     - 67.5 / 67.5 us
     - 51 / 51 us
   * - PG rises after the trip
     - 113 / 489 us
     - 154.5 / 487.5 us
     - 100.5 / 519 us
   * - PG rises after MSW closes
     - 0 / 0.5 us
     - 0 / 0 us
     - 0 / 0 us
   * - VLOAD and VOUT when PG rises
     - 0.942 and 0.957 / 0.937 and 0.942 V
     - 1.009 and 1.027 / 0.941 and 0.969 V
     - 0.923 and 0.939 / 0.915 and 0.931 V
   * - lowest VOUT after PG rises
     - 0.953 / 0.941 V
     - 1.002 / 0.961 V
     - 0.933 / 0.925 V
   * - final VLOAD (limit 0.9 V)
     - 0.999 / 0.998 V
     - 0.998 / 0.996 V
     - 0.999 / 0.998 V

The samples are 0.5 us apart, so "0.5 us" means the sample after. The run is recorded in
doc/records/connectcurve.txt, thinned to one row every 20 us. With the detector's sink at a
third, MSW closes with VLOAD 5 to 28 mV under VOUT, and the charge that 50 pF then takes from
Cout leaves the lowest VOUT after PG rises up to 13 mV lower than with the sink at half (the
record before: 0.963 / 0.951, 1.002 / 0.974 and 0.944 / 0.936 V); at ff it is 0.925 V, 30 mV
above the falling trip. At the four crossings of the
ranges the same bench gives one edge in each copy, no time with PG early and a final VLOAD of
at least 0.996 V (Crossings).

The ``connect_strong`` bench runs the macro less its pump (limiter, power good, trim driver and
bank at code 15, Cout) in a strong field, where the amplifier is far off balance. Four copies
are fed from empty by a source whose current falls linearly from 20 or 100 uA at 0 V to zero
at 4 V, so that the limiter holds VOUT at its clamp (1.45 to 1.74 V over the corners and
crossings), and six sit on a rail that rises at 0.1 V/us to 1.4, 1.7 or 2.0 V and stays there,
each with 50 pF and a 1 Mohm or 1 uA load. Row connect_strong asks that every copy have MSW
closed and PG high 1 ms after the start. The latest copy connects 41.5, 176 and 21 us after
the start at tt, ss and ff, and 21.5 to 169 us at the crossings (``signoff run
signoff/lentune.toml``, make crossings).

The limiter is a shunt regulator on VOUT. Its knee is a stack of two diodes from VOUT to VSS, M1
(pfet_01v8, W 1 um, L 2 um) and M2 (nfet_01v8, W 4 um, L 2 um). Two repeated copies of M1 mirror
the knee current into a 1.8 Mohm pull-down of nine 200 kohm segments of high-resistance poly,
and the shunt M11 (nfet_g5v0d10v5, W 4 um, L 0.5 um) turns on once the mirror has lifted its
gate to threshold. Below the knee the shunt is off, and the cell draws only the leakage of the
stack and the mirror.

At 0 dBm the largest voltage on any 1.8 V device is across the bit-3 output pfet of
lentune_trimdrv (XMPO3), from its source on VOUT to its drain on G3. With the bank at code 7, G3
is an off gate held low by a small nfet, and the RF on the eight bit-3 plates couples into it
through the switches' gate overlap, so G3 swings from -0.16 to +0.21 V at ss 0 C. The stress is
therefore the clamp voltage plus 0.13 to 0.18 V at every corner, and the first limiter, which
clamped at 1.80 V at ss 0 C with res and cap low, gave 1.964 V there. Its clamp spread 0.37 V
between that corner and ff 70 C with res and cap high. The 5 V pfet diode of its knee took 0.26
V of that and the nfet diode 0.12 V. The knee current widened both, because at the slow cold
corner the poly is 19 % below typical and the shunt's threshold is high, so the knee has to
carry 1.8 times the current that it carries at the fast hot one.

The knee and mirror pfets are now thin-oxide devices at L 2 um, whose source-gate voltage at a
fixed current moves 0.14 V between those corners against 0.22 V for the 5 V device, and the
pull-down rose from 1.2 to 1.8 Mohm so that the knee runs at a lower current density. M2 was
widened from 1.5 to 4 um to bring the fast hot clamp back to where it was, which keeps the
lowest off plate at ff as it was. The shunt was narrowed from 10 to 4 um, because at 1.8 Mohm
the pole at its gate would otherwise sit near the loop's crossover. With 300 uA it still holds
VOUT between 1.62 and 1.80 V over the seven corners (the first limiter between 1.49 and 1.85 V,
DC sweeps of the cell alone). The poly segments lie on an n-well tied to VOUT, so their own
capacitance feeds VOUT forward to the gate instead of loading it, which is worth about 5 degrees
of phase margin. The clamp now spreads 0.29 V instead of 0.37 V, the slow cold clamp is 80 mV
lower, and the limiter's leak at 1.0 V and ff 70 C fell from 16.3 to 13.1 nA (4.9 nA at 0.9 V,
against 6.0 nA before).

.. list-table:: Limiter at 0 dBm (``signoff sim signoff/lentune.toml limit --corner C`` for tt, ss and ff, extracted pump and bank; ``signoff sim crossings/lentune.toml limit --corner C`` for the crossings, schematic)
   :header-rows: 1

   * - Corner
     - clamp (limiter_budget, at most 1.9 V)
     - largest 1.8 V device voltage (device_stress, at most 1.95 V)
     - lowest off plate (off_plate, at least 0 V)
     - clamp before
     - device voltage before
   * - tt 27 C
     - 1.597 V
     - 1.730 V
     - 0.260 V
     - 1.636 V
     - 1.770 V
   * - ss 0 C, res and cap high
     - 1.688 V
     - 1.822 V
     - 0.407 V
     - 1.766 V
     - 1.902 V
   * - ff 70 C, res and cap low
     - 1.465 V
     - 1.590 V
     - 0.165 V
     - 1.466 V
     - 1.590 V
   * - ss_cold_low (ss 0 C, res and cap low)
     - 1.721 V
     - 1.881 V
     - 0.495 V
     - 1.800 V
     - 1.964 V
   * - ff_hot_high (ff 70 C, res and cap high)
     - 1.427 V
     - 1.595 V
     - 0.063 V
     - 1.428 V
     - 1.596 V
   * - ss_hot (ss 70 C)
     - 1.528 V
     - 1.706 V
     - 0.224 V
     - 1.605 V
     - 1.786 V
   * - ff_cold (ff 0 C)
     - 1.624 V
     - 1.781 V
     - 0.238 V
     - 1.625 V
     - 1.782 V

The device voltage is the bit-3 pfet's at every corner (``benches/stress.py`` names it), and
VOUT moves by at most 5 uV between the two halves of the last microsecond. The figures before are those of the
first limiter, from the results table and the crossing record.

.. list-table:: Power-good and draw figures (``signoff sim signoff/lentune.toml pgood|draw --corner C``, schematic)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - rising trip error at 30 mV/us (limit 30 mV)
     - 15.2 mV
     - 14.9 mV
     - 2.9 mV
   * - rising trip error at 1 mV/us
     - -1.4 mV
     - -0.9 mV
     - -2.4 mV
   * - ramp lag (limit 10 mV)
     - 16.7 mV
     - 15.8 mV
     - 5.2 mV
   * - falling trip
     - 0.906 V
     - 0.899 V
     - 0.901 V
   * - switch drop at 0.95 V, about 0.95 uA
     - 3.0 mV
     - 5.7 mV
     - 1.9 mV
   * - highest PG / VLOAD below 0.9 V
     - 34 / 0.5 mV
     - 51 / 0.4 mV
     - 30 / 11 mV
   * - VREF current (limit 1 nA)
     - 2.53 nA
     - 1.75 nA
     - 4.03 nA
   * - draw with PG high at 1.0 V (limit 150 nA)
     - 34.0 nA
     - 11.8 nA
     - 136.2 nA
   * - comparator's share
     - 32.7 nA
     - 11.7 nA
     - 119.9 nA
   * - draw with PG low at 0.98 V
     - 130.7 nA
     - 76.9 nA
     - 282.8 nA

The trip with mismatch (``--samples 20`` at tt) spans 5.7 to 27.2 mV.

Drawn trim bank
---------------

The bank is drawn by ``layout/lentune_bank.tcl`` with the PDK's Magic device generators, and
``make layout`` writes ``build/layout/lentune_bank.gds``. The cell is 115.3 um by 29.7 um
(3421 um2 by the LVS figure). Its 15 unit cells and two dummies stand in one row of 17 slots at
a 6.0 um pitch, with the fixed MIM at the right end. Every slot is the same column, from top to
bottom:

.. code-block:: text

   metal4 RF strap    ==================================================
   unit MIM 3.53 um   bottom plates (c1) merged into one RF plate, top plate (c0) = plate node
   divider MIM 2.87   top plate (c0) = plate node, bottom plates merged into one VSS plate
   plate stack        metal4 to metal2, then metal2 down over the switch to the hold device
   switch             nfet_01v8 12 um, 2 fingers, L 0.15 um, own p-tap ring
   hold device        pfet_01v8 0.42/1 um, own n-well on VOUT
   metal2 straps      VSS, VOUT, VPLATE, TRIM3, TRIM2, TRIM1, TRIM0

The slot map gives the bit of each unit, with D for a dummy:

.. code-block:: text

   slot   0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16
   bit    D  3  2  3  1  3  2  3  0  3  2  3  1  3  2  3  D   Cfix

Every bit is mirror-symmetric about slot 8, so every bit has its centroid there and a linear
gradient along the row (MIM density, oxide thickness) changes each bit by the same fraction.
A gradient across the row is common to all slots. The interleaving also spreads the MSB over the
whole row, so a quadratic gradient leaves a smaller error than it would with the bits in blocks.

The dummies at slots 0 and 16 are full slots. Their unit MIM is shorted to its own bottom plate
(RF), and their divider, switch and hold device have every terminal on VSS, so LVS drops them
as shorted dummies. The schematic has no dummies. Each bit's gates, switch and hold device
alike, hang on one metal2 strap (TRIM0 to TRIM3) that runs the length of the row, so a driver
stage can later be put in front of each strap. Every switch has its own p-tap ring, and every
hold device lies within 2 um of one, which meets LU.2 of Magic's full rules.

Each plate carries a metal2 label with its schematic name (p3_0 to p3_7, p2_0 to p2_3, p1_0,
p1_1 and p0_0), so that testbenches probe it by that name in the extracted netlist. The slot map
in the script lists these names beside the bits.

At L 0.15 um the switch's two gate contacts sit at opposite ends of the fingers. They are joined
by a metal1 loop on the right of the device, which also carries the gate down to its strap. The
sources are tied to the p-tap ring in local interconnect.

Bank testbench
~~~~~~~~~~~~~~

The ``bank_steps`` testbench (``benches/bank_steps.sp``, figures from ``benches/bank_steps.py``)
drives RF with a 900 MHz AC source, holds VOUT at 1.0 V and VPLATE at 0.625 V, straps each trim
pin to VOUT or VSS through 100 ohm, and steps through the 16 codes by ``alterparam``. It prints
the capacitance of every code (``cap_ff``), the mean step (``lsb_ff``), the worst step
nonlinearity ``dnl_lsb``, the largest of |step(k) / mean step - 1| over the 15 steps, and the
mean step as a share of the code-7 capacitance plus 91.8 fF of pump input capacitance
(``lsb_share_pct``). The pump figure is the trim bench's at tt on the schematic.

The row ``bank_dnl`` in ``signoff/lentune_bank.toml`` holds ``dnl_lsb`` to at most 0.25 LSB at
every corner. The design LSB is 2.2 to 2.4% of the match capacitance, and the step budget is 3%,
so a step 0.25 LSB longer than an LSB of 2.4% reaches the budget (3 / 2.4 = 1.25).

.. list-table:: ``bank_steps``, extracted layout (``signoff sim signoff/lentune_bank.toml bank_steps --corner tt``, and ss, ff; ``--schematic`` for the schematic)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - rising trip error at 30 mV/us
     - 15.4 mV
     - 19.8 mV
     - 1.9 mV
   * - rising trip error at 1 mV/us
     - -1.7 mV
     - -1.0 mV
     - -3.2 mV
   * - ramp lag (limit 10 mV)
     - 17.1 mV
     - 20.8 mV
     - 5.1 mV
   * - falling trip
     - 0.907 V
     - 0.903 V
     - 0.902 V
   * - largest current from VREF (limit 1 nA)
     - 2.53 nA
     - 1.78 nA
     - 3.38 nA
   * - draw with PG high at 1.0 V
     - 34.3 nA
     - 11.8 nA
     - 129.4 nA
   * - limiter share
     - 1.9 nA
     - 0.36 nA
     - 13.1 nA
   * - comparator share
     - 32.4 nA
     - 11.5 nA
     - 116.2 nA
   * - draw with PG low at 0.98 V
     - 131 nA
     - 77 nA
     - 279 nA

With 20 mismatch samples at tt the rising trip error lies between 6.8 and 27.9 mV
(``--samples 20``). The ramp lag and the VREF current are worse than before the lock-out
(12.5 and 14.9 mV, 1.14 and 1.56 nA), because the fast tail is smaller at tt and ss and the
tail switching at the release kicks VREF through the gates of MT and MTF. The draw with PG
high at ff 70 C grew from 103 nA to 133 nA, most of it from the lock-out's hold devices and
reference. The load precharge of the architecture is not in the cell yet.

The limiter's loop is shown stable by the ``loop`` bench. The pump at 0 dBm is taken as a
source of constant power, so at the limit bench's settled point (V, I) its Norton resistance is
V / I and it delivers 2 I into a short. The loop is opened at the shunt's transconductance
(Bode's return ratio, from one AC run through a series test source). The three corners' points
(1.465 V and 22.3 uA at ff, 1.597 V and 23.2 uA at tt, 1.688 V and 20.0 uA at ss, each current
from an operating point of the limiter alone at that voltage and corner) are each run at every
corner, and the worst margin is the figure: 59.0 degrees at tt, 55.2 at ss and 64.8 at ff, with
crossovers near 1.9 to 2.1 MHz (``signoff sim signoff/lentune.toml loop --corner C
--schematic``). At the crossings the margin is 59.7 degrees at ss_cold_low, 60.6 at
ff_hot_high, 62.6 at ss_hot and 56.3 at ff_cold (``signoff sim crossings/lentune.toml loop
--corner C``). The first limiter gave 61.0, 57.6 and 66.2 degrees at tt, ss and ff.

Drawn pump
----------

The pump ``lentune_rect`` is drawn by ``layout/lentune_rect.tcl`` with the kit's Magic device
generators, and ``make layout`` writes ``build/layout/lentune_rect.gds``. The cell is 150.7 um
by 40.2 um (6,057 um2). The eight RF-coupled capacitors (C1, C3 to C15) form the top row and
the seven VSS-coupled ones (C2 to C14) the bottom row, offset by half a pitch of 19 um. The 16
diodes run in ladder order along the strip between the rows, each in its own guard ring, which
is its p-tap. The two diodes of a doubler sit 2 um either side of their RF-coupled node, so
that node has only 3.4 um of met1. The schematic has 15 coupling capacitors, because the
last stage charges Cout directly.

.. image:: lentune_rect.png
   :width: 100%

The picture is made by ``$PYTHON_EXE doc/layout_png.py lentune_rect`` after ``make layout``.

.. list-table:: Layers of each net
   :header-rows: 1

   * - Net
     - Layers
   * - RF
     - met3 sheet over the top row, which joins the bottom plates of the RF-coupled capacitors
   * - n1, n3 to n15 (RF-coupled)
     - MIM top plate (capm, met4), a 5 um met4 strap down to a via stack, 3.4 um of met1
       between the doubler's two diodes
   * - n2 to n14, VPLATE (n10)
     - MIM top plate (capm, met4), a 5 um met4 strap up to a via stack, 14 um of met1 between
       the diodes of neighbouring doublers
   * - VSS
     - met3 sheet over the bottom row, met1 rail on the guard rings, six met1 to met3 stacks
   * - VOUT
     - met1 at the last diode

The ladder nodes leave the plates on met4 only. A met5 strap would not lower their capacitance
to substrate: with the kit's extraction coefficients a 5 um strap at met5's minimum width of
1.6 um has about 0.56 fF, against 0.46 fF for the 0.8 um met4 strap.

The configuration ``signoff/lentune_rect.toml`` judges the drawn cell (DRC in KLayout and in
Magic's full rules, LVS, extraction) and holds its one row, the capacitive divider. The bench
``benches/rect_divider.sp`` drives RF with 1 V at 900 MHz and holds VOUT at 1.0 V, and each
ladder node is held at its ideal voltage (k/16 V) through a 1 H choke. We hold VOUT at 1.0 V
rather than 0 V because every held bench runs there, so the junctions see the bias that they
have when the pump is judged. For each RF-coupled node the bench reads alpha, the ratio of the
node's AC voltage to RF, and repeats the run with a 100 fF test capacitor on the node. The
drop in alpha gives the node's coupling capacitance C_AC, and C_par = C_AC (1/alpha - 1) is its
capacitance to everything but RF. The row takes the worst alpha, which must be at least 95%.

.. list-table:: Extracted pump, alpha and C_par of each RF-coupled node
   (``signoff sim signoff/lentune_rect.toml rect_divider --corner tt``, and ss, ff)
   :header-rows: 1

   * - Node
     - tt alpha
     - tt C_par
     - ss alpha
     - ss C_par
     - ff alpha
     - ff C_par
   * - n1
     - 99.20 %
     - 4.30 fF
     - 99.29 %
     - 4.24 fF
     - 99.03 %
     - 4.61 fF
   * - n3
     - 99.30 %
     - 3.75 fF
     - 99.39 %
     - 3.68 fF
     - 99.12 %
     - 4.20 fF
   * - n5
     - 99.31 %
     - 3.70 fF
     - 99.39 %
     - 3.65 fF
     - 99.14 %
     - 4.08 fF
   * - n7
     - 99.32 %
     - 3.66 fF
     - 99.40 %
     - 3.63 fF
     - 99.16 %
     - 3.98 fF
   * - n9
     - 99.32 %
     - 3.63 fF
     - 99.40 %
     - 3.61 fF
     - 99.18 %
     - 3.89 fF
   * - n11
     - 99.33 %
     - 3.61 fF
     - 99.40 %
     - 3.59 fF
     - 99.20 %
     - 3.82 fF
   * - n13
     - 99.33 %
     - 3.59 fF
     - 99.41 %
     - 3.57 fF
     - 99.21 %
     - 3.76 fF
   * - n15
     - 99.34 %
     - 3.56 fF
     - 99.41 %
     - 3.54 fF
     - 99.23 %
     - 3.65 fF

The empty pump at start-up, with VOUT and every ladder node at 0 V, has its junctions at zero
bias. A copy of the ff run's deck with those sources set to 0 V, run directly in ngspice, gave a
worst alpha of 98.94 % and C_par up to 5.05 fF, so the row's margin holds there too.

The worst node is n1, whose neighbour M1 has its drain, gate and guard ring on VSS. Of its
4.3 fF at tt, 3.2 fF is wiring and the rest is the diodes. The same bench on the schematic
(``--schematic``) gives C_par of 0.84 to 1.49 fF and a worst alpha of 99.79, 99.83 and 99.67 %
at tt, ss and ff.

Extraction adds 23 to 24 fF between the plates of every capacitor. The divider bench reads a
coupling capacitance of 532.7, 598.0 and 471.4 fF at tt, ss and ff on the extracted pump,
against 508.8, 574.1 and 447.4 fF on the schematic (4.2 to 5.4% more). The extracted netlist
carries the kit's MIM device at its full value plus a wiring capacitor of 22.9 fF (n1) or 24.0 fF
(every other node) from each top plate's net to its bottom plate's net. That is Magic's met4-over-met3 overlap coefficient
(84 aF/um2) over the 237 um2 of top-plate met4 plus its fringe, counted again although the MIM
model already holds the plate capacitance, so the extracted pump couples about 4.7% too much.
Without it the worst alpha would be 0.04 points lower.

With the pump extracted in the macro (``[[cell]]`` with its ``layout`` in the macro's
configuration, capacitance only), ``signoff sim signoff/lentune.toml main --corner tt`` gives
main.iout_ua = 1.818 uA and S11 = -13.7 dB at the centre code, against 1.776 uA on the schematic
with its estimated wire loads. The schematic without those loads gives 1.715 uA and -7.4 dB,
because it also loses the 70 fF estimated on RF. The macro's configuration must therefore
carry the pump's layout key from now on. One 300-cycle run of that deck took 5.7 s of analysis and 6.3 s in all
(one ngspice thread, tt).

The trim bench with the pump extracted (``signoff sim signoff/lentune.toml trim --corner tt``,
and ss, ff) moves the rows as below. The schematic figures are those of the last full sign-off
run, with the estimated wire loads.

.. list-table:: ``trim`` bench at the code that the search picks, extracted pump against schematic
   :header-rows: 1

   * - Corner
     - Code
     - trim.iout_ua
     - trim.s11_db
     - trim.cover_low_pct
     - trim.cover_high_pct
   * - tt 27 C
     - 5
     - 1.913 (1.895)
     - -10.67 (-12.36)
     - 20.84 (18.39)
     - 12.76 (15.21)
   * - ss 0 C
     - 0
     - 2.123 (2.126)
     - -9.41 (-11.3)
     - 11.95 (9.50)
     - 27.56 (30.01)
   * - ff 70 C
     - 11
     - 0.406 (0.414)
     - -9.76 (-9.41)
     - 27.79 (25.4)
     - 0.68 (3.05)

The 70 fF estimated on RF was high, because the extracted bottom plates and RF sheet have 44 fF
to VSS. The capacitance at every code is therefore lower against the resonance, and at ff with cap low
the top code now only just reaches it. The bank's layout should keep or add capacitance at its top
code.

Power budget at ff 70 C
-----------------------

The worst corner is short of the 1.0 uA row, so we measured where the available power goes
there. The ``budget`` bench (``make budget``, which runs ``signoff sim signoff/lentune.toml
budget --corner ff --schematic`` with ``BUDGET_CODE=9``) builds the macro from its cells with
zero-volt probes at the pump's RF and output pins, the bank's RF pin and the supplies of the
limiter and the comparator. It runs 2,400 unbroken cycles from the ideal ladder at the trim
code of ff (code 9), VOUT held at 1.0 V, and averages the last 100 (remaining error 1.2 nA).
Each diode's channel current is signed by its own anode-to-cathode voltage, because the model
reports it as a magnitude; signed that way, every diode's mean equals the pump's output current
to within 0.5 %.

The run was made on the schematics as they stood before the pump and the bank were drawn
(with their estimated wire loads and the bank's first fixed capacitor), because the bench reads
the diodes' currents by their schematic names. The schematics alone now sit below resonance,
since the bank was re-centred on its extracted capacitance (Schematic against extracted), so
the budget has not been repeated on them.

.. list-table:: Where -14 dBm (39.8 uW) goes at ff 70 C, code 9, schematic
   :header-rows: 1

   * - Destination
     - Power (uW)
     - Share
   * - reflected at the fundamental
     - 4.56
     - 11.5 %
   * - reflected at harmonics
     - 0.0001
     - 0.0 %
   * - inductor series loss (Q 8)
     - 13.33
     - 33.5 %
   * - trim bank
     - 1.20
     - 3.0 %
   * - pump diodes
     - 20.14
     - 50.6 %
   * - limiter
     - 0.016
     - 0.04 %
   * - power good
     - 0.087
     - 0.22 %
   * - delivered into VOUT
     - 0.473
     - 1.19 %

The pump takes 20.7 uW at its input and turns out 0.576 uA gross, so even with no draw at all
the part would deliver 0.58 uA. The diodes lose the rest because they conduct backwards for
most of each cycle: the reverse current, averaged over a cycle, is 3.7 uA in the first stage
and 1.9 uA in the last against the 0.58 uA that flows forward on balance, 6.5 to 12.8 times
the net current. That is the native device's threshold of about -0.29 V at ff 70 C, which the
diode characterisation above shows as 8.2 uA of leakage at -0.2 V. Our own blocks now take
0.10 uA (17 % of the gross current), the bank 3 % of the power and the match's inductor a third
of it, a loss set by the inductor's Q and the reactance that the pump's input resistance needs.

The same bench at ff with code 15 and VOUT held at 0.65 V (the lowest point of the rise sweep
before the comparator change) gave the bank 21 % of the power and the power-good cell 0.36 uA,
against a gross pump output of 0.31 uA, so the net current was -0.05 uA there.

How far the diode alone leaves ff: the bound is the gross 0.58 uA at code 9, 42 % under the
row, and the method above, fed with the ff fit, asks for -12.1 dBm for 1.2 uA with an ideal
match. Neither a wider or narrower device nor a different stage count closes it (Design failure
notes, Delivered current short at ff 70 C), so vout_14dbm at ff stays on the open list with its
best figure.

   * - dnl_lsb, extracted
     - 0.0055
     - 0.0049
     - 0.0063
   * - dnl_lsb, schematic
     - 0.0003
     - 0.0002
     - 0.0005
   * - lsb_ff, extracted
     - 14.01
     - 16.55
     - 11.70
   * - lsb_ff, schematic
     - 13.87
     - 16.44
     - 11.51
   * - lsb_share_pct, extracted
     - 2.24
     - 2.37
     - 2.10

``signoff run signoff/lentune_bank.toml`` passes DRC (KLayout and Magic's full rules), LVS
(61 devices and 8 ports) and ``bank_dnl`` at the same figures. On the extracted layout the
steps from code 0 to 7 are 14.09 fF at tt and those from 7 to 15 are 13.94 fF. Every unit of
bits 0 to 2 stands between two bit-3 units and its plate couples to theirs by 0.16 fF, so it
adds 1% less once bit 3 has grounded its neighbours.

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted bank carries 58 to 61 fF more than its schematic at every code and corner. The
last column removes from the extracted netlist the capacitance that Magic puts between the two
plates of a lone MIM, where capm lies between metal4 and metal3 and the plate is therefore
counted twice (see below).

.. list-table:: Bank capacitance at tt in fF (``bank_steps``, schematic and extracted)
   :header-rows: 1

   * - Code
     - Schematic
     - Extracted
     - Difference
     - Extracted less the double count
   * - 0
     - 376.8
     - 435.1
     - +58.3
     - 417.8
   * - 1
     - 390.6
     - 449.2
     - +58.6
     - 431.1
   * - 2
     - 404.5
     - 463.3
     - +58.8
     - 444.4
   * - 3
     - 418.4
     - 477.4
     - +59.0
     - 457.7
   * - 4
     - 432.2
     - 491.5
     - +59.2
     - 471.0
   * - 5
     - 446.1
     - 505.6
     - +59.4
     - 484.3
   * - 6
     - 460.0
     - 519.6
     - +59.7
     - 497.6
   * - 7
     - 473.8
     - 533.7
     - +59.9
     - 510.9
   * - 8
     - 487.7
     - 547.7
     - +60.0
     - 524.1
   * - 9
     - 501.6
     - 561.6
     - +60.0
     - 537.2
   * - 10
     - 515.4
     - 575.6
     - +60.1
     - 550.4
   * - 11
     - 529.3
     - 589.5
     - +60.2
     - 563.6
   * - 12
     - 543.2
     - 603.4
     - +60.3
     - 576.7
   * - 13
     - 557.0
     - 617.4
     - +60.3
     - 589.9
   * - 14
     - 570.9
     - 631.3
     - +60.4
     - 603.0
   * - 15
     - 584.8
     - 645.3
     - +60.5
     - 616.2

At ss the extracted bank runs from 491.3 to 739.6 fF against 432.4 to 679.0 fF, and at ff from
384.1 to 559.5 fF against 326.4 to 499.1 fF.

A lone MIM extracted with the same Magic settings as the sign-off's shows a capacitance between
its own plates on top of the device: 1.39 fF on the 3.53 um unit (5.0%), 0.96 fF on the
2.87 um divider (5.2%) and 8.31 fF on the 9.32 um fixed MIM (4.6%). The device model already
holds the whole plate capacitance, so we take these as counted twice. They raise the extracted
LSB by 6% (14.01 against 13.22 fF at tt) and the bank by 17 fF at code 0 and 29 fF at code 15.
The rest of the difference is real wiring: 23 fF from RF to VSS (the RF plate and strap), and
about 0.6 fF from RF and 3.5 fF from VSS to each unit's plate. The rows simulate Magic's netlist
as it is, so their bank is slightly heavier, and its steps slightly larger, than the layout's.

The fixed MIM was first drawn at the schematic's 10.12 um. The extracted bank then sat 60 fF
above the schematic's, the trim bench picked code 0 at tt, and the cover at the low end at ss
fell to 0.6%. The fixed MIM is now 9.32 um (34 fF less at tt), which splits the margin between
the low end at ss and the high end at ff. Resonance at tt now falls near code 6.6.

.. list-table:: ``trim`` bench with the drawn bank (``signoff sim signoff/lentune.toml trim --corner tt`` with the bank's layout key, and ss, ff)
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, 10.12 um, tt
     - Extracted, tt
     - Extracted, ss
     - Extracted, ff
   * - code
     - 5
     - 0
     - 3
     - 0
     - 6
   * - iout_ua
     - 1.894
     - 1.963
     - 1.927
     - 2.120
     - 0.427
   * - s11_db
     - -11.79
     - -10.78
     - -11.77
     - -14.39
     - -8.94
   * - cover_low_pct
     - 19.2
     - 9.60
     - 14.91
     - 6.56
     - 21.4
   * - cover_high_pct
     - 14.4
     - 24.35
     - 19.03
     - 33.23
     - 7.49
   * - step_pct, largest
     - 2.24
     - 2.276
     - 2.276
     - 2.665
     - 1.939

The schematic column has the 10.12 um fixed MIM and no wire loads. On the extracted bank the
steps from code 0 to 7 are 2.275 to 2.276% at tt and the steps from code 7 to 15 are 2.252%.
Without the double count the cover at the high end at ff would be about 4.8 points smaller
(2.7%), and the low end at ss about 2.8 points larger.

Fixed MIM against the double count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run with the 9.32 um fixed MIM the extracted cover at the high end at ff read
5.36%, but 29 fF of the bank's capacitance at code 15, 4.8 points of the match capacitance, is
the double count, so the layout itself reached only about 0.6% above resonance. The trim bench
now also gives cover and step less the double count (Trim, Cover and step without the double
count), and the rows ask for 2% at both ends. The fixed MIM is now 9.72 um, 7.6 um2 more plate
than 9.32 um or about 15 fF at nominal. The extracted bank now runs from 451.2 to 661.4 fF at
tt (433.3 to 631.6 fF less the double count), 509.3 to 757.6 fF at ss and 398.3 to 573.8 fF at
ff.

.. list-table:: ``trim`` with the 9.72 um fixed MIM (``signoff sim signoff/lentune.toml trim --corner tt``, and ss, ff)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - code
     - 1
     - 0
     - 8
   * - iout_ua
     - 1.981
     - 2.149
     - 0.530
   * - s11_db
     - -9.31
     - -16.16
     - -10.22
   * - cover_low_pct, extracted
     - 14.29
     - 5.30
     - 21.22
   * - cover_high_pct, extracted
     - 19.66
     - 34.49
     - 7.69
   * - cover_low_true_pct
     - 17.19
     - 8.17
     - 24.16
   * - cover_high_true_pct
     - 14.85
     - 29.72
     - 2.82
   * - step_pct, largest
     - 2.276
     - 2.665
     - 1.940
   * - step_true_pct, largest
     - 2.148
     - 2.539
     - 1.811
   * - pretrip_ua
     - 1.883
     - 2.107
     - 0.344
   * - bank_loss_ratio
     - 75.76
     - 1602
     - 21.25

The double count removed from the bank at code 15 is 29.7 to 29.8 fF, and the pump's input
capacitance changes by less than 0.2 fF without it. Less the double count the layout's
resonance at tt lies near code 8. In the sign-off run the search picks code 2 at tt (1.984 uA,
S11 -10.73 dB) and code 7 at ff (0.521 uA, against 0.504 uA at code 8 with the smaller
capacitor, S11 -9.47 dB), the peak of the settled trim curve (Trim, Trim curve). At ss it still
ends at code 0, now 5.2 points of extracted cover (8.1 less the double count) from resonance,
with 2.139 uA against 2.164 uA before. The range moved away from the ss peak, not toward it.
``signoff run signoff/lentune_bank.toml`` passes with ``bank_dnl`` at 0.0055, 0.0049 and 0.0063
LSB and the LSB unchanged at 14.01, 16.55 and 11.70 fF.

The other benches that load the bank were run again with the 9.72 um fixed MIM
(``signoff sim signoff/lentune.toml BENCH --corner C``). Every row that held still holds
except the stretch row ``main_corners`` at ss, where the main bench at code 7 now reads
1.179 uA against 1.296 uA and the 1.2 uA aim (Design failure notes, Cover at ff resting on the
double count).

.. list-table:: Other benches with the 9.72 um fixed MIM (before, from the last sign-off run)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - main.iout_ua, code 7
     - 1.776 (1.826)
     - 1.179 (1.296)
     - 0.706 (0.690)
   * - main.iout_ua, worst of 10 mismatch samples
     - 1.621 (1.669)
     -
     -
   * - main.iout_ua at -17 dBm (stretch)
     - 0.644 (0.676)
     -
     -
   * - main.pce_pct at -10 dBm (stretch)
     - 4.437 (4.52)
     -
     -
   * - rise.inet_ua, lowest point
     - 1.041 (1.131)
     - 0.462 (0.523)
     - 0.094 (0.137)
   * - limit.vout_max_v
     - 1.597 (1.597)
     - 1.688 (1.688)
     - 1.465 (1.465)
   * - limit.vdev_max_v
     - 1.729 (1.73)
     - 1.819 (1.822)
     - 1.590 (1.59)
   * - limit.offplate_min_v
     - 0.262 (0.260)
     - 0.425 (0.406)
     - 0.160 (0.165)

The lowest rise point at ff is 0.094 uA at 0.80 V, with 0.287 and 0.246 uA at 0.85 and 0.90 V.

The other testbenches that load the bank were run once with its layout key in place. The main
testbench at tt (``signoff sim signoff/lentune.toml main --corner tt``, code 7) delivers
1.714 uA with S11 at -17.1 dB, and 1.468 uA in its worst mismatch sample. The 0 dBm testbench
(``signoff sim signoff/lentune.toml limit --corner tt``, and ss, ff) gives:

.. list-table:: ``limit`` with the drawn bank
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - vout_max_v
     - 1.634
     - 1.763
     - 1.463
   * - vdev_max_v
     - 1.722
     - 1.852
     - 1.546
   * - offplate_min_v
     - 0.233
     - 0.433
     - 0.095

On the way up
-------------

Below the trip the bank's switch gates once followed VOUT through the trim pins, so each
switch passed slowly through its lossy half-on range. ``make rise`` holds VOUT at 0.3 to 0.9 V
in 50 mV steps with every trim pin on VOUT (code 15, the highest code), PG low, -14 dBm, and
prints the net current into VOUT (``signoff sim signoff/lentune.toml rise_sweep --corner C``,
pump and bank extracted). With the gates on VOUT and no lock-out in the comparator the net current at
ff fell to -0.021 uA at 0.65 V and came back to 0.18 uA at 0.8 V; with the gates held at 0
(``RISE_CODE=0``) the same points gave 0.65, 0.54 and 0.45 uA at 0.6, 0.65 and 0.7 V. The
gates are now each trim pin and the lock-out's READY (lentune_trimdrv), and the comparator's
fast tail is off until the release.

.. list-table:: Net current into VOUT on the way up, code 15, uA (make rise)
   :header-rows: 1

   * - VOUT (V)
     - tt
     - ss
     - ff
   * - 0.30
     - 2.753
     - 3.06
     - 1.504
   * - 0.35
     - 2.722
     - 3.051
     - 1.395
   * - 0.40
     - 2.671
     - 3.015
     - 1.295
   * - 0.45
     - 2.612
     - 2.963
     - 1.196
   * - 0.50
     - 2.55
     - 2.902
     - 1.107
   * - 0.55
     - 2.488
     - 2.836
     - 1.017
   * - 0.60
     - 2.428
     - 2.767
     - 0.9334
   * - 0.65
     - 2.367
     - 2.697
     - 0.8422
   * - 0.70
     - 2.301
     - 0.9198
     - 0.7576
   * - 0.75
     - 2.238
     - 0.7371
     - 0.6739
   * - 0.80
     - 1.234
     - 0.6969
     - 0.5907
   * - 0.85
     - 1.203
     - 0.685
     - 0.3208
   * - 0.90
     - 1.174
     - 0.6561
     - 0.2751

The bank closes where each corner's lock-out releases in this held run (between 0.75 and 0.8 V
at tt, 0.65 and 0.7 V at ss and 0.8 and 0.85 V at ff), and the net current stays positive at
every point. The least current lies at 0.9 V at every corner, so CI's row ``rise`` holds
0.8, 0.85 and 0.9 V at each corner.

One transient of the whole macro from empty shows the same rise at tt (``make startup``,
``signoff sim signoff/lentune.toml startup_long --corner tt``, recorded in
``doc/records/startup.txt``). It runs at -14 dBm with the load off and the trim straps at code 1,
the tt trim code, with the pump and the bank extracted. VOUT passes 0.5 V at 17.85 us and 0.9 V
at 36.17 us, and READY rises near 32 us at 0.82 V. From 0.1 to 0.8 V the rise averages 2.4 uA
into the 100 pF, as the held points above give. The solver runs at reltol 1e-5, vntol 1e-10
and abstol 1e-15, because at the default tolerances the bank's weakly held switch gates drifted
to 0.7 V while VOUT was below 0.55 V and slowed the rise. The run is 108.5 units of 300 cycles,
and it took 55 minutes on one thread while other runs shared the machine.


Crossings
---------

``make crossings`` runs each block's shortest bench once at ss 0 C with res and cap low, ff 70 C
with res and cap high, ss 70 C and ff 0 C, and the draw bench at VOUT 0.9 and 2.0 V at tt, ss
and ff; the pgood bench's own ramp already reaches 2.0 V. The figures are in
``doc/crossings.rst``. The pump's divider (99.76 % worst), the bank's steps (0.0004 LSB
worst), the limiter's phase margin (56.3 degrees worst), the trip (within 11.4 mV), the device
voltage at 0 dBm (1.878 V worst) and the lock-out's release (0.754 to 0.830 V at 1 mV/us, up to
0.892 V on the fast ramp) hold at every crossing, on the schematics. In every connect run PG
rises once, never while VLOAD is under 0.9 V, and VLOAD ends at 0.996 V or more.

At ss 0 C with res and cap low the lock-out finds no relock by 0.3 V, as at the ss corner, so
its hysteresis is not measured there (open list, lockout_hysteresis). The ramp lag reaches
13.3 mV at ff 0 C, within the tolerance of the trip itself but beyond the 10 mV of the open
row pg_lag.

Three cases were mended after earlier runs of the same target. The device voltage at 0 dBm
reached 1.964 V at ss 0 C with res and cap low, with VOUT clamped at 1.80 V, until the
limiter's knee was made to spread less (Power good and limiter, above). The first lock-out's
bench was refused at ss 0 C with res and cap low and at ff 0 C. At 0.9 V, ff 70 C, with PG
low, the draw was 210 nA and is 194.7 nA now, under the 200 nA of the draw rows.

At 0.9 V at ss the draw bench's PG-low copy (VOUT 0.88 V, VREF 0.445 V, so 10 mV under the
trip) ended with PG high, an early trip within the trip's 30 mV tolerance, so its PG-low draw
there (2.4 nA) is the PG-high one. At 2.0 V the limiter clamps into the bench's 1 kohm source
and takes 0.25 to 0.33 mA, as it is meant to, so the draw figure there is the clamp current
and the draw row does not apply.
