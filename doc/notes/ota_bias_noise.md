# OTA cascode bias noise through the pair's drain

The first cascoded OTA took its cascode bias current from a pmos mirror of a pmos diode, itself fed by an nmos mirror
of the 20 uA master. Its input-referred share was 33.9 uV at typical, and the bias chain gave most of the excess:
the nmos feeding the pmos diode 15.0 uV, the pmos source 13.3 uV, the pmos diode 12.1 uV and the master diode
11.4 uV, most of it flicker noise.

Noise at the cascode's gate moves the pair's drain, and the pair's gds turns that into output current. The pair sits
at a vds near 0.2 V, so this path is about 1/30 of the gate noise referred to the input, and the bias node's
impedance of about 25 kohm makes a few pA/sqrt(Hz) from the current source into tens of nV/sqrt(Hz) at the gate.

A pmos source of 4 um length at 10 uA brought the share to 27.1 uV. The replica that sets the cascode's gate is now
fed from vdd through a 31 kohm rppd, which has no flicker noise, and the pmos chain is gone from the first stage. The
share fell to 21.6 uV with the other sizes unchanged, and in the final cell the resistor, the replica and its
degeneration give 2.3 to 2.8 uV each. The second stage's cascode still
takes its bias from a pmos mirror, where the noise is divided by the first stage's gain.
