lentune datasheet
=================

lentune is a hard macro on SKY130 that turns a 900 MHz field at a 50 ohm antenna port into a
supply rail for a battery-free RFID sensor tag. An external 50 nH inductor (Q 8) and a 4-bit MIM
bank at the RF node form an L-match into a 16-stage Dickson pump of native NMOS diodes, which
charges 100 pF on VOUT. A limiter clamps VOUT, and a nanowatt power-good block connects the tag's
load to VLOAD once VOUT has passed 0.95 V. The bank is trimmed once in production test.

Block diagram
-------------

::

   antenna 50R     external 50 nH, Q 8          lentune
   ---o-------------[ L ]-----+--- RF ------------------------------------+
                              |                                           |
                 +------------+------+   +--------------------+  VOUT     |
                 | trim bank         |   | Dickson pump       |-----+-----+-----------+
                 | fixed MIM + 4 bits|   | 16 native diodes,  |     |     |           |
                 | nfet_01v8 switches|   | MIM coupling       |   Cout  limiter   power good --> PG
                 +---+---------------+   +--------------------+  100 pF       lock-out,   --> VLOAD
                     G3..0                                                    comparator,
                 +---+---------------+          READY                         precharge,
                 | trim driver       |<--------------------------------------- load switch
                 +---+---------------+                                            |
                     TRIM3..0                                               VREF -+

Pins
----

.. pins: kept in step with the README's port table

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - RF
     - inout
     - 0 V DC, up to about 1 V peak
     - RF node at the far end of the external inductor
   * - VOUT
     - output
     - 0.9 to 2.0 V
     - rectified rail with Cout, limiter and power-good block
   * - VLOAD
     - output
     - VOUT once connected
     - switched supply for the tag's load, 1 uA with up to 50 pF
   * - PG
     - output
     - VOUT or VSS
     - power good (see Power good)
   * - VREF
     - input
     - 0.475 V, at most 1 nA drawn
     - reference for the rising trip at 2 VREF
   * - TRIM3..TRIM0
     - input
     - VOUT or VSS
     - static trim code
   * - VSS
     - ground
     - 0 V
     - substrate, RF return and rail return

Application circuit
-------------------

The antenna's 50 ohm port drives RF through a series inductor of 50 nH with a Q of at least 8 at
900 MHz (series loss about 35 ohm). The inductor is not part of the macro. VREF comes from the
tag's own nanowatt reference at 0.475 V, whose source impedance may be up to 1 Mohm. Each trim
pin is tied to VOUT (bit set) or VSS by a strap or fuse, as the trim procedure below picks. The
tag's load goes on VLOAD, and its logic may leave reset on PG.

Operation
---------

From an empty rail the pump charges Cout with the bank at code 0, because the trim driver holds
every switch off until the lock-out's READY rises, between 0.73 and 0.83 V on a slow rise (up
to 0.90 V on a fast one, Electrical characteristics). The trimmed code then takes over. The
comparator compares a tap of VOUT with VREF, so its rising trip lies at 0.95 V for VREF at
0.475 V. At the trip the comparator's decision starts the precharge of VLOAD, which hands
the load whatever current the pump can spare while VOUT stays above about 0.93 V. The main switch
closes once VLOAD has caught up with VOUT: the detector's threshold is about 45 mV at tt and 24
to 53 mV over the corners with VOUT from 1.0 to 2.0 V, above the precharge path's drop of 5 to
17 mV at 1 uA (Pump and match sizing, Connecting the load), and the switch closes in every one
of 20 mismatch samples at tt (connect_samples bench).

Power good
----------

The comparator's rising trip lies at 2 VREF and its falling trip near 0.90 V, and the lock-out
holds PG low and both switches off below its release. PG rises only once the main switch has
closed, which with 1 uA and 50 pF on VLOAD is 100.5 to 519 us after the trip (connect bench), and
it falls with the comparator's output at the falling trip. In a strong field, with VOUT at the
limiter's clamp or the rail held at up to 2.0 V, the switch closes and PG rises within 176 us
of the start (connect_strong bench). When the field goes and comes back, the lock-out drains the
charge that its inner nodes kept through the fall, so the trip on the next rise holds as on the
first (rerise bench); after a fall to 0 V at ss 0 C the lock-out does not lock on that rise, and
PG then follows the comparator alone. While PG is low the rail can still
carry the precharge current into VLOAD. On the rising trip PG can show a short pulse of a few
tenths of VOUT while the switch is still open, and at the falling trip at tt and ff the
comparator's output bounces once within a microsecond, and PG with it, to 0.44 V at tt and
0.32 V at ff (PG trip curve below), so a tag's logic should filter PG by about a microsecond.

Electrical characteristics
--------------------------

.. characteristics: written by doc/characteristics.py, do not edit by hand

