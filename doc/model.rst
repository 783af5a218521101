Model
=====

The model in ``model/`` predicts what the macro does at -14 dBm from runs of its blocks alone:
the output voltage into 1 uA, the best trim code, the net current into VOUT at every output
voltage and the start-up time. It is the converter with the L-match of the rectifier thesis
(Modelling and design of multistage rectifiers for ultra-low-voltage operation, chapter 3, the
converter with matching at minimum available power), written with the thesis's symbols, and it
keeps the parts of that converter that the transistors showed to matter: the native diode's
measured characteristic with its body bias, the ladder's capacitive divider, the trim bank's
capacitance and loss, the draw of the limiter and the power-good block, and the state that VOUT
gives the bank and PG. No parameter comes from a run of the whole macro at RF, because those
runs are what the model is checked against.

The model bench (``benches/model_bench.py``, bench ``model`` in ``signoff/lentune.toml``) makes
the block runs at one corner (``benches/model_blocks.py``), builds the model, checks its pump
term against the drawn pump alone, runs the trim procedure on the macro from the model's best
code, and holds VOUT at settled points on both sides of the model's answer.

Block runs
----------

Each run uses the corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the pump and the bank
are the extracted layouts wherever the locked rows use them. Together they take about 30 s a
corner, most of it the draw run, and building the pump's table takes about 20 s more.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Block run
   * - native diode, I(V, V_low)
     - DC sweeps of one diode of the pump's own size (read from the netlist), forward to +0.6 V
       with the cathode held at V_low and reverse to -1.0 V with the anode held there, at 13
       source levels from -0.4 to 2.0 V
   * - N, each node's transfer h_k = v_k / v_RF, the pump's input capacitance
     - AC run at 900 MHz of the drawn pump with its ladder held at the ideal voltages k VOUT / N
       through chokes, at ten VOUT levels from 0.1 to 1.9 V
   * - bank admittance Y(k) = G(k) + j w C(k)
     - AC run at 900 MHz of the drawn bank at all 16 codes, gates at VOUT, off plates at
       0.625 VOUT, at nine VOUT levels from 0.3 to 1.9 V
   * - draw with PG low and PG high
     - staircase of held levels for the limiter, the power-good block and the trim driver, up
       from 0.1 to 0.93 V (PG low), through the trip to 1.8 V and back down to 0.95 V (PG high)
   * - release and falling trip
     - the same blocks on a 1 mV/us ramp from 0.6 to 1.05 V and back to 0.8 V
   * - Cout
     - AC run of lentune_cout at 1 MHz

The inductor is the trim bench's (L and Q from ``benches/match.inc``, series R = wL / Q) and the
port is 50 ohm. Both are a scikit-rf network, which also gives S11.

The pump
--------

The thesis's converter sees every diode swing by alpha_P V_A about a fixed drop and takes the
diode as a Shockley diode with one I_S and n phi_t. Here each diode k, from node k-1 (anode,
gate and drain) to node k (cathode), is taken over the RF cycle at its own terminal voltages:

.. math::

   v_k(t) = V_k + \mathrm{Re}\left(h_k V_A e^{j\omega t}\right), \qquad V_0 = 0, \quad V_N = V_{OUT}, \quad h_0 = h_N = 0

.. math::

   i_k(t) = I_D\left(v_{k-1}(t) - v_k(t),\ \min\left(v_{k-1}(t), v_k(t)\right)\right)

The second argument is the body bias of whichever terminal is the source at that instant: the
cathode while the diode conducts forward, the anode while it conducts backward with V_GS = 0.
I_D is the measured characteristic, interpolated bicubically in asinh(I / 100 nA) over voltage
and source level (then sampled on a 0.5 mV by 5 mV grid for speed). The transfers h_k come from
the AC run at the node's own DC level, so the odd nodes swing by their divider alpha (0.991 to
0.994 at the three corners) and the even nodes by the little that leaks through the diodes.

