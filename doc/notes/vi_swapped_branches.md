# Reversed branches and the clamp

One attempt at fewer current sources in the signal path swapped the two resistors of the V-to-I: the vtune resistor
fed the branch whose PMOS mirror returns its current to the other source, and the vmid resistor fed the branch whose
common gate drives the trim diode directly. The output common gate then carries i0 + (vtune - vmid)/R with no flip pair
and no clamp sink, and the noise bench read 71.9 uV at typical against 82.1 uV.

It was not kept. The clamp of that circuit is the input sink current less the vmid resistor current, so it moves with
the common-gate source voltage, which the boosters set from their own vgs. A DC sweep with the ring held gave a clamp of
2.2 times the centre current at typical, no clamp below 0.95 V at slow_cold and 1.45 times at fast_hot, where the ring
could not reach code 14.5. The present circuit clamps where the flip current reaches zero, a difference of matched
branches, so its clamp ratio holds at 2.14 to 2.17 over the three corners.
