# Switch in the tuning path

The V-to-I's resistor current, up to 25 uA, flowed through a transmission gate from vint to vtune. At 0.6 V, mid
supply, both of its devices have little overdrive, and the 4/8 um gate measured 0.95 kohm at typical and 6.4 kohm at
slow_cold, a third of the 20 kohm resistor, which bent the tuning curve.

Fix: vtune is wired straight to vint, and the mode is chosen at the common-gate source. Two matched 20 kohm resistors,
one from vtune and one from vmid, each reach the source through an NMOS switch. The source sits near 0.35 V, so a gate
at vdd has full overdrive and each switch drops a fixed 300 ohm or so, which the replica branch carries too.
