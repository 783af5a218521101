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
every switch off until the lock-out's READY rises between 0.73 and 0.84 V. The trimmed code then
takes over. The comparator compares a tap of VOUT with VREF, so its rising trip lies at 0.95 V for
VREF at 0.475 V. At the trip the comparator's decision starts the precharge of VLOAD, which hands
the load whatever current the pump can spare while VOUT stays above about 0.93 V. The main switch
closes once VLOAD is within 20 mV of VOUT.

Power good
----------

.. power good: filled in from the landing run

Electrical characteristics
--------------------------

.. characteristics: written by doc/characteristics.py, do not edit by hand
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

.. curves: drawn by doc/plots.py from the recorded runs

Area
----

.. area: filled in from make layout

Open items
----------

.. open items: kept in step with the open list
