# Flip mirror at the lowest code at fast_hot

With the sinks fixed, the model bench at fast_hot still refused its nonlinearity figure. At the sweep's code 0.5 point
(vtune 0.432 V) the flip mirror carries nearly the whole clamp current, about 17 uA, while the trim diode carries a
few tenths of a microampere and holds the output node only 0.19 V below vdd. The flip device then has 0.193 V of vds
against a vdsat of 0.187 V, short of the sweep's 50 mV margin, and the trim diode reads vds = vgs = 0.193 V against a
vdsat of 0.149 V, which the check also counts although a diode cannot leave saturation.

The floor current into ictl makes this a little worse, because the ring's own 0.3 uA lets the sweep reach code 0.5 with
less current in the trim diode. Not mended. A wider flip pair lowers its vdsat by about 25 mV and still misses the
margin, and it adds noise and capacitance on the flip node.
