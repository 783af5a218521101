Design review
=============

The plan was reviewed against the specification before the circuits were drawn. Each finding
below was shown with a failing case, and the plan was fixed before the first schematic. The last
column names the run in this repository that now covers it. Status "open" means the run exists
but the finding is not closed, and the reason is given under the table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 22 22 20 7

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
     - Status
   * - R1
     - The native diode leaks: nfet_03v3_nvt at L 0.5 um is a depletion device, so a
       diode-connected one in reverse sees V_GS = 0 and conducts microamps. Even W = 0.42 um has
       I_S two to three times the method's optimum.
     - critical
     - Characterise the diode first, size at ff 70 C with N = 16 and the minimum width, measure
       the ff result.
     - ``diode`` bench at every corner (DC sweep, V_SB 0 and 1 V); ``model/sizing.py``;
       vout_14dbm at ff
     - RESULT_R1
     - open
   * - R2
     - The worst corner is ff 70 C, not ss 0 C, and the plan counted alpha_P twice.
     - major
     - Loss table per corner, I_L includes the ff draw.
     - vout_14dbm at ff; project row draw_ff
     - RESULT_R2
     - open
   * - R3
     - Held runs do not settle in 300 cycles. From the ideal ladder start the mean of cycles 200
       to 300 can read low at ss and high at ff.
     - critical
     - main keeps the ideal start and 300 cycles. Every other held reading starts from a
       settled state and prints its drift.
     - drift on every trim reading (project row held_drift); ideal against settled start
       printed by the ``trim`` bench at every corner
     - RESULT_R3
     - RESULT_R3_STATUS
   * - R4
     - A bare diode stack cannot be the limiter. Sized to sink the 0 dBm current it leaks too
       much at 1.0 V, and sized for 40 nA it clamps too high.
     - critical
     - A knee stack drives the gate of a wide shunt NMOS.
     - ``limit`` at 0 dBm at every corner (locked row at ff, project row limiter_budget);
       draw at ff 70 C
     - RESULT_R4
     - RESULT_R4_STATUS
   * - R5
     - Off switches overstressed at 0 dBm when their plates sit at VOUT.
     - major
     - Off plates held near VOUT/2, VOUT at most 1.9 V.
     - ``limit`` prints the largest voltage across any two terminals of every 1.8 V device and
       the lowest off-plate voltage (project rows device_stress, off_plate)
     - RESULT_R5
     - RESULT_R5_STATUS
   * - R6
     - Held benches sat on the power-good trip, so PG and the draw depended on the sign of the
       comparator's offset.
     - major
     - Rising trip 0.950 V from VREF 0.475 V, falling near 0.90 V, draw approached from 1.1 V.
     - PG printed by every held bench (rows main_pg, held_pg, draw_pg); draw from above and
       below (row draw_agree)
     - RESULT_R6
     - RESULT_R6_STATUS
   * - R7
     - The trip budget left out the ramp lag of a megaohm divider and a slow comparator.
     - major
     - MOS divider, static error at most 15 mV, lag at most 10 mV at 30 mV/us.
     - pg_trip at 30 mV/us (locked) and at 1 mV/us (row pg_trip_slow), lag printed (row
       pg_lag)
     - RESULT_R7
     - RESULT_R7_STATUS
   * - R8
     - Trim range and step did not close once the MIM width offset of a small unit was counted.
     - major
     - Resonance near code 7 at typical, LSB 2.2 to 2.4 %, bits built from identical unit
       cells.
     - trim_step and trim_cover at every corner, from the bank's AC at all 16 codes and the
       pump's large-signal admittance
     - RESULT_R8
     - RESULT_R8_STATUS
   * - R9
     - CI time was counted three to six times short.
     - major
     - Step and cover from AC plus one pump run, trim readings in one process per corner, unit
       time measured.
     - unit time and CI wall time in the README
     - RESULT_R9
     - RESULT_R9_STATUS
   * - R10
     - The plan's wording could put the MIM bottom plate on the node between the diodes.
     - minor
     - The node between the diodes takes the top plate (c0).
     - lentune_rect schematic (c0 on every ladder node); LVS and extracted alpha_P of the drawn
       pump
     - Schematic done. The pump is not drawn yet.
     - open
