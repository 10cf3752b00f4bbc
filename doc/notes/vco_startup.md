# Start-up deck

The deck saved only the phases, so v(vdd) was not there to set the threshold, and every edge measure failed. The deck
now saves v(vdd) with p0 and the ring's supply current. A vector element cannot be spliced into a measure line with
$&, so the window of the power measure goes through two scalar vectors first.
