* noovar_rc
.subckt noovar_rc vin sum vint vss

* input resistor
xrin vin sum vss rppd w=2u l=30.7u ; 4 kohm, 2 um wide for matching and low flicker

* integrator zero and capacitor
xrz sum zero vss rppd w=2u l=8.24u ; 1.1 kohm for b near 0.5, final value from the loop model
xcint zero vint cap_cmim w=28.5u l=28.5u ; 1.2 pF for a near 0.75, final value from the loop model

* wire loads
xwzero zero vss cparasitic c=5f
.ends noovar_rc
