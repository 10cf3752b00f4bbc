.subckt noovar_switches sum vint run rst_n test_open vdd vss

* mode decode
xinvert_run run_n run vdd vss sg13g2_inv_1
xreset_or reset run_n test_open vdd vss sg13g2_or2_1
xinvert_reset reset_n reset vdd vss sg13g2_inv_1

* integrator reset, sum to vint
* The input current of up to 50 ua flows through this switch in reset, and at slow_cold an nmos gate at vdd sits
* at its threshold at 0.6 v. Its gate is therefore driven from the boosted rail, about 0.2 vdd above vdd.
xreset_n sum gate vint vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=22.1u ps=25.9u  $ about 200 ohm at slow_cold with its gate at 1.37 v
xreset_p sum reset_n vint vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=9.36u  $ keeps the switch on while the boosted rail builds at power-up

* gate driver on the boosted rail
xgate_up gate reset_n boost boost sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ charges the switch gate in a few hundred ps
xgate_cascode gate vdd gate_low vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ splits the boosted level, which would pass the kit's 1.5 v drain limit on one device
xgate_down gate_low reset_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ opens the switch within one gate delay of reset_n

* pump clock, a seven-stage ring that runs only in reset
* The kick follows ring0. The transfer window is the overlap of ring0 and ring5 low, the precharge window that of
* ring2 and ring5 high, and each sits at least one stage inside its half of the kick, so the precharge and the
* transfer switches never conduct together.
xring_enable ring0 reset ring6 vdd vss sg13g2_nand2_1
xring_1 ring1 ring0 vdd vss sg13g2_inv_1
xring_2 ring2 ring1 vdd vss sg13g2_inv_1
xring_3 ring3 ring2 vdd vss sg13g2_inv_1
xring_4 ring4 ring3 vdd vss sg13g2_inv_1
xring_5 ring5 ring4 vdd vss sg13g2_inv_1
xring_6 ring6 ring5 vdd vss sg13g2_inv_1
xkick_driver kick ring0 vdd vss sg13g2_inv_2
xtransfer_window transfer_n ring0 ring5 vdd vss sg13g2_or2_1
xprecharge_window precharge_n ring2 ring5 vdd vss sg13g2_nand2_1

* boost pump
* The kick lifts node pump by vdd times cpump over its total capacitance, which the divider capacitor sets near
* 0.2, so the boosted rail stays below the 1.6 v that the kit's model allows across a gate, at 1.26 v too.
xpump_cap pump kick cap_cmim w=4.47u l=4.47u  $ 30 ff, bottom plate on the driven side
xdivider_cap pump vss cap_cmim w=8.76u l=8.76u  $ 115 ff, sets the lift near 0.2 vdd
xprecharge pump precharge_n vdd boost sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ recharges the pump node within its three-stage window, well on the boosted rail
xtransfer boost transfer_n pump boost sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ a gate at vdd keeps it off, since the lift is below its threshold
xkeeper boost reset vdd boost sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the rail at vdd out of reset, off once it is boosted
* Out of reset the stopped ring leaves both pump switches off, and the pump node would float between its capacitors,
* which left the loop-gain and noise decks without an operating point at the slow corner.
xrest pump reset vdd boost sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the pump node at vdd out of reset, as the keeper holds the rail

* dac park
* While rst_n is low the ranks are cleared and every xor is low, so the elements sink about 80 ua from the summing
* node, which the reset switch would carry at a drop of 0.1 to 0.25 v. This branch sources that current from vdd, as
* the elements would at mid-code. It follows rst_n and not the switch, since the flops run for two edges before the
* switch opens and in test mode, and the xors then draw about the mid-code current themselves.
xpark_switch park rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ full overdrive at the rail, about 150 ohm
xpark park sum vss rppd w=1u l=31u b=0  $ 8.2 kohm, 72 ua at vcm, the all-low element current less the fixed element's

* wire loads
xc_run_n run_n vss cparasitic c=2f
xc_reset reset vss cparasitic c=2f
xc_reset_n reset_n vss cparasitic c=2f
xc_gate gate vss cparasitic c=3f
xc_gate_low gate_low vss cparasitic c=1f
xc_boost boost vss cparasitic c=3f
xc_pump pump vss cparasitic c=3f
xc_ring0 ring0 vss cparasitic c=2f
xc_ring1 ring1 vss cparasitic c=2f
xc_ring2 ring2 vss cparasitic c=2f
xc_ring3 ring3 vss cparasitic c=2f
xc_ring4 ring4 vss cparasitic c=2f
xc_ring5 ring5 vss cparasitic c=2f
xc_ring6 ring6 vss cparasitic c=2f
xc_kick kick vss cparasitic c=2f
xc_transfer_n transfer_n vss cparasitic c=2f
xc_precharge_n precharge_n vss cparasitic c=2f
xc_park park vss cparasitic c=2f

.ends noovar_switches
