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

The record's last 150 cycles are cut into three windows of 50 cycles with means m1, m2 and m3.
For one exponential mode the step ratio r = (m3 - m2) / (m2 - m1) is exp(-50 / tau), and the
reading (the mean of the last 100 cycles) lies -(m3 - m2)(1 + r) / (2 (1 - r)) from the
settled value. With tau of 1,000 cycles that is 20 times the last step, so a reading whose
windows differ by 1 % can still be 20 % off. Steps of opposite sign bound the error by the
larger step, a ratio of 1 or more gives an infinite error, and steps under 50 pA are taken as
numerical noise and bounded with the ladder's slowest mode.

A search reading must have a remaining error under 10 nA, and the chosen code and its
neighbours under 1 % of their reading. A reading that misses is run again from its last end
state, twice as long and unbroken, because a restart costs a ring-up of the match from which
the ladder takes hundreds of cycles to recover (Design failure notes, Held readings replayed
their own start). After three such extensions (a run of 2,400 cycles) the reading fails and
the bench fails with it. ``model.measure.remaining_error`` is tested on records with known
decays from 20 to 3,000 cycles in both directions, on a straight ramp and a growing mode that
must give an infinite error, on ringing faster than a window, and on short and garbled records.

The worst case seen so far is two extensions. The figures and run times are in the README.
