# V-to-I booster

The first netlist had the booster's drain on the common-gate source instead of on its gate. The gate then sat at vdd,
the common-gate device pulled its drain to the flip diode's limit and the output node rose to vdd, so no current
reached the ring at any vtune. The DC sweep of vtune from 0.3 to 0.9 V caught it, with the gate at 1.2 V and the source
at 0.42 V. With the booster's drain on the gate, the source holds 0.26 V within 2 mV over that sweep.
