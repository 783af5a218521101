Trim
====

The bank is set once, in production test. The tester applies -14 dBm at 900 MHz to the antenna
port, holds VOUT at 1.0 V with a source-measure unit and reads the DC power delivered into it.
``model/trim.py`` searches the 16 codes for the largest reading. It starts at code 7, places
each probe where the number of readings still needed in the worst case is least, and from
code 7 never needs more than 6 readings to bracket the best code with both neighbours read.
The budget is 8 readings.

Negative readings
-----------------

With VOUT held, a detuned pump can draw current from the source-measure unit, because the
native diodes leak backwards more than they rectify. A finite negative reading is therefore a
valid low reading and the search compares it like any other. A missing or non-numeric reading
(None, a string, NaN or an infinity) stops the search, and the code finally chosen must read
positive, or the part fails trim. ``tests/test_trim.py`` covers responses that fall below zero
at detuned codes, tails of unequal depth on either side of the peak in both orders, a negative
first reading and a response with no positive reading at all.

Confirmation
------------

A reading taken soon after a code change has not quite settled. Once the search has chosen a
code, the chosen code and its two neighbours are confirmed with readings settled further. If a
confirmed neighbour then reads higher, the choice moves to it and its other neighbour is read
and confirmed, within the same budget of 8 readings.

Held readings in simulation
---------------------------

The trim bench (``benches/trim.py``, with the held-run machinery in ``benches/held.py``) runs
the same search against transistor simulations of the whole macro at each corner. The pump's DC
ladder settles slowly (its slowest mode is a few hundred RF cycles at ff and up to about a
thousand elsewhere), so each reading estimates how far it still lies from its settled value.

The record is cut into six whole windows that end the run, 50 cycles each in a 300-cycle
reading and longer in proportion in an extension, and the reading is the mean of the last two.
The window means are first fitted with one exponential mode, m_i = a + b r^i, and where that
does not explain them, with a slow and a fast mode, m_i = a + b r_s^i + c r_f^i (Prony's method
on the steps gives the two ratios, then least squares gives a, b and c). The remaining error is
the reading less a. The slow mode must decay (0 < r_s < 1); the fast one may alternate from
window to window, as a ripple across the windows does. A fit explains the record when its rms
residual is at most 5 % of the smaller of the last two steps, or under the noise floor. Where
no fit explains the record, or a mode does not decay, the error is infinite and the reading is
extended.

A single step never bounds the error. With one mode of tau 1,000 cycles the error is 20 times
the last step, so a reading whose windows differ by 1 % can still be 20 % off. With a fast
mode across the windows the last two steps can have opposite signs while the slow mode is
still moving, and the larger of them can be a third of the error left (design review R30).
Every fit that explains the record is a candidate, and the one that leaves the largest error
is taken, so a slow mode that a one-mode fit hides within the noise still counts. Steps under
5e-4 of the reading are taken as the solver's own wander, so a fit whose residual is under
that floor explains the record. The former fixed floor of 50 pA lay far below that wander at a
microampere, and bounding a quiet record by the floor carried on with a mode of 1,000 cycles
gave exactly 1 % of the reading, the limit of the chosen-code rule (Design failure notes,
Settling estimate at its noise floor).

A search reading must have a remaining error under 10 nA, and the chosen code and its
neighbours under 1 % of their reading. A reading that misses is run again from its last end
state, twice as long and unbroken, because a restart costs a ring-up of the match from which
the ladder takes hundreds of cycles to recover (Design failure notes, Held readings replayed
their own start). After three such extensions (a run of 2,400 cycles) the reading fails and
the bench fails with it. ``model.measure.remaining_error`` is tested on records with known
decays from 20 to 3,000 cycles in both directions, on a slow mode under a fast one (a decaying
and an alternating fast mode, each in both orders of sign) with a known remaining error, on a
record that no two modes explain, on a straight ramp and a growing mode that must give an
infinite error, on ripple across the windows, on a 600-cycle extension read with 100-cycle
windows, and on short and garbled records.

