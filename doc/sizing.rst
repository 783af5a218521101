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
trip near 0.90 V. Every unit is a diode-connected nfet_01v8_lvt (W 0.42 um, L 20 um) in its own
p-well. The first stage is an lvt pair (W 4 um, L 2 um) on a PMOS mirror with a tail biased
from VREF, which takes about 8 nA with PG high and about 100 nA more while PG is low, for speed
at the rising trip. The fast tail MTF (lvt, W 8 um, L 2 um) sits on 1 Mohm of high-resistance
poly (five segments of W 0.35 um, L 200 um), so its current is set mostly by VREF less a small
gate-source voltage across the resistor and moves far less with the corner than the bare lvt
gate did (562 nA with PG low at ff 70 C before, 281 nA now).

Nothing in the cell draws DC current from VREF. The ramp term that used to pull the
reference input down by a few millivolts during a ramp took up to 50 nA from VREF and is gone.
What remains is the gate capacitance of the devices that VREF biases. We keep the input pair
small, because its gate carries the current that the moving tail and mirror nodes couple into
it, and a 3 pF MIM (CVR) on VREF absorbs the charge kicked in at the PG edges. The ramp
compensation now acts on the divider side: the replica gate MRP on the VOUT side of the tap is
a little larger than the input gate below it, so that the tap leads VOUT / 2 on a fast ramp. At
ss the tap is set by its capacitances during a 30 mV/us ramp, and more lead than W = 7 um makes
the first stage trip falsely near 0.75 V, so the lead cannot cover the whole delay there.

Lock-out
~~~~~~~~

The lock-out holds PG low and the load switch off until VOUT passes a release level, from VOUT
alone. It compares the current of a chain (MLP1, a pfet_01v8 diode, then a native
nfet_03v3_nvt MLN1 with its gate on VSS, then an nfet_01v8 diode MLE1) with a reference branch
(MLN2 and MLE2, copies of MLN1 and MLE1 from VOUT). The native and its diode settle where the
native's gate-source voltage is minus the diode's, which sets a reference current of a few
picoamperes at ss 0 C to a few nanoamperes at ff 70 C. Below the release the PMOS limits the
chain. The chain reaches the reference current where the PMOS's source-gate voltage less the
native's gate-source voltage equals VOUT. Both devices move the same way with process and
temperature, so that difference stays within about 30 mV from ss 0 C to ff 70 C at a fixed
current (a DC sweep of the two devices alone). MLP2 copies the chain current and MLE3 and MLE4
sink two fifths of the reference. Once released, MLH cuts MLE4 off, which gives the hysteresis.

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

.. list-table:: Lock-out figures (``signoff sim signoff/lentune.toml lockout --corner C``, schematic, VOUT at 1 mV/us)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - release (limit 0.7 to 0.92 V)
     - 0.852 V
     - not found, released near 0.60 V
     - 0.848 V
   * - relock on the way down
     - 0.480 V
     - not found
     - 0.696 V
   * - highest PG below the release
     - 0.109 V
     - PG followed VOUT from 0.61 V
     - 0.157 V
   * - cell's current at 0.6 V
     - 0.61 nA
     - not printed
     - 11.4 nA

At ss 0 C the reference is a few picoamperes, and the 10 mV/us rise to 0.6 V leaves lk_p
behind VOUT, so MLP2 sees too large a source-gate voltage and the lock-out releases at about
0.60 V. With 20 mismatch samples at tt (``--samples 20``) 17 runs gave a release between 0.797
and 0.969 V (four above 0.92 V), and in three no release or relock was found. The lock-out is
therefore open at ss and under mismatch. The relock lies far below the release at tt because
the chain's nodes discharge slowly at these currents.

Connecting the load
~~~~~~~~~~~~~~~~~~~

The cell has no precharge device yet, so the main switch closes on an empty VLOAD at the trip.
The ``connect`` bench shows what that does. VOUT is fed from a source of constant power (1.0 uA
at 1.0 V, 1.075 uA at 0.93 V), the same model of the pump that the loop bench uses. Its
current rises as VOUT falls, as the pump's does, where a Norton source of 1 Mohm would leave
less surplus just below the trip. Each copy has the limiter, Cout and 50 pF on VLOAD, one with
about 1 uA of resistive load and one with a 1 uA sink. PG edges are counted with a band from
0.3 to 0.7 VOUT once VOUT has passed 0.5 V.

.. list-table:: Connect figures (``signoff sim signoff/lentune.toml connect --corner C``, schematic, 1.5 ms)
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - PG edges, resistive / constant current (limit 1)
     - 48 / 116
     - 8 / 100
     - 224 / 201
   * - lowest VOUT after the first edge
     - 0.812 / 0.770 V
     - 0.837 / 0.816 V
     - 0.842 / 0.712 V
   * - final VLOAD (limit 0.9 V)
     - 0.983 / 0.505 V
     - 1.044 / 0.952 V
     - 0.786 / 0.065 V

PG toggles at every corner while the load charges, as the architecture predicts, so R12 is
open until the precharge device is in.

The limiter keeps its knee stack and shunt. The mirror gain is 2 and the gate pull-down is
1.2 Mohm, so the shunt's gate sees the same voltage for a given knee current while the mirror
takes a quarter of its former current at 1.0 V.

.. list-table:: Power-good and draw figures (``signoff sim signoff/lentune.toml pgood|draw --corner C``, schematic)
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
     - 33.7 nA
     - 11.6 nA
     - 132.6 nA
   * - limiter share
     - 1.3 nA
     - 0.13 nA
     - 16.3 nA
   * - comparator share
     - 32.4 nA
     - 11.5 nA
     - 116.2 nA
   * - draw with PG low at 0.98 V
     - 131 nA
     - 77 nA
     - 281 nA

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
(1.465 V and 21.4 uA at ff, 1.636 V and 23.2 uA at tt, 1.766 V and 20.4 uA at ss) are each run at
every corner, and the worst margin is the figure: 61.0 degrees at tt, 57.6 at ss and 66.2 at ff,
with crossovers near 2.2 to 2.5 MHz (``signoff sim signoff/lentune.toml loop --corner C
--schematic``). The limit bench with the new limiter gives a clamp of 1.636, 1.766 and 1.465 V
and a largest 1.8 V device voltage of 1.728, 1.861 and 1.551 V at tt, ss and ff.
