# Ring compression

The starved ring's frequency per unit of starving current fell by about a third from 8 uA to 55 uA at typical. A fit
of stage delay t = a + b/I gave a = 70 to 80 ps whatever the starving device: lengths of 0.13, 0.26 and 0.5 um and
widths up to three times the first cut all gave the same constant or a worse one. The constant comes from the
switching devices. Their overdrive at the starving current grows as the square root of the current, and the opposite
branch keeps conducting until its switch turns off, so the effective threshold of a stage moves with the current.
Wider switches do not help while their own gates are most of the node.

With a linear V-to-I this gave about 7.5 % endpoint nonlinearity over codes 2 to 13 at typical, and the trim's top
code reached only 24 % above code 16 with a mirror of (30 + trim)/46.

Fix: a 3 kohm rppd in the source of the NMOS master diode. The stages' starving devices see the master's gate voltage
without the drop, so their current grows faster than ictl, and that cancels the compression. Frequency per ictl is
then 8.0, 8.3, 7.9 MHz/uA at 6, 15 and 30 uA (typical), against 6.0 to 4.5 before. Above 30 uA it falls again, which
is where the V-to-I's clamp stops the ring near 280 MHz anyway. The trim mirror went back to (30 + trim)/46.
