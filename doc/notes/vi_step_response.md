# V-to-I step response

The step deck (benches/vi_step.sp) steps the source of vtune by 20 mV through 1 kohm with 20 ps edges, with the ring
and its 15 flop loads held in reset, and takes the delay from the step to 50 % of the change of ictl. The delay follows
the code, from two causes. Near code 1 the trim diode and ictl carry about 1 uA, and their poles fall below 100 MHz.
Near the clamp the flip pair's current approaches zero, since the output is the clamp current less the flip current, so
the flip node slows at the top codes as well.

The code of each step is the centre code that the deck measures on the free ring at vmid, scaled by the ratio of ictl
to its value at vmid, so it ignores the ring's compression. At slow_cold the step near code 14 therefore sits near code
13 of the ring.

| Code | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1 | 1.96 ns | 4.05 ns | 4.76 ns |
| 2.5 | 1.15 ns | 2.53 ns | 1.38 ns |
| 7.5 | 1.35 ns | 1.23 ns | 1.52 ns |
| 14 | 2.82 ns | 2.80 ns | 2.04 ns |

The delay stays at 0.6 to 2.4 sample periods and follows the code, so the loop lag of the design review's case T2 is
not mended by this cell. The booster loops' phase margin is not measured: their nodes lie inside the cell, which has no
break point for a loop probe.

The whole modulator at typical and vin = 0.55 V (dc_codes, schematic) shows the same lag. After the release vint starts
at 0.761 V and swings 0.518, 0.697, 0.565, 0.670, 0.588, 0.648, 0.605 and 0.637 V at its turning points, a period of
about 8.5 samples and a decay of about 0.55 a period (pole radius near 0.93). The codes settle to 8 and 9 after about
30 samples, and the 64 measured codes from sample 8 span 6 to 12, so the loop_stability row (span at most 4) is missed.

That run had Cint at 1.2 pF and the reset without its park branch. With Cint at 1.8 pF and the park branch the same
loop settles within the discarded samples (see the note on the loop's code span), while the V-to-I's lag is unchanged.