Every figure is the minimum, typical (tt, 27 C) and maximum over the runs named below: the
three corners, every mismatch sample and both ramp rates from ``signoff run signoff/lentune.toml``, and the
crossings from ``make crossings``. Source is the netlist that made it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Delivered current into VOUT at 1.0 V, after trim
     - -14 dBm, 900 MHz
     - 0.5131
     - 1.984
     - 2.139
     - uA
     - extracted
   * - Input reflection at the antenna port, after trim
     - -14 dBm
     - -16.27
     - -10.73
     - -9.465
     - dB
     - extracted
   * - Trim code chosen
     - -14 dBm
     - 0
     - 2
     - 7
     - 
     - extracted
   * - Trim cover below resonance, code 0
     - extracted, less the plate double count
     - 8.1
     - 17.09
     - 24.57
     - %
     - extracted
   * - Trim cover above resonance, code 15
     - extracted, less the plate double count
     - 2.414
     - 14.95
     - 29.79
     - %
     - extracted
   * - Trim step, adjacent codes
     - extracted, less the plate double count
     - 1.788
     - 2.136
     - 2.539
     - %
     - extracted
   * - Delivered current, centre code, ladder start
     - -14 dBm, VOUT 1.0 V
     - 0.673
     - 1.774
     - 1.784
     - uA
     - extracted
   * - Conversion efficiency, centre code
     - -14 dBm, VOUT 1.0 V
     - 1.69
     - 4.457
     - 4.481
     - %
     - extracted
   * - Net current just below the trip, PG low
     - VOUT 0.98 V, trim code
     - 0.3168
     - 1.869
     - 2.102
     - uA
     - extracted
   * - VOUT clamp, load off
     - 0 dBm
     - 1.427
     - 1.597
     - 1.721
     - V
     - extracted
   * - Largest voltage on a 1.8 V device
     - 0 dBm
     - 1.587
     - 1.724
     - 1.878
     - V
     - extracted
   * - Limiter loop phase margin
     - 0 dBm operating point
     - 55.21
     - 58.96
     - 64.85
     - deg
     - schematic
   * - Rising trip error against 2 VREF
     - 30 mV/us
     - -5.465
     - 11.38
     - 24.68
     - mV
     - schematic
   * - Rising trip error against 2 VREF
     - 1 mV/us
     - -19.61
     - -2
     - 9.753
     - mV
     - schematic
   * - Rising trip error against 2 VREF
     - 20 mV/us, second rise after a fall to 0.35 or 0 V
     - 4.84
     - 9.34
     - 11.38
     - mV
     - schematic
   * - Ramp lag of the rising trip
     - 30 mV/us less 1 mV/us
     - -1.509
     - 13.38
     - 15.03
     - mV
     - schematic
   * - Falling trip
     - 1 mV/us
     - 0.8809
     - 0.9006
     - 0.9099
     - V
     - schematic
   * - Load switch drop
     - 1 uA, VOUT 0.95 V
     - 1.451
     - 2.962
     - 7.645
     - mV
     - schematic
   * - VREF input current
     - 1 Mohm source, ramps included
     - 0.357
     - 0.6184
     - 0.8331
     - nA
     - schematic
   * - Lock-out release
     - 1 mV/us
     - 0.7305
     - 0.7917
     - 0.832
     - V
     - schematic
   * - Lock-out release
     - 30 mV/us from 0 V
     - 0.7804
     - 0.8292
     - 0.8996
     - V
     - schematic
   * - Lock-out release
     - 20 mV/us, second rise, latest of three falls
     - 0.7737
     - 0.8253
     - 0.8704
     - V
     - schematic
   * - Lock-out hysteresis
     - no relock by 0.3 V at ss 0 C, so not measured there
     - 37.85
     - 75.15
     - 231.6
     - mV
     - schematic
   * - Current while locked
     - VOUT 0.6 V
     - 0.3201
     - 1.774
     - 18.75
     - nA
     - schematic
   * - Limiter and power-good draw, PG high
     - VOUT 1.0 V
     - 6.709
     - 20.64
     - 89.63
     - nA
     - schematic
   * - Limiter and power-good draw
     - VOUT 0.9 V, after 1.0 V
     - 55.82
     - 95.87
     - 202
     - nA
     - schematic
   * - Limiter current, clamping
     - VOUT 2.0 V
     - 2.546e+05
     - 3.002e+05
     - 3.256e+05
     - nA
     - schematic
   * - Limiter and power-good draw, PG low
     - VOUT 0.98 V
     - 75.55
     - 128.1
     - 271.4
     - nA
     - schematic
   * - VLOAD at the end of the connection
     - 1 Mohm or 1 uA, with 50 pF, 3 ms
     - 0.9959
     - 0.9978
     - 0.9985
     - V
     - schematic
   * - PG rising edges during the connection
     - 1 Mohm or 1 uA, with 50 pF
     - 1
     - 1
     - 1
     - 
     - schematic
   * - Switch closed and PG high, from the field's start
     - VOUT at the clamp or held at 1.4 to 2.0 V
     - 21
     - 41.5
     - 176
     - us
     - schematic
   * - Start-up from empty to 0.9 V
     - -14 dBm, load off
     - 34.88
     - 34.91
     - 74.28
     - us
     - model
   * - Model VOUT against the transistors
     - -14 dBm, 1 uA
     - -0.1502
     - -0.1502
     - 0.3721
     - %
     - model

