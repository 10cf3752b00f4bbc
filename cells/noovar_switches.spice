.subckt noovar_switches sum vint run test_open vdd vss

* mode decode
xinvert_run run_n run vdd vss sg13g2_inv_1
xreset_or reset run_n test_open vdd vss sg13g2_or2_1
xinvert_reset reset_n reset vdd vss sg13g2_inv_1

* integrator reset, sum to vint
xreset_n sum reset vint vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 1 kohm at 0.6 v, discharges cint in a few ns
xreset_p sum reset_n vint vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ twice the nmos for its lower mobility

* wire loads
xc_run_n run_n vss cparasitic c=2f
xc_reset reset vss cparasitic c=2f
xc_reset_n reset_n vss cparasitic c=2f

.ends noovar_switches
