# OTA cascodes and the headroom over the corners

The first stage's output sits one drive vsg below vdd, and that vsg is 0.58 V at slow_cold and 0.43 V at fast_hot.
Everything in the first stage has to fit on either side of that node at both corners.

The first cascoded stage had pmos cascodes as well as the nmos one, over degenerated loads. At fast_hot the 0.43 V
above the output could not hold a load and a cascode, and the output-side pmos cascode sat at a vds of 42 mV against
a vdsat of 0.31 V. The pmos cascodes were taken out. The gain lost there came back from a cascode on the second
stage's sink, which took the sink's gds off the output and added 7 dB.

The nmos cascode's gate first came from an nmos diode whose source sat on the tail. The diode ran in strong inversion
and the cascode in weak inversion, so their difference, the pair's vds, went from 0.13 V at slow_cold to 0.32 V at
fast_hot, and the cascode left saturation at fast_hot. The gate now comes from a replica of the cascode at about its
current density, with a 16.8 kohm rppd between the replica's source and the tail. The pair's vds is then the
resistor's drop, 0.175 to 0.236 V at the three corners and at ss, 1.14 V, 105 C.

The diode side's pair drain sits on the mirror node, one load vsg and one degeneration drop below vdd. With 0.5 um
loads and 320 ohm of degeneration it reached 0.154 V against a vdsat of 0.160 V at ss, 1.14 V, 105 C, where the
phase-margin row is read. Longer loads at a lower current density and 264 ohm leave 27 mV there and 157 mV at
slow_cold.

The sink cascode's gate first came from a diode fed by a resistor from vdd. That current grows with vdd, so at
fast_hot the gate rose until the cascode left saturation at vint = 0.42 V (by 11 mV). The gate is now a replica of the
sink cascode over a 7.6 kohm rppd, fed by a pmos mirror of the bias current, and every device keeps at least 65 mV
over vint 0.42 to 0.86 V at slow_cold (ota_gain deck).
