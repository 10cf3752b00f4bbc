# OTA flicker noise and the phase it cost

The first OTA (pair 24/0.26 um, PMOS loads 10/0.26 um) gave 84 uVrms input-referred from 1 kHz to 8 MHz at typical, against the 60 uV limit. Flicker noise of the pair and the loads set it, with a corner near 300 kHz. The pair grew to 60/0.5 um and the loads to 24/1 um, which brought the noise to 49 uV.

The larger gates then cost the integrator loop 30 degrees (62 to 32 degrees at typical). The pair's gate capacitance adds to the 0.2 pF on the virtual ground, and the long-channel mirror puts its pole near 400 MHz. Raising the nulling resistor from 500 ohm to 2 kohm with Cc at 0.3 pF puts the compensation zero near the crossing and gives 61 to 73 degrees over the corners. A feed-forward capacitor across Rz also helped (8 degrees for 0.15 pF) but was left out, since it changes the loop filter.

The resistors alone give about 34 uV in band (source 1 kohm, Rin and the DAC), so the OTA's share is about 35 uV rather than 23. At fast_hot the total at vint is 55 uV. Half of the OTA's floor comes from the PMOS loads' channel noise, and at 1.14 V there is too little headroom to degenerate them.
