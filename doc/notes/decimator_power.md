# Decimator power above its budget

The plan gave the decimator about 1.0 mW, and the analog part's 1.85 to 2.57 mW at typical leaves it about 1.9 mW
under the specification's 4.5 mW. The first decimator, with every register on the 500 MHz clock, drew 4.84 mW
(`make decimator` in the CI runs of commits 05f9f45 and 4025ae8). Every figure below is from `make decimator`: a
gate-level simulation of the routed netlist with its SDF in Icarus, driven by the model's -3 dBFS bitstream, read by
OpenSTA with the typical Liberty and the routed parasitics. Slacks are from decimator_flow at the slow and fast
Liberty corners with a 5 % derate. The attempts ran as uncommitted variants of the RTL on top of commit 1f8d8fa, and
the clean CI run of commit 4cd8682 gave the product's figures again (2.71 mW, +0.084 ns, +0.119 ns).

## Cause

A sg13g2_dfrbpq_1 costs about 40 uW at 500 MHz, clock pin, output and wire together, and about 10 uW at 125 MHz
(OpenSTA's power by instance on the product's routed netlist and its bitstream activity: the phase count's flops
and the count registers). The
first decimator held 70 registers on the full clock: 30 to take and hold the bits, 7 for the counts, 28 in the
sectioned integrators. Its clock tree took 1.04 mW, the registers' clocking 2.02 mW and the logic 1.77 mW.

## Attempts

| Attempt | Power | Slack, setup and hold | Result |
|---|---|---|---|
| four banks take the bits in turn on falling edges, behind clock gates on the inverted clock; counts, integrators and the rest at 125 MHz | 2.85 mW | not timed | the banks' 60 registers take 0.87 mW; the integrators' adders run a quarter as often |
| the popcount ahead of the banks, so that they hold 4-bit codes, taken on the rising edge | 2.45 mW | -0.58 ns, slow corner | the 15-bit popcount takes 2.1 ns at the slow Liberty, past the bits' window |
| one level of full adders ahead of the banks, 10 bits a bank, on falling edges | 2.76 mW | -0.25 ns into the banks, slow corner | even one full adder does not fit between the bits' latest change and the falling edge |
| raw banks on the falling edges of four gated clocks, two banks counted into registers and two counted on the way into the group sums, both combs in one step | 2.71 mW | +0.084 ns, +0.119 ns | in the product; clock tree 0.73 mW, registers' clocking 0.87 mW, logic 1.11 mW |
| the same with the bank gates on the inverted clock | 2.87 mW | -0.27 ns, slow corner | more logic power after placement, not kept |

Two flow settings were tried on the popcount-first netlist and left out: a core utilization of 60 % and a placement
density of 0.75 (2.51 against 2.47 mW), and no input buffers, whose gate-level simulation did not finish.

## Where it stands

With the banks behind three delay cells each and the registers behind them on a gate of their own
(doc/notes/decimator_capture.md), the decimator draws 2.69 mW, so the row reads 4.54 to 5.26 mW against 4.5 mW (CI
run of commit ccdc186): the clock tree 0.70 mW, the registers' clocking 0.87 mW and the logic 1.12 mW. On the
netlist of 2.71 mW before the delay cells, the 60 bank registers took 0.66 mW and the 105 clock inverters that the
flow places at the falling-edge registers another 0.12 mW, the clock buffers of the four bank trees 0.30 mW and the
500 MHz tree 0.20 mW. Taking 15 bits every 2 ns costs about 0.6 mW in
any arrangement of these registers, so a decimator within 1.9 mW needs the count from the sampler's own ranks, or a
sampler that gives the code in fewer bits, rather than a different arrangement of the logic.
