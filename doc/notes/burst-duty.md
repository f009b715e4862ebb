# Design failure: the pause between bursts counted as a trigger period

The burst bench runs two bursts, the first at 45 % and the second at 55 % TRIG duty, with a pause between them. The first measurement averaged the duty and the period of every TRIG cycle inside a burst's window. The window reaches into the pause, so the pause counted as one long cycle with a duty near zero, which pulled the mean period off 33 MHz and the mean duty off the value that the bench drives, and the measurement rejected a good run.

Cause: the measurement assumed one unbroken trigger train.

Fix: measure.burst leaves out of the duty and the frequency any cycle whose period is more than 10 % away from the median period. The synthetic tests of the burst measurement (two trains at 45 % and 55 % duty) pass with this change.

# Design failure: a duty offset read as a stretch by the pin network

The first transistor bursts read a duty of the first burst above the 45 % that the bench drives. This was taken for a stretch of the high time by the source impedance and the pin network, and the bench shortened each TRIG pulse by 0.17 ns to make up for it. The burst that EN starts just after a falling edge then read 54.44 % for the second burst, and the crossings of VDDL/2 at the TRIG pin, taken straight from the waveform, showed 44.44 % and 54.44 %: the pin network stretches nothing, and the compensation had moved both bursts 0.56 % off the duty that the bench names.

Cause: each burst's window ran from its EN edge to the next EN edge, and the bench starts the next burst's TRIG two cycles before its EN, so two 55 % cycles were averaged into the first burst.

Fix: measure.burst takes the duty over the cycles between a burst's EN edge and its re-clamp only. A test with the next burst's trigger leading its EN by two cycles fails without the fix and passes with it. The 0.17 ns compensation is removed from the bench, so the pin carries 45.0 % and 55.0 %.
