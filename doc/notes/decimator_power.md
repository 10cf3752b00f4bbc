# Decimator power above its budget

The plan gave the decimator about 1.0 mW, and the analog part's 1.85 to 2.57 mW at typical leaves it about 1.9 mW
under the specification's 4.5 mW. The routed decimator draws 4.84 mW at typical (`make decimator` in the CI runs of commits
05f9f45 and 4025ae8: a gate-level simulation of the routed netlist with its SDF in Icarus, driven by the model's -3 dBFS
bitstream, read by OpenSTA with the typical Liberty and the routed parasitics).

| Share | Power |
|---|---|
| clock tree, 51 buffers | 1.04 mW |
| clocking of the registers, every bit held low | 2.02 mW |
| logic | 1.77 mW |
| leakage | 0.0002 mW |

A report of the same power run by instance (commit 7b1b574, the same RTL and flow) gives the rest. The clock pins
cost about 27 uW a flip-flop at 500 MHz, against the 16 uW that the Liberty's internal power of the clock pin alone
gives. The 30 flip-flops that take bits[14:0] on the falling edge and hold them for the rising edge
draw about 1.29 mW, the integrators and counts about 1.1 mW, and the combs behind the clock gate about 0.25 mW.

The first estimate, 10.5 mW (commit 850c4c1), came from OpenSTA's propagation of the bits' toggle rates, which gave the popcount's
registers about 8 toggles a cycle. The gate-level activity replaced it.

The clocking alone is above the budget, so the full-rate part needs fewer registers, for example a front end that runs
on the falling edge with its outputs retimed once, in place of the second rank of 15 flip-flops (about 0.65 mW), and
a narrower first stage of the count. The power row stays in signoff/pending until then.
