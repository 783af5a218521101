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
     - Confirmed. The diode leaks 4.3 uA at -0.2 V at tt and 8.2 uA at ff (diode bench). After trim the macro delivers 1.88 uA at tt and 2.13 uA at ss, but 0.41 uA at ff (trim bench).
     - open
   * - R2
     - The worst corner is ff 70 C, not ss 0 C, and the plan counted alpha_P twice.
     - major
     - Loss table per corner, I_L includes the ff draw.
     - vout_14dbm at ff; project row draw_ff
     - Confirmed. ff 70 C is the only corner short. Limiter and comparator draw 181 nA at ff against 56 nA at tt (draw bench).
     - open
   * - R3
     - Held runs do not settle in 300 cycles. From the ideal ladder start the mean of cycles 200
       to 300 can read low at ss and high at ff.
     - critical
     - main keeps the ideal start and 300 cycles. Every other held reading starts from a
       settled state and prints its drift.
     - drift on every trim reading (project row held_drift); ideal against settled start
       printed by the ``trim`` bench at every corner
     - At the centre code the ideal start reads 1.5 % low at tt, 11.6 % low at ss and 46 % high at ff against a settled start (trim bench, start_error_pct). Every trim reading drifts less than 1 %.
     - closed at tt; ss and ff use settled readings
   * - R4
     - A bare diode stack cannot be the limiter. Sized to sink the 0 dBm current it leaks too
       much at 1.0 V, and sized for 40 nA it clamps too high.
     - critical
     - A knee stack drives the gate of a wide shunt NMOS.
     - ``limit`` at 0 dBm at every corner (locked row at ff, project row limiter_budget);
       draw at ff 70 C
     - Clamp 1.63, 1.76 and 1.46 V at tt, ss and ff (limit bench). Limiter alone draws 4 nA at tt and 50 nA at ff at 1.0 V (raw DC sweep).
     - closed
   * - R5
     - Off switches overstressed at 0 dBm when their plates sit at VOUT.
     - major
     - Off plates held near VOUT/2, VOUT at most 1.9 V. The run showed that this was not
       enough, so each unit also has a plate divider MIM and the plates are biased from ladder
       node 10 (0.625 VOUT).
     - ``limit`` prints the largest voltage across any two terminals of every 1.8 V device and
       the lowest off-plate voltage (project rows device_stress, off_plate)
     - The VOUT/2 bias alone failed (2.17 V, plates down to -0.54 V). With a plate divider and bias from 0.625 VOUT the limit bench gives 1.73, 1.86 and 1.55 V and lowest plates of 0.14, 0.35 and 0.01 V at tt, ss and ff.
     - closed, ff plate margin small
   * - R6
     - Held benches sat on the power-good trip, so PG and the draw depended on the sign of the
       comparator's offset.
     - major
     - Rising trip 0.950 V from VREF 0.475 V, falling near 0.90 V, draw approached from 1.1 V.
     - PG printed by every held bench (rows main_pg, held_pg, draw_pg); draw from above and
       below (row draw_agree)
     - PG is high in every held reading. Draw from above and below agrees within 0.05 % at every corner (draw bench).
     - closed
   * - R7
     - The trip budget left out the ramp lag of a megaohm divider and a slow comparator.
     - major
     - MOS divider, static error at most 15 mV, lag at most 10 mV at 30 mV/us.
     - pg_trip at 30 mV/us (locked) and at 1 mV/us (row pg_trip_slow), lag printed (row
       pg_lag)
     - Trip error -0.4, -2.0 and -4.8 mV at 30 mV/us and -2.3, -0.5 and -4.8 mV at 1 mV/us at tt, ss and ff; -9.2 to 5.8 mV over 20 mismatch samples at tt (pgood bench).
     - closed
   * - R8
     - Trim range and step did not close once the MIM width offset of a small unit was counted.
     - major
     - Resonance near code 7 at typical, LSB 2.2 to 2.4 %, bits built from identical unit
       cells.
     - trim_step and trim_cover at every corner, from the bank's AC at all 16 codes and the
       pump's large-signal admittance
     - Steps 2.24, 2.63 and 1.90 % at tt, ss and ff. Cover low 18.4, 9.5 and 25.4 %, cover high 15.2, 30.0 and 3.1 % (trim bench).
     - closed on the schematic
   * - R9
     - CI time was counted three to six times short.
     - major
     - Step and cover from AC plus one pump run, trim readings in one process per corner, unit
       time measured.
     - unit time and CI wall time in the README
     - A 300-cycle unit of the whole macro takes 6.1 s of analysis and 7.6 s in all (main at tt, schematic). CI's wall time is in the README.
     - closed on the schematic
   * - R10
     - The plan's wording could put the MIM bottom plate on the node between the diodes.
     - minor
     - The node between the diodes takes the top plate (c0).
     - lentune_rect schematic (c0 on every ladder node); LVS and extracted alpha_P of the drawn
       pump
     - The drawn pump passes LVS with c0 on every ladder node, and the planted fault that swaps
       one capacitor's plates is caught by LVS. The worst extracted divider ratio is 99.20, 99.29
       and 99.03 % at tt, ss and ff (``signoff sim signoff/lentune_rect.toml rect_divider``), with
       3.5 to 4.6 fF on each doubler node. The nodes run on met4 only, because a met5 strap at its
       minimum width has more capacitance to substrate than the met4 one (Pump and match sizing,
       Drawn pump).
     - closed

The results above come from ``signoff sim signoff/lentune.toml BENCH --corner C`` runs on the
schematics with estimated wire loads (trim, limit, pgood, draw and diode at tt, ss and ff; main
at tt). R1 and R2 stay open because vout_14dbm is unmet at ff, and R10 stays open until the pump
is drawn and extracted. The CI run behind the README's table repeats every figure.

One observation from the comparator's runs bears on start-up, which the model will cover. While
PG is low the comparator runs a fast tail, so at VOUT = 0.9 V it draws 190 nA at tt and 440 nA
at ff (raw runs of the pgood cell). The start-up integral must charge the 100 pF against that
current as well as the limiter's.
