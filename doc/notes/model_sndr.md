# SNDR of the model short of 62 dB

The model of errors and noise gives 45.80 dB of SNDR at typical for the -3 dBFS sine at 1.526 MHz, against the
specification's 62 dB, with the second harmonic at -46.3 dBc setting it. Slow_cold gives 39.02 dB and fast_hot
47.35 dB, and the five mismatch samples at typical 44.87 to 45.66 dB.

The model bench runs the same record with one term taken out at a time. In the CI run of commit 4cd8682 (block
parameters of each corner, schematic with the ring VCO extracted):

| Term taken out | typical | slow_cold | fast_hot |
|---|---|---|---|
| none | 45.80 dB | 39.02 dB | 47.35 dB |
| thermal noise and jitter | 46.11 dB | 39.11 dB | 47.66 dB |
| tuning bend (the curve replaced by its tangent at code 7.5) | 45.94 dB | 41.22 dB | 47.64 dB |
| the double flip's own charge (a double flip given the charge of a fall and a rise) | 56.89 dB | 41.67 dB | 56.40 dB |
| all of these, with equal elements and stages | 68.50 dB | 62.94 dB | 77.30 dB |

The cause is the charge of a double flip. With the 170 ps rank skew and the weak rising edge of sg13g2_xor2_1 into
its element, the edge deck fits a double flip 0.24 fC (0.012 LSB) away from a fall and a rise, along the hinge at
c[n] + c[n-1] = 15. This is the term that doc/notes/sine_hd2.md found in the transistor sine. With that term taken
out, the thermal noise (113 uV in band from the noise deck at the ring's stage currents) and the tuning bend leave about 57 dB at typical. The
noise alone would allow about 61 dB. At slow_cold the loop runs at a = 0.32, every term weighs more, and the edge
fit leaves a residual of 2.8 fC a sample against 1.4 fC at typical, so the terms there are less well separated.

The fix lies in the circuit. A driver on vrefp and vrefn after each XOR, with a longer rank skew, brings the glitch
term near 0.002 LSB (doc/notes/sine_hd2.md), and the V-to-I and OTA must come within the noise budget. Both rows,
sndr and sndr_mismatch, stay in signoff/pending until then.
