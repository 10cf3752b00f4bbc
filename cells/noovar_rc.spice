* noovar_rc
.subckt noovar_rc vin sum vint vss

* input resistor
xrin vin sum vss rppd w=2u l=30.7u ; 4 kohm, 2 um wide for matching and low flicker

* integrator zero and capacitor
xrz sum zero vss rppd w=2u l=8.24u ; 1.1 kohm for b near 0.5, final value from the loop model
xcint zero vint cap_cmim w=35u l=35u ; 1.8 pF, a near 0.45, for a total loop delay near 1 Ts

* wire loads
xwzero zero vss cparasitic c=5f
.ends noovar_rc
