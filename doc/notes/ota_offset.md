# OTA offset from the unequal pair drains

The diode side's pair drain sits on the mirror node, near 0.28 V over the tail at typical, while the cascode holds the
output side's drain 0.205 V over it, and the diode-side load runs at a larger vsd than the output-side load. With
equal loads the OTA read an input offset of -4.2 to -4.5 mV at the three corners (ota_gain deck), against 0.2 mV
before.

The output-side load is drawn 9 % narrower (60 against 66 um in six fingers), which brings the offset to -0.5 mV at
typical, -1.3 mV at slow_cold and +0.6 mV at fast_hot, and the summing node in reset to within 1.4 mV of vcm at
vin = 0.40 and 0.82 V.
