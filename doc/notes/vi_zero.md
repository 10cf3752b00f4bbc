# Zero of the tuning current

The first cut set the zero of the tuning current from the booster's vgs and a resistor ratio of vdd. At slow_cold the
booster's vgs rose from 0.27 to 0.35 V, the zero passed 0.6 V and the ring stood still in test mode; after a fix with a
vdd ratio the centre still moved with supply and process, and code 31 gave only 77 MHz at ss, 1.14 V, 27 C.

Fix: a replica branch, a matched resistor from vmid into a matched regulated common gate. Its current is returned to
the signal source by a 1:1 PMOS mirror, so the two source voltages cancel and the tuning current is
I0 + (vsel - vmid)/R with I0 a ratio of the bench's 20 uA. The two sources stay within 3 mV of each other at every
corner, and the centre current at vmid moves by about 10 % over the three corners, most of it from the trim mirror.
