# Start-up deck

The deck saved only the phases, so v(vdd) was not there to set the threshold, and every edge measure failed. The deck
now saves v(vdd) with p0 and the ring's supply current. A vector element cannot be spliced into a measure line with
$&, so the window of the power measure goes through two scalar vectors first.

At slow_cold the first cut's ring ran near 25 MHz at vmid, since the V-to-I's zero had moved, and the deck found too
few edges. With the replica V-to-I the ring starts at 101 MHz there. The bias of the new V-to-I settles about 16 ns
after the supply ramp, so reset is now held for 18 ns.
