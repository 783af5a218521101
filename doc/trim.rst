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

The worst case seen so far is two extensions. The figures and run times are in the README.