.. end of characteristics

Trim procedure
--------------

The tester applies -14 dBm at 900 MHz to the antenna port through the part's inductor, holds
VOUT at 1.0 V with a source-measure unit, and reads the DC current delivered into it. It starts
at the code that the model predicts for the part's corner, or at code 7, and searches for the
largest reading in at most 8 readings, confirming the chosen code and both neighbours with
settled readings. A reading may be negative at a detuned code, because the pump can draw from the
held rail there. A missing reading stops the search, and a part whose chosen code does not read
positive fails trim. The code is then written to TRIM3..TRIM0.

Curves
------

Every curve is drawn by ``doc/plots.py`` from a record in ``doc/records/``, whose first line names
the make target that wrote it. Transistor curves have the pump and bank extracted.

.. figure:: sweep.png

   Delivered current into VOUT held at 1.0 V and conversion efficiency against available input
   power, at each corner's -14 dBm trim code (make sweep).

.. figure:: trim_curve.png

   Delivered current at 1.0 V and S11 at every code, -14 dBm, transistors beside the model
   (make trimcurve, make modelcurves). The ss peak lies below code 0, on the flat top of the
   curve, and the range is not moved toward it.

.. figure:: startup.png

   Start-up from an empty macro at tt, -14 dBm, load off. One transient of the whole macro at
   code 1 (make startup) beside the model's integral at its best code (make modelcurves).

.. figure:: pg_trip.png

   The comparator's output and the PG pin against VOUT on a 1 mV/us ramp up and down through
   both trips, with 1 Mohm and 50 pF on VLOAD (make pgcurve).

.. figure:: connect.png

   VLOAD and PG against time while 50 pF and a 1 Mohm or 1 uA load connect, VOUT fed from a
   source that gives 1 uA plus the macro's own draw at 1.0 V (make connectcurve).

.. figure:: clamp.png

   Settled VOUT with the load off against input power (make clamp).

.. figure:: lentune_rect.png

   The drawn pump (make layout).

.. figure:: lentune_bank.png

   The drawn trim bank (make layout).

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Source
   * - lentune_rect (pump)
     - 150.7 um x 40.2 um, 6,057 um2
     - drawn (make layout)
   * - lentune_bank (trim bank)
     - 115.3 um x 29.7 um, 3,421 um2
     - drawn (make layout)
   * - lentune_cout (100 pF)
     - four MIMs of 111.8 um square, 50,000 um2 of MIM
     - schematic
   * - limiter, power-good block, trim driver
     - not drawn
     - schematic

The output capacitor sets the macro's area.

Open items
----------

These figures miss the specification or the plan's own budgets. Each stays on the open list in
``signoff/pending`` with its attempts.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Aim
   * - Delivered current at 1.0 V after trim, ff 70 C
     - 0.513 uA (the native diodes' reverse leakage; recorded as out of reach)
     - at least 1.0 uA
   * - Ramp lag of the rising trip, 30 mV/us less 1 mV/us
     - 13.4 mV at tt (9.99 mV at ff)
     - at most 10 mV
   * - Rising trip, mean plus three sigma over 20 mismatch samples at tt
     - 36.6 mV (mean 10.6 mV, sigma 8.7 mV)
     - at most 30 mV
   * - Lock-out hysteresis at ss 0 C
     - no relock by 0.3 V, so not measured
     - at least 10 mV
   * - Draw with PG low at 0.98 V, ff 70 C
     - 271.4 nA
     - at most 250 nA
   * - Draw with VOUT at 0.9 V after 1.0 V, ff 70 C
     - 202.0 nA
     - at most 200 nA (the crossings' row)
   * - Lock-out on the rise after a fall to 0 V, ss 0 C
     - does not lock; PG follows the comparator alone (trip 11.4 mV late)
     - locked below its release
   * - Bounce of the comparator's output at the falling trip
     - one return to VOUT within 1 us at tt and ff
     - one clean edge
   * - Output at -17 dBm, tt (stretch)
     - 0.644 uA
     - at least 1.0 uA
   * - Conversion efficiency at -10 dBm, tt (stretch)
     - 4.44 %
     - at least 10 %
