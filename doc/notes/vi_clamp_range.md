# Clamp and range at slow_cold

The clamp caps the current into the trim mirror at a fixed multiple of the centre current, about 2.15 at every corner
(vi_step). After the trim at 27 C the ring reaches 245 MHz (code 14.7) at that limit at typical. The ring's own
compression differs by corner, and at -40 C on the slow process it needs about 2.45 times its centre current for
242 MHz (code 14.5) and ictl rises to 0.93 V there (ring alone, 15 flop loads, current-driven). That leaves about 0.2 V
between ictl and the 1.14 V supply for the trim mirror and its switch, so no fixed ratio both keeps the typical ring
below 250 MHz and lifts the slow_cold ring to code 14.5, and a larger ratio would also need a trim mirror too wide for
its node to stay fast.

Left open. The clamp stays at 2.15 times the centre current, which reaches codes 14.7 at typical and about 13.9 at
slow_cold. A clamp that tracks the ring, or a master diode in the ring with a lower ictl at high current, is needed to
reach code 14.5 at slow_cold.
