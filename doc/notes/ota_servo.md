# OTA loop servo settled on a false operating point

At typical and 105 C the first ota_loop deck found an operating point with the summing node at 2.1 V and vin at 20 V. The servo on the bench's input source was a plain gain of 100 with no bound, so the solver could settle where the input pair is inverted and the servo has railed. The servo is now a tanh limited to ±0.3 V about vcm, followed by the same 1 Mohm and 1 F low-pass, and both decks set nodesets of 0.6 V on the summing node and vint. Every corner since then holds vint within 1 mV of vmid.

In the operating-point loop, `@$device[vgs]` reads `[vgs]` as an index into the variable `device` and returns 1 for every device. `@{$device}[vgs]` keeps the index on the vector.

With the ring VCO held in reset as the load of the V-to-I, the operating point failed at typical and ngspice fell back to a transient one, which left vint at 1.12 V and the input pair out of saturation. Both decks now leave the ring out of reset, where the operating point converges and the control pin still sees only the ring's gates. They also refuse a figure when vint misses vmid by more than 5 mV, and they count a NaN operating point as a device out of saturation.