The worst case in the sign-off run is three extensions, at ss. The figures and run times are
in the README.

Cover and step without the double count
---------------------------------------

Magic's extraction puts a capacitor between the two plates of every MIM on top of the device,
although the kit's model already holds the plate capacitance (Pump and match sizing, Extracted
against schematic). The trim bench's cover and step figures use the extracted bank and pump as
they are, so they rest partly on that double count, which adds 30 fF to the bank at code 15.
The bench therefore also gives the same figures on the extracted netlists less the double count
(``cover_low_true_pct``, ``cover_high_true_pct`` and ``step_true_pct``), and the project rows
``trim_cover_low_true``, ``trim_cover_high_true`` and ``trim_step_true`` ask for at least 2 % of
cover at both ends and steps of at most 3 % at every corner.

``model/plates.py`` lowers the capacitor between each MIM's plate nets in the extracted bank
and pump by what Magic puts between the plates of a lone MIM of the same size. Lone MIMs of
2.87 to 15.8 um square extracted with the sign-off's settings give 84.03 aF/um2 over the plate
(Magic's metal4-over-metal3 overlap) plus 28.5 aF/um of edge, less 57 aF, within 5 aF of every
size. That is 1.39 fF on a unit, 0.96 fF on a divider, 8.99 fF on the fixed MIM and 22.7 fF on
each of the pump's MIMs. The bench runs the bank's AC sweep again on the corrected netlist, and
an AC run of the pump alone with its ladder nodes held at the chosen code's settled voltages on
both netlists gives the change in the pump's input capacitance. That change is under 0.02 fF,
because each coupling capacitor is 140 times the capacitance behind it. The pump's conductance
and the resonance capacitance are the large-signal run's.

Trim curve
----------

``make trimcurve`` reads all 16 codes at each corner with the trim bench's held readings (VOUT
at 1.0 V, -14 dBm, the same remaining-error rule as the chosen code, with a 2 nA floor for the
detuned codes) and records them with their reflection in ``doc/records/trimcurve.txt``. The
readings run from the centre code up to code 15 and then from the centre down to code 0, each
starting from its neighbour's end state. The record gives where each corner's power peak lies
against the range, and it has a column for the model's curve, which ``doc/sweeps.py`` fills from
a file of corner, code and current (``MODEL_CURVE=FILE make trimcurve``).

The trim driver's gate on bit 3 carries eight switches and their hold devices, and at ss it takes
longer than a 300-cycle reading to rise. Restored from the previous code, such a gate starts at
0 V, and the reading then shows the old code with no decay for the settling estimate to find. In
the first ss curve code 8 read 1.903 uA between 1.402 uA at code 7 and 1.129 uA at code 9, with
the gate at 0.52 V at the end of the reading. The curve bench now lets the driver's nodes start
from the operating point at each code change. At tt and ff every gate was within 11 mV of its
rail at the end of each code's first run, so those two corners were not run again. The trim bench
restores the driver's nodes in the same way; its readings above code 7 at ss lie far below the
chosen code's and did not move its choice.

In the recorded curves the power peaks inside the range at tt (largest reading 2.003 uA at code
2, the parabola's vertex at 2.2) and at ff (0.521 uA at code 7, vertex at 6.8), while the least
reflection lies at code 7 at tt and code 12 at ff, so the power peak sits about five codes, or
11 % of the match capacitance, below the L-match resonance. At ss the curve still rises at
code 0 (2.173 uA against 2.111 uA at code 1), and a parabola through codes 0 to 2 puts its peak
2.4 codes below the range, with the least reflection at code 2. The range is not moved toward
it, since the ss part already delivers more than twice the row there and the cover at the high
end at ff, less the double count, is 2.8 % (Cover and step without the double count).

The curve's settled readings also show how close a search reading sits to its settled value.
With the two-mode estimate the trim bench chooses code 7 at ff on 0.5208 uA, where the curve,
after 1,200 cycles, reads 0.5211 uA (sign-off run; make trimcurve).
