# Sink headroom at fast_hot

At fast_hot the common-gate sources sit near 0.22 V, and the signal and replica sinks (2.5 uA in each 1/1 um finger,
55 mV of degeneration) showed a vdsat of 0.19 V, so both missed the tuning sweep's margin of 50 mV above vdsat for
every vtune. The model bench then refused its nonlinearity figure there.

Fix: every NMOS finger of the bias master and the sinks is now 1 um wide at l = 0.5 um. The inversion level is that of a
2/1 um finger, which lowers vdsat to about 0.17 V at fast_hot, and the gate area is half that of the old finger, so the
bias line is not slower. The ratios stay counts of equal fingers and the degeneration stays at 22 kohm a finger.

The clamp sink then sat 10 mV short of the margin at fast_hot, while the clamp's cascode sat 10 mV short at slow_cold
near the top code. The cascode's bias diode is now 1.5 um wide, between the one and two cascode fingers that each
corner asked for, and the sweep from 0.47 V to the clamp keeps every listed device 50 mV above vdsat at all three
corners (DC sweep of the V-to-I with the ring held, schematic).
