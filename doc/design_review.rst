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
     - Confirmed. The diode leaks 4.3 uA at -0.2 V at tt and 8.2 uA at ff (diode bench). After trim the macro delivers 1.98 uA at tt and 2.14 uA at ss, but 0.513 uA at ff (trim bench, pump and bank extracted, signoff run; 0.453 uA before the power-good block's ff draw was cut). At ff the diodes' reverse current is 6.5 to 12.8 times the net current (``budget``).
     - open
   * - R2
     - The worst corner is ff 70 C, not ss 0 C, and the plan counted alpha_P twice.
     - major
     - Loss table per corner, I_L includes the ff draw.
     - vout_14dbm at ff; project row draw_ff
     - Confirmed. ff 70 C is the only corner short. Limiter and comparator draw 133 nA at ff against 34 nA at tt (draw bench).
     - open
   * - R3
     - Held runs do not settle in 300 cycles. From the ideal ladder start the mean of cycles 200
       to 300 can read low at ss and high at ff.
     - critical
     - main keeps the ideal start and 300 cycles. Every other held reading starts from a
       settled state and prints its drift.
     - drift on every trim reading (project row held_drift); ideal against settled start
       printed by the ``trim`` bench at every corner
     - At the centre code the ideal start reads 1.6 % low at tt, 15.4 % low at ss and 41 % high at ff against a settled start (trim bench, start_error_pct). The drift figure was replaced by the remaining error (R17); the chosen code and its neighbours lie within 0.44 % of settled at every corner (row held_error).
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
     - A 300-cycle unit of the whole macro takes 11.9 s of CPU time with the pump and bank extracted (7.6 s on the schematic), and CI took 410 s on 8 cores (README, Run time).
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

The results above come from ``signoff sim signoff/lentune.toml BENCH --corner C`` runs at tt,
ss and ff, on the drawn pump and bank extracted where a bench holds them. The CI run behind the
README's table repeats every figure. R1 and R2 stay open because vout_14dbm is unmet at ff.

Second review
-------------

The first circuit was reviewed again as netlists and bench results, and the plan's changed
parts once more as text. Nine further cases came of it. Each row names the run that covers it
now; figures are tt, ss and ff unless a corner is named.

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
   * - R11
     - The comparator's ramp compensation sank up to 50 nA from VREF, which moves a 1 Mohm
       reference by 50 mV and the trip by 100 mV.
     - major
     - Ramp lead on the divider side (a wide gate on the VOUT side of the tap); only the input
       devices' gates sit on VREF, the bias gates on a copy of VREF behind 10 Mohm and 3 pF.
     - ``pgood`` with VREF through 1 Mohm at 30 and 1 mV/us, VREF current printed (rows pg_trip,
       pg_trip_slow, pg_lag, pg_vref_current, pg_trip_mismatch)
     - The trip holds: 11.8, 6.0 and 7.1 mV at 30 mV/us and -2.0, -1.4 and -3.1 mV at 1 mV/us;
       -5.0 to 28.1 mV over 20 mismatch samples at tt. VREF carries 0.62, 0.33 and 0.84 nA
       (clean-clone sign-off run). The ramp lag is 13.8, 7.4 and 10.2 mV against 10 mV, open
       at tt and ff (Design failure notes, Bias gates behind a
       filter, Longer divider units against the ramp lead).
     - VREF current fixed; lag open
   * - R12
     - With 10 pF or more on VLOAD, closing the switch at the trip shares charge with Cout and
       pulls VOUT through the falling trip, so PG toggles.
     - major
     - Precharge that conducts only while VOUT stays above about 0.93 V; main switch closed once
       VLOAD is close to VOUT.
     - ``connect``: pgood, limiter and Cout fed from a source of 1.0 uA at 1.0 V, 50 pF on VLOAD,
       resistive and constant-current loads (rows connect_edges, connect_vload)
     - Confirmed. Without a precharge PG made 48 and 116 edges at tt, 8 and 100 at ss and 224
       and 201 at ff (resistive, constant current). With the precharge (MPC, regulated to hold
       VOUT near 0.94 V, and a latch that closes the main switch once VLOAD is close to VOUT) PG
       rises once in every case, the lowest VOUT after the trip is 0.927, 0.950 and 0.913 V, and
       VLOAD ends at 0.989 and 0.980 V at tt and 1.048 and 0.989 V at ss. The ff case was a
       source that left the load short by the block's own draw, and it is closed under R20
       (``signoff sim signoff/lentune.toml connect --corner C``; Connecting the load).
     - closed
   * - R13
     - Before the trip the comparator's fast tail and the limiter draw from a pump that gives
       about 0.6 uA at ff, so start-up can stall below the trip.
     - major
     - Fast tail on 1 Mohm of poly so that it moves less with corner, and held off by the
       lock-out below its release.
     - ``trim``: VOUT held at 0.98 V, VREF 0.495 V, PG low, at the trim code (rows pretrip,
       pretrip_pg); ``draw`` prints the draw with PG low (row draw_pglow_ff)
     - With PG low the net current into VOUT at 0.98 V is 1.874, 2.128 and 0.346 uA, pump and
       bank extracted, with PG under 0.2 mV at the end of each reading (``signoff sim
       signoff/lentune.toml trim --corner C``). The run starts with VREF 0.1 V high so that the
       operating point cannot pick PG high between the trips (Design failure notes, PG latched
       high in the pre-trip reading). The draw with PG low at ff fell from 562 to 263.7 nA,
       over the 250 nA aim (row draw_pglow_ff, open).
     - closed; draw_pglow_ff open
   * - R14
     - While the tag's reference rises, VREF sits under VOUT/2 and PG rises near 0.5 V.
     - major
     - Lock-out biased from VOUT alone (lentune_lockout): a pfet_01v8 diode chain against a
       native device, compared by repeated PMOS copies against reference sinks, released between
       0.7 and 0.92 V, holding PG, both switches and the fast tail off.
     - ``lockout`` with VREF at 0 V and lagging VOUT/2 by 50 mV, at 1 and 30 mV/us (rows
       lockout_release, lockout_release_fast, lockout_pg, lockout_vload, lockout_hysteresis,
       lockout_draw, 20-sample mismatch); the crossings (make crossings)
     - Release 0.789, 0.726 and 0.814 V at 1 mV/us and 0.820, 0.826 and 0.838 V at 30 mV/us,
       hysteresis 62, 203 and 36 mV, PG at most 0.089, 0.151 and 0.152 V and VLOAD at most 9 mV
       below it, and the cell draws 1.73, 0.27 and 18.9 nA at 0.6 V (clean-clone sign-off run).
       Over 20 mismatch samples at tt the release lies between 0.747 and 0.820 V. At the four
       crossings it releases between 0.752 and 0.872 V. The first cell released near 0.6 V at ss
       because its 18 pA chain lagged the rise (Design failure notes, Lock-out released by its
       own node lag).
     - closed
   * - R15
     - The limiter is a shunt regulator with 100 pF on its output whose stability was not shown.
     - minor
     - None needed.
     - ``loop``: return ratio at the shunt, the pump's 0 dBm Norton equivalent and Cout, at the
       three corners' clamp points (row limiter_margin)
     - Phase margin 59.0, 55.2 and 64.8 degrees, crossover 1.9 to 2.1 MHz (``signoff sim
       signoff/lentune.toml loop --corner C --schematic``), with the limiter whose knee spreads
       less with corner. The first limiter gave 61.0, 57.6 and 66.2 degrees.
     - closed
   * - R16
     - At ff 70 C the macro delivered 0.41 uA, 0.18 uA of the shortfall in our own blocks.
     - critical
     - Measured loss budget at ff; draw at ff budgeted at 100 nA.
     - ``budget`` (make budget) at ff; draw bench (row draw_ff); vout_14dbm at ff
     - Of -14 dBm at ff, code 9: 11.5 % reflected, 33.5 % in the inductor, 3.0 % in the bank,
       50.6 % in the diodes, 1.2 % delivered. The diodes' reverse current is 6.5 to 12.8 times
       the net current, and the pump's gross output is 0.58 uA with no draw at all. The draw at
       ff was cut from 181 to 103 nA, rose to 133 nA with the first lock-out, and is 89.9 nA
       with the switched divider and the present lock-out, its drain for CBL included (signoff
       run, draw bench), so draw_ff is now held at 100 nA. vout_14dbm at ff reads
       0.513 uA after three recorded attempts (Pump and match sizing, Power budget at ff 70 C).
     - draw fixed; vout_14dbm at ff open
   * - R17
     - Two windows 50 cycles apart see only 5 % of a 1,000-cycle mode, so a 1 % drift allowed a
       20 % error.
     - major
     - Remaining error estimated from three windows' step ratio; under 1 % for the chosen code
       and its neighbours, under 10 nA elsewhere; a reading that reaches the cap fails.
     - ``tests/test_measure.py`` (known decays from 20 to 3,000 cycles, a ramp and a growing
       mode that must fail); row held_error at every corner; extension count printed by ``trim``
     - Confirmed and fixed. The estimate also exposed restarts that replayed their own
       transient, so the ff figure had read 5 % high (Design failure notes, Held readings
       replayed their own start). The chosen code and neighbours now lie within 0.6 % at every
       corner, with at most two extensions.
     - closed
   * - R18
     - The trim refused the negative readings that a detuned pump gives with VOUT held.
     - major
     - Finite negative readings are valid; a missing or non-numeric one stops the search; the
       chosen code must read positive.
     - ``tests/test_trim.py``: negative tails of unequal depth in both orders, a negative first
       reading, no positive reading at all
     - Fixed.
     - closed
   * - R19
     - A switch whose gate follows VOUT is lossiest about 50 mV above its threshold, which no
       held run saw.
     - major
     - Each bit's gate is its trim pin and the lock-out's READY, driven from VOUT
       (lentune_trimdrv), so the bank sits at code 0 until the release and then closes at once.
     - ``rise_sweep`` (make rise), 0.3 to 0.9 V at code 15; row rise at each corner's lowest
       points
     - Confirmed: with the gates on VOUT the net current at ff fell to -0.021 uA at 0.65 V,
       where code 0 held 0.544 uA. With the driver the sweep's least net current is 1.174, 0.656
       and 0.275 uA (at 0.9 V at every corner).
     - closed

Three of these cases (R17, R12 and R18) were also found in a separate reading of the plan and
are entered once, above.

Third review
------------

The third review read the landed macro against the plan. Its cases and their results follow.
Status "open" means the row stays in ``signoff/pending`` with its figure and attempts.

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
   * - R20
     - The connect bench's 1.0 uA source left a 1 uA load short by the macro's own draw (82 nA
       at ff), so VLOAD could not reach 0.9 V.
     - major
     - Source gives 1.0 uA plus the draw at 1.0 V measured in the same deck; 1 Mohm bench
       resistor; 50 pF on both loads.
     - connect_vload, connect_edges at every corner; make crossings (connect)
     - Source 1020.0, 1006.7 and 1081.9 nA at tt, ss and ff. VLOAD ends at 0.996 V or more at
       every corner and crossing with one PG edge (connect bench, make crossings).
     - closed
   * - R21
     - The trip passes its 20 samples but mean plus three sigma is 37.0 mV.
     - major
     - Find the devices that set the spread and cut it and the lag.
     - pg_trip_3sigma (20 samples, statistic 3sigma)
     - No figure: sample 17 stops the pgood bench (pg_trip_mismatch). Over the trips the 20
       samples print, 36.5 mV (mean 10.5, sigma 8.6 mV). Input pair 5.8 mV, mirror 5.4 mV,
       divider 1.7 mV of the sigma in an earlier draw. Three larger pair and mirror sizes gave 35.9 to 38.5 mV (Design failure notes,
       Trip spread at tt).
     - open
   * - R22
     - vout_14dbm is pending as a whole, so tt and ss could fall unseen.
     - major
     - Project row on trim.iout_ua at tt and ss.
     - vout_14dbm_met
     - 1.984 and 2.139 uA at tt and ss (trim bench, sign-off run)
     - closed
   * - R23
     - The lock-out and the trim driver carried no wire loads.
     - minor
     - Estimated wire loads on every net of both cells.
     - lockout rows at every corner, 20 samples, make crossings (lockout)
     - Release 0.792, 0.727 and 0.814 V at tt, ss and ff, samples 0.770 to 0.808 V (lockout
       bench). At ss 0 C the lock-out no longer relocks by 0.3 V, so the hysteresis is not
       measured there. Three attempts are recorded (Design failure notes, Lock-out relock lost at
       ss with wire loads).
     - open
   * - R24
     - At ff the model's point lies below the release, in the locked state.
     - major
     - The model carries the bank code and PG state that VOUT gives.
     - model_vout at every corner
     - The model carries code 0 below the release and the draw of the comparator's state. At ff both
       held points read READY and PG low, and model_vout is +0.14 % (model VOUT 0.590 V against 0.589 V) (model bench).
     - closed
   * - R25
     - The trim range misses the power peak at ss.
     - minor
     - Show each corner's peak on a 16-code trim curve; the range is not moved.
     - make trimcurve
     - Peak at code 2 at tt and code 7 at ff. At ss the curve still rises at code 0, and a parabola
       puts the peak 2.4 codes below the range, which was not moved (make trimcurve).
     - closed
   * - R26
     - The per-stage Shockley fits cannot reach the 5 % row.
     - critical
     - Each diode taken over the RF cycle with the body bias of its instantaneous source; pump
       term checked alone within 2 %.
     - model_pump and model_vout at every corner
     - Pump alone within +0.32, +0.19 and -0.07 % at tt, ss and ff (model_pump). The same term on Shockley fits per source level
       misses by +2.4, +51 and -54 % at tt, ss and ff (model bench). Budget in VOUT from the
       slope in the model notes.
     - closed
   * - R27
     - The extracted cover at ff rests on Magic's double count of the MIM plates.
     - major
     - Cover and step judged less the double count, at least 2 % at both ends; fixed capacitor
       raised.
     - trim_cover_low_true, trim_cover_high_true, trim_step_true at every corner
     - Fixed MIM 9.72 um. Less the double count the cover is 8.10 % at the low end (ss) and 2.41 % at the high end (ff) at least, and the largest step is
       2.54 % (trim bench).
     - closed
   * - R28
     - PG rose at the trip, up to a millisecond before VLOAD was usable, and never at ff.
     - major
     - PG rises once the main switch has closed and falls with the comparator's output, on which
       the trip rows are measured.
     - connect_pg_early, connect_edges at every corner and crossing; pg_trip on the comparator's
       output
     - PG is never high with VLOAD under 0.9 V at any corner or crossing, with one edge each.
       PG rises 113 to 582 us after the trip at the corners (643 us at the ss cold crossing) and
       within 0.5 us of the switch closing (connect bench, make crossings).
     - closed
   * - R29
     - The datasheet's corner span understated the trip and the release.
     - minor
     - Min and max over every run made.
     - Datasheet, Electrical characteristics (make datasheet)
     - The characteristics span the corners, the mismatch samples, both ramp rates, the rail's ends
       and the crossings, each line with its source (make datasheet).
     - closed
   * - R30
     - Opposite-sign steps hid a slow mode in the settling estimate.
     - major
     - Fit a slow and a fast mode to six window means and take the largest error of the fits
       that explain the record.
     - held_error; the model bench's held points; tests with a fast mode over a slow one in both
       orders of sign
     - Tests with a fast mode over a slow one in both orders of sign pass. held_error is 0.37 % at most
       (trim bench) and every held point of the model bench settles under 1 %.
     - closed
   * - R31
     - With VOUT at the clamp or held high, MSW never closed.
     - major
     - Detector on its own tail; MNH's source on floor.
     - connect_strong, every corner and crossing
     - Every copy connects within 211 us.
     - closed
   * - R32
     - Second rise after a fall: trip 131 mV late at ss; CBL kept its charge.
     - major
     - CBL drained while READY is high and the chain's current is low.
     - pg_trip_rerise, every corner and crossing
     - Second trip within 11.4 mV.
     - closed
   * - R33
     - In some mismatch samples MSW never closed: the detector's threshold lay under the
       precharge path's drop.
     - major
     - Sink at a third; MLC and MSN at four times the area.
     - connect_mismatch, 20 samples at tt
     - Every copy connects.
     - closed
   * - L1
     - The locked out_of_reach entries of vout_14dbm were sentences, which signoff reads as
       record paths, so its spec check stopped.
     - major
     - The lock names the three records.
     - signoff lock; the spec check
     - Every row is judged again.
     - closed
