# Replica common gate at slow_cold

At slow_cold the replica common gate carries about 16 uA, and its drain, held by the replica PMOS diode with 4 kohm of
degeneration, left it 110 mV of vds against a vdsat of 100 mV. The tuning sweep asks for 50 mV above vdsat.

Fix: the replica diode and mirror are 20/0.5 um in 10 fingers, and each has 2.5 kohm (40 mV at 16 uA). The replica
common gate keeps 50 mV of margin for vtune from 0.40 to 0.85 V at slow_cold. The replica mirror's old 5 % shorter
resistor went with it, so the untrimmed centre moved down by about 3 % and slow_cold now trims to code 24 instead of 21.

The wider pair slowed the bias after the supply ramp at slow_cold: ictl reaches 2 % of its final value 19.3 ns after the
ramp (vi_step), and the start-up deck, which releases the ring at 18 ns, read 11.0 ns of settling against 0.97 ns
before. Both stay inside their rows, but the trim deck's release at 16 ns now comes before the bias has settled there.
