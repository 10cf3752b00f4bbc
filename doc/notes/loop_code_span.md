# Code span of the measured cycles

dc_codes now prints code_span, the largest minus the smallest of the 64 measured codes, which the loop_stability row
holds to 4 LSB. At typical and vin = 0.55 V (`signoff sim`, schematic) the span is 6. The codes after the two
discarded and six settling cycles still ring from the reset (9 11 12 10 8 7 6 7 9 10 10 9 ...) and span 7 to 10 for
another 20 samples, as the loop's poles sit closer to the unit circle than 0.8.

No fix is in the circuit yet. Cint and Rz wait for the model of errors and noise with the measured loop delay of
0.46 Ts, and the settling cycles stay at six, since the measured record is fixed.
