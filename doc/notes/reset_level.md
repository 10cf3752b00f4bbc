# Integrator reset level

With rst_n low every XOR is low, so the fifteen elements sink about 80 uA from the summing node, less the fixed
element's 10 uA. The reset switch between the summing node and vint carried all of it, and vint sat 0.16 V above vcm
at typical and 0.22 V at slow_cold (vin = 0.55 V), so every release started about seven codes high.

A park branch now sources that current from vdd through an rppd resistor and a PMOS switch at the rail, where the
switch has full overdrive. The reset switch is three times wider. In the clean CI run dc_codes read vint − vcm at
release of 10 mV at typical, 4 mV at fast_hot and 58 mV at slow_cold for vin = 0.55 V, and −98 to +99 mV at slow_cold
over 0.40 to 0.82 V (schematic, ring VCO extracted). The reset_level deck (`make reset_level`) gives the same
operating point without the loop, with the V-to-I's input resistor into a fixed 0.33 V standing in for the V-to-I.

What is left is the input current, up to ±50 µA over the input range, through a transmission gate whose devices sit
near their thresholds at 0.6 V when the supply is 1.14 V at −40 C. A switch at mid-rail with full overdrive there
would need a bootstrapped gate.
