# V-to-I settling

With l = 2 um bias sinks and 24/1 um replica mirrors the bias gates held about 1.7 pF, and after the supply ramp the
common-gate sources settled only after 30 ns. The flip pair at 32/0.5 um and a trim mirror at l = 0.5 um put poles near
50 and 70 MHz in the signal path. The bias sinks went to 1 um fingers at l = 1, the flip pair to 8/0.26 um and the trim
units to 0.3/0.26 um. The bias now settles about 16 ns after the ramp, so the trim deck releases the ring at 16 ns and
the start-up deck at 18 ns. At l = 0.13 the trim mirror's output conductance moved the centre by -21 % and +24 % over
the corners, so the units stay at l = 0.26, which leaves a pole near 300 MHz at the trim diode.
