# OTA loop deck without an operating point at slow_cold

At slow_cold the ota_loop deck failed its operating point after gmin and source stepping, and ngspice's transient
fallback then ran past the bench's 30 minutes. The ring VCO, the load of the V-to-I, was out of reset, and a free ring
has only its metastable point. Moving the Miller capacitor in a test copy made typical fail the same way.

The ring is now held in reset with nodesets at its reset levels, which gives a well-posed operating point at every
corner, and the control pin still sees the same gates. The transient fallback is cut to 1 ns, and the post script
refuses a run whose log shows it, since an ac run on a transient operating point has no meaning.
