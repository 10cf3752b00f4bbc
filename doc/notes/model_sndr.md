# SNDR of the model short of 62 dB

The first run of the model of errors and noise gave 45.85 dB of SNDR at typical for the -3 dBFS sine at 1.526 MHz,
against the specification's 62 dB, with the second harmonic at -46.3 dBc setting it. Fast_hot gave 47.37 dB
(`signoff sim signoff/noovar.toml model`, commit 1aed1de, block parameters of each corner, schematic with the ring
VCO extracted). The five mismatch samples at typical gave 45.0 to 45.6 dB in a run of the same model at commit
6002f68.

The model bench runs the same record with one term taken out at a time. At typical:

| Term taken out | SNDR |
|---|---|
| none | 45.85 dB |
| thermal noise and jitter | 46.11 dB |
| tuning bend (the curve replaced by its tangent at code 7.5) | 45.95 dB |
| edge charges of rises, falls and double flips | 57.86 dB |
| all of these, with equal elements and stages | 70.46 dB |

The cause is the charge of a double flip. With the 170 ps rank skew and the weak rising edge of sg13g2_xor2_1 into
its element, the edge deck fits a double flip 0.24 fC (0.012 LSB) away from a fall and a rise, along the hinge at
c[n] + c[n-1] = 15. This is the term that doc/notes/sine_hd2.md found in the transistor sine. With the edges taken
out, the thermal noise (113 uV in band from the noise deck) and the tuning bend leave 57.9 dB. The noise alone would
allow about 61 dB.

The fix lies in the circuit. A driver on vrefp and vrefn after each XOR, with a longer rank skew, brings the glitch
term near 0.002 LSB (doc/notes/sine_hd2.md), and the V-to-I and OTA must come within the noise budget. Both rows,
sndr and sndr_mismatch, stay in signoff/pending until then.
