# OTA phase margin with the larger first stage

The noise budget needs a pair of about 4 mS with 60 um2 of gate, against 1.8 mS and 30 um2 before. The first
version (pair 160/0.5 um, loads 80/1 um, 240 uA in the second stage, Cc 0.5 pF with 1.2 kohm) gave the integrator
loop 37.6 degrees at slow_cold. Against the old OTA at the same frequency, the pair's gate capacitance on the virtual
ground took 11 degrees more through the feedback factor at 300 MHz, and the OTA itself lost 13 degrees to the mirror
doublet of the long loads, the smaller gm2 and the pole of the nulling resistor with the first stage's output node.

The cell now has a 120/0.5 um pair, 0.75 um loads, 335 uA in the drive and Cc of 1 pF with a 0.94 kohm resistor,
whose zero near 230 MHz lies below the crossing. The loop reads 65.1 to 74.5 degrees over the corners and at ss,
1.14 V, 105 C. The crossing moved from 330 to 252 MHz at typical, from 384 to 299 MHz at slow_cold and from 290 to
216 MHz at fast_hot, and the loop gain at 8 MHz from 24.2 to 22.2 dB at typical.

The integrator's loop in reset has a feedback factor near 1 and crosses near 500 MHz, where the doublet and the
resistor's pole weigh more. With a 1 kohm resistor its margin at vin = 0.85 V was 42.2 degrees at slow_cold, against
56.4 with the old OTA, below the 45 degrees that the review of the local loops accepted. The 0.94 kohm resistor gives
46.6 degrees there and 57.9 and 60.6 degrees at typical and fast_hot, for 14 MHz of the integrator loop's crossing
at typical. The reset level settles within 3 mV of vcm with 4 mV of ripple at the three corners (reset_level).
