# Clamp and range at slow_cold

The clamp caps the current into the trim mirror at a fixed multiple of the centre current, about 2.15 at every corner
(vi_step). The ring's own compression differs by corner, and at -40 C on the slow process it needs about 2.45 times its
centre current for 242 MHz (code 14.5) and ictl rises to 0.93 V there (ring alone, 15 flop loads, current-driven). That
leaves about 0.2 V between ictl and the 1.14 V supply for the trim mirror and its switch, so no fixed ratio both keeps
the typical ring below 250 MHz and lifts the slow_cold ring to code 14.5, and a larger ratio would also need a trim
mirror too wide for its node to stay fast.

Left open. The clamp stays at 2.14 to 2.16 times the centre current. With the trim codes of vco_trim (13, 24 and 7) the
free ring above the clamp runs at 249.5 MHz at typical (code 14.97, just short of the fold), 220.0 MHz at slow_cold
(code 13.2) and 267.3 MHz at fast_hot, which folds and reads 13.96 (vi_step, schematic). A clamp that tracks the ring,
or a master diode in the ring with a lower ictl at high current, is needed to reach code 14.5 at slow_cold. The model
bench's tuning sweep at slow_cold tops out at code 12.98 (12.66 with the old cell), just short of the code 13 that the
nonlinearity row spans, so that row still has no figure at slow_cold.