The coupling capacitors pass no DC, so every diode carries the same mean current, the output
current I:

.. math::

   \langle i_k \rangle = I, \qquad k = 1 \ldots N

For a given V_A and I the node voltages are found stage by stage from VSS up, each by Newton's
method on V_k inside a bracket, and V_N is the output voltage. The pump's table, I(V_A, VOUT),
is that relation turned round on a grid of V_A from 0.02 to 1.2 V and VOUT from 0 to 1.8 V. The
real input power is what the diodes dissipate plus what the output takes,

.. math::

   P_{in} = \sum_k \langle v_{D,k}\, i_k \rangle + V_{OUT} I, \qquad G = \frac{2 P_{in}}{V_A^2}

With Shockley diodes and h_k = alpha_P on the odd nodes this reduces to the thesis's equation
(3.9), V_L / (N n phi_t) = ln[I_0(alpha_P V_A / n phi_t) / (1 + I_L / I_S)], and the tests
check that to 1e-6 V.

The match and the state
-----------------------

At the RF node the shunt admittance is the bank's, the pump's input capacitance and the pump's
conductance,

.. math::

   Y = Y_{bank}(k, V_{OUT}) + j\omega C_{pump}(V_{OUT}) + G(V_A, V_{OUT})

and with the inductor's ABCD matrix and the antenna's open-circuit amplitude
V_ANT = sqrt(8 R_ant P_AV),

.. math::

   V_A = \frac{V_{ANT}}{\left| A + B Y + R_{ant} (C + D Y) \right|}

which is solved for V_A, since G depends on it. The code in effect is the trim code above the
lock-out's release and 0 below it, because the trim driver gates every bank switch with READY.
PG is taken high above the falling trip, since every point that the model is judged at above
the trip comes from PG high. The net current into VOUT, load off, is

.. math::

   I_{net}(V) = I\left(V_A^*(V), V\right) - I_{draw}(V, PG)

The model's VOUT into 1 uA is the lowest V at which I_net falls to 1 uA, where a rail rising
from 0 V with 1 uA on it would stop. Its best code is the one that delivers the most at VOUT
held at 1.0 V with PG high, which is what the trim procedure reads. Start-up is

.. math::

   t_{start} = \int_0^{0.9\,V} \frac{C_{out}\, dV}{I_{net}(V)}

summed by Gauss-Legendre rules between the state edges, and infinite if I_net is not positive
somewhere on the way.

The fit window
--------------

The thesis's method needs one Shockley fit, and the fit depends on its window: windows that
differ by the swing alone move the needed power by 0.3 to 0.8 dB (design review R26). The model
therefore runs on the measured characteristic, and the fit is carried only as the documented
view of the diode. The window is -0.2 to +0.2 V with the cathode at V_SB, as in the diode bench
and the sizing, and the bench prints I_S and n phi_t against V_SB:

.. list-table::
   :header-rows: 1

   * - V_SB
     - I_S tt
     - n phi_t tt
     - I_S ss
     - n phi_t ss
     - I_S ff
     - n phi_t ff
   * - 0 V
     - 6.94 uA
     - 201.6 mV
     - 2.29 uA
     - 128.3 mV
     - 18.96 uA
     - 340.8 mV
   * - 0.5 V
     - 2.69 uA
     - 134.3 mV
     - 0.634 uA
     - 86.0 mV
     - 10.09 uA
     - 245.3 mV
   * - 1.0 V
     - 1.05 uA
     - 98.1 mV
     - 0.163 uA
     - 63.8 mV
     - 5.14 uA
     - 177.9 mV

Run with fits at every 0.1 V of source level in place of the measured characteristic, the same
pump term misses the drawn pump by +2.4, +51.1 and -54.4 % at tt, ss and ff, against
+0.34, +0.21 and -0.03 % with the measured characteristic (model bench, lines
"pump term with Shockley fits").

Figures
-------

