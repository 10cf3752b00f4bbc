# Decimator capture in the sampler's resolution tail

A ring phase that changes close to rank 1's sampling instant stretches the flop's clock to q. At slow_cold a phase
edge swept through that instant gave about 0.81 ns at 100 ps from it, 1.0 to 1.2 ns at 2 to 5 ps and 1.4 to 1.6 ns
within 1 ps (the capture bench's deck with one phase stepped, reltol 1e-3 and 1e-4 alike), about 0.23 ns more for
each tenfold step closer. In conversion the ring runs freely against clk, so such edges come in every long record.

The banks took bits[14:0] on the falling edge of clk, which the routed clock tree brought to the bank flops 1.56 to
1.76 ns after the rising edge that launched the bits. The earlier bit-timing deck settled every phase half a period
before the clock edge and gave a latest change of 0.951 ns at slow_cold, which the constraints took as the bits'
input delay. On the decimator as routed then (commit 5fb326b, signoff sim, schematic sampler and DAC, routed capture
path):

- bit_timing, phase edges stepped through rank 1's switch point in 0.1 ps steps, gave a latest change at the
  decimator's port of 2.24 ns and a setup margin of -0.82 ns at the bank flops at slow_cold.
- capture, the trimmed ring, sampler and DAC into bank 3's flops on transistors, counted no word that differed from
  the bits that the DAC was fed in 114 (open-loop test mode and a tuning input of 0.74 V). The same two decks at
  reltol 1e-4 counted one, where bit 0 rose 1.25 ns after its edge and bank 3 took a 0 at 1.56 ns. A bit that late
  needs a ring edge within about 1 to 2 ps of rank 1's instant, about one a record of this length.

The bits stay valid until the early rank clears them, 0.63 ns after the next rising edge at slow_cold, 0.65 ns at
slow_hot and 0.33 ns at fast_cold (bit_timing, same runs), so the window runs to about 2.7 ns at the bank flops at the
slow corners and the falling edge sat in its first half.

## Fix

Each bank's clock gate now drives its flops through three sg13g2_dlygate4sd1_1, which move the capture to 2.15 to
2.25 ns after the launching edge at slow_cold and 1.65 to 1.70 ns at fast_hot. The smallest delay cell changes by
2 % from -40 to 105 C at the slow corner (0.54 to 0.55 ns for three in a chain, transistor runs of the cells into
6 fF), as the early rank's clearing does, so the capture can sit late in the window at slow_cold without passing the
clearing at the hot slow corners.

The registers behind the banks (counts, sums, integrators and the group count) moved from bank 2's clock to a gate of
their own with bank 2's enable and no delay, so that the four bank trees are alike. Their capture edges spread over
0.20 ns at slow_cold before and 0.10 ns after.

Clock tree synthesis runs without latency balancing. With it the tool delayed the rest of clk by as much as the
banks' delay, and the data outputs missed their output delay.

The constraints time each Liberty corner with the bit timing that the bench gives at that Liberty corner's own
process, supply and temperature (benches/liberty_corners.toml, `make bit_timing`). The earlier constraints took the
latest change of slow_cold and the clearing of fast_hot at both corners. With the swept latest change that pairing
leaves a window of about 0.4 ns at the bank flops at the slow Liberty corner, narrower than the bank clock's spread
there with its derate and the flop's setup and hold, so no capture instant meets it.

## Attempts

The attempts ran as uncommitted variants of the RTL and flow settings on top of commit ff78acd. Slacks are from
decimator_flow's timing at the slow Liberty corner with a 5 % derate.

| Attempt | Result |
|---|---|
| capture on the next rising edge | by calculation from the routed tree at slow_cold, the capture reaches the flops 2.56 to 2.76 ns after the launching edge, at the early rank's clearing. The bits would need a hold delay of about two thirds of the tree's latency, which one set of constraints cannot size at both Liberty corners. Not built |
| one sg13g2_dlygate4sd3_1 on clk ahead of the phase count, the bank gates and the registers behind them | the tool balanced the rest of clk with 11 more buffers and the data outputs missed their output delay by 1.17 ns. Without balancing, the path from the phase count to valid missed setup by 0.03 ns |
| one sg13g2_dlygate4sd3_1 after each bank gate | setup and hold met. The cell's delay grows from 0.43 ns at slow_cold to 0.53 ns at slow_hot, so a capture late in the window at slow_cold passes the clearing at the hot slow corners |
| four sg13g2_dlygate4sd1_1 after each bank gate | the implementation run put a sg13g2_dlygate4sd3_1 on every bit to meet hold at the slow Liberty corner, and setup there fell to -0.29 ns |
| three sg13g2_dlygate4sd1_1 after each bank gate | in the product |

## Where it stands

On the routed decimator with the three delay cells (signoff sim bit_timing and `make bit_timing`,
doc/runs/bit_timing.txt), the setup margin at the bank flops is 0.22 ns at slow_cold_bcs, 0.29 ns at slow_cold,
0.49 ns at slow_hot and 0.63 to 0.81 ns at the other corners and crossings, and the hold margin 0.50 to 0.74 ns. At
the kit's slow Liberty corner (ss, 1.08 V, 125 C) they are 0.31 and 0.44 ns. The swept latest change depends on how close the
nearest phase edge lands to the switch point, which moves by tenths of a picosecond from sample to sample, so runs of
the bench on slightly different decks gave 1.72 to 2.24 ns at slow_cold. No capture instant bounds a tail that grows
by 0.23 ns a decade. The capture sits as late as hold at the slow Liberty corner allows.
