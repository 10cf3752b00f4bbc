# V-to-I step response

The step deck (benches/vi_step.sp) steps the source of vtune by 20 mV through 1 kohm with 20 ps edges, with the ring
and its 15 flop loads held in reset, and takes the delay from the step to 50 % of the change of ictl. The delay
follows the code, from two causes. Near code 1 the trim diode and ictl carry about 1 uA, and their poles fall below
100 MHz. Near the clamp the flip pair's current approaches zero, since the output is the clamp current less the flip
current, so the flip node slows at the top codes as well.

| Code | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1 | 1.97 ns | 4.06 ns | 4.76 ns |
| 2.5 | 1.14 ns | 2.41 ns | 1.38 ns |
| 7.5 | 1.35 ns | 1.24 ns | 1.52 ns |
| 14 | 2.59 ns | 1.26 ns (13.9) | 2.04 ns |

These are from runs with the trim codes of the old cell (12, 21, 7). The delay stays at 0.6 to 2.4 sample periods, so
the loop lag of the design review's case T2 is not mended by this cell. The booster loops' phase margin is not
measured: their nodes lie inside the cell, which has no break point for a loop probe.
