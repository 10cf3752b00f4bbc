.subckt noovar_switches sum vint run test_open vdd vss

* mode decode
xinvert_run run_n run vdd vss sg13g2_inv_1
xreset_or reset run_n test_open vdd vss sg13g2_or2_1
xinvert_reset reset_n reset vdd vss sg13g2_inv_1

* integrator reset, sum to vint
xreset_n sum reset vint vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.52u ps=13.4u  $ about 500 ohm at 0.6 v at typical, near its threshold at slow_cold
xreset_p sum reset_n vint vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=15.1u ps=21.4u  $ twice the nmos for its lower mobility

* dac park
* In reset every xor is low, so the elements sink about 80 ua from the summing node, which the reset switch would
* carry at a drop of 0.1 to 0.25 v. This branch sources that current from vdd, as the elements would at mid-code.
xpark_switch park reset_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ full overdrive at the rail, about 150 ohm
xpark park sum vss rppd w=1u l=31u b=0  $ 8.2 kohm, 72 ua at vcm, the all-low element current less the fixed element's

* wire loads
xc_run_n run_n vss cparasitic c=2f
xc_reset reset vss cparasitic c=2f
xc_reset_n reset_n vss cparasitic c=2f
xc_park park vss cparasitic c=2f

.ends noovar_switches
