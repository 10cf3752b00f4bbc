# Switch in the tuning path

The V-to-I's resistor current, up to 25 uA, flows through the transmission gate from vint to vtune. At 0.6 V, mid
supply, both of its devices have little overdrive. With 4/8 um devices the gate measures 0.95 kohm at typical and
6.4 kohm at slow_cold (10 uA forced, 1.14 V, -40 C), so at slow_cold it adds a third to the 20 kohm resistor and bends
the tuning curve. Open. Either the gate grows about thirty times, which loads the OTA's output with several hundred fF,
or vtune is tied to vint and test mode relies on the integrator reset, which holds vint at vcm = vmid = 0.6 V. The
second changes the switch cell's function and needs agreement on the interface.
