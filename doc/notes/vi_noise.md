# V-to-I noise

The noise bench read 89.5 uV at typical against 60 uV. Referred to the input, the contributions put the V-to-I at
about 70 % of the total. The signal sink (27 uV), the replica diode, replica mirror, replica sink, flip pair and trim
diode (22 to 24 uV each) and the clamp sink (19 uV) led, then the booster loads, boosters and base mirror (11 to 13 uV
each). The integrator side alone is about 48 uV, so 55 uV needs the V-to-I at about 27 uV, a factor of 8 in power.

Fix so far. The replica PMOS pair has a 4 kohm rppd under each source, and the bias master, the three sinks and the
PMOS master's sink have 22 kohm a finger (55 mV), with the resistor width a count of fingers like the devices. The
replica pair fell from 24 to 13 uV each and the signal sink from 27 to 15 uV. The bench reads 81.8 uV at typical,
78.5 uV at fast_hot (82.4 before) and 90.1 uV at slow_cold, where the old cell gave no operating point. Both changes
moved the centre current, by -3.6 % and -2.8 %, because the degenerated devices lost the gain that their vds gave them.
The replica mirror's resistor is 5 % shorter and the clamp's 3 % shorter to put it back. The centre current and slope
at typical are within 0.4 % of where they were. The replica common gate keeps 16 mV above vdsat at slow_cold.

Still open. The flip pair and the trim diode are now the largest V-to-I terms, and both are in the signal path, where
degeneration would slow the step response and the 0.1 V left above the common gate at slow_cold allows little of it.
Every sink carries 17 to 35 uA from a source near 0.3 V, and at that headroom no degeneration brings its noise near
that of the 20 kohm resistors. A narrower flip pair (3 um in 2 fingers) left the noise unchanged and moved the slope
by -1.5 %. Reaching 55 uV needs a V-to-I with fewer current sources between vtune and the ring.