All figures are from the model bench in the clean-clone sign-off run (``make setup test``), with
the pump and the bank extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt 27 C
     - ss 0 C
     - ff 70 C
   * - model's best code, trim code the search picked from it
     - 2, 2
     - 0, 0
     - 7, search skipped
   * - model VOUT into 1 uA (state)
     - 1.4889 V (code 2, PG high)
     - 1.5787 V (code 0, PG high)
     - 0.5896 V (code 0, PG low)
   * - transistors' VOUT into 1 uA, from the held points
     - 1.4912 V (held at 1.4689 and 1.5089 V)
     - 1.5729 V (held at 1.5587 and 1.5987 V)
     - 0.5888 V (held at 0.5696 and 0.6096 V)
   * - model.vout_error_pct
     - -0.15 %
     - +0.37 %
     - +0.14 %
   * - slope of I_net at the point
     - -4.58 uA/V
     - -4.50 uA/V
     - -1.79 uA/V
   * - pump alone: drawn pump, model's pump term, model.pump_error_pct
     - 1.4924, 1.4971 uA, +0.32 %
     - 1.4264, 1.4291 uA, +0.19 %
     - 1.0379, 1.0371 uA, -0.07 %
   * - model.startup_us
     - 34.9 us
     - 34.9 us
     - 74.1 us
   * - I_net at 0.1 V, model and held
     - 3.153, 3.148 uA
     - 3.476, 3.467 uA
     - 2.042, 2.035 uA
   * - I_net at 0.5 V, model and held
     - 2.575, 2.573 uA
     - 2.859, 2.867 uA
     - 1.166, 1.162 uA
   * - I_net at 0.85 V, model and held
     - 2.025, 2.040 uA
     - 2.317, 2.315 uA
     - 0.527, 0.547 uA
   * - trim readings from the model's code, units
     - 5 readings, 28 units
     - 4 readings, 35 units
     - none, 10 units

At ff the model's point lies below the lock-out's release, with the bank at code 0 and PG low,
so the search is skipped and the held points print READY and PG, both low (design review R24).

Error budget
------------

The model's error in current maps into VOUT through the slope of I_net at the point,
dV = dI / |dI_net/dV|. The row allows 5 % of VOUT, which is this much current:

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT
     - slope
     - 5 % of VOUT
     - current allowed
   * - tt
     - 1.491 V
     - -4.58 uA/V
     - 75 mV
     - 341 nA
   * - ss
     - 1.573 V
     - -4.50 uA/V
     - 79 mV
     - 354 nA
   * - ff
     - 0.589 V
     - -1.79 uA/V
     - 29 mV
     - 53 nA

The ff point is the tight one: there 5 % is 29 mV and about 53 nA, 5 % of the load. The pump
term's own error (pump_error_pct) is 4.7, 2.7 and 0.8 nA at tt, ss and ff, or 1.0, 0.6 and
0.4 mV, a small part of each. The rest of the model's error at the point comes from the match,
the bank and the draw, and it ends at -2.2, +5.9 and +0.8 mV (model.vout_error_pct times VOUT).
The start-up points agree within 0.4 % at 0.1 and 0.5 V at every corner. At 0.85 V, just above
the release, the model reads 0.7 % low at tt, 0.1 % high at ss and 3.7 % low at ff.

Tests
-----

``tests/test_model.py`` runs the thesis's design example (N 22, I_S 780 nA, n phi_t 36 mV,
alpha_P 0.99, Q 8, X 216 ohm, 9.3 uW available give 1 V into 1 uA at V_A 133 mV and R_in
2070 ohm, read from the thesis's graphs and held to a few percent), the thesis's output equation
exactly, a linear and a stepped I_net whose start-up time is C dV / I exactly, a rail that
stalls, bracketing on known curves with and without a change of state, a diode whose source
terminal changes within the cycle (against an exact average over 8,192 phases, and shown to
differ by more than 20 % if the cathode stayed the source), and missing or garbled block runs,
which must fail.
