* noovar_ota
.subckt noovar_ota inm inp out ibias vdd vss

* the first stage is an nmos pair with an nmos cascode on the output side only, over degenerated pmos mirror loads.
* pmos cascodes as well leave no room above the output at fast_hot, where the drive's vsg is 0.43 V. a folded stage
* puts a pmos source carrying more than the pair's current and an nmos mirror into the signal path, which the noise
* budget and the 1 mW do not allow. a cascode on the diode side would need the mirror node 0.5 V up at slow_cold, so
* that side's pair drain sits on the mirror node.
* headroom is vds - vdsat at slow_cold (ss, 1.14 V, -40 C) over vint 0.42 to 0.86 V, ota_gain deck.

* bias
xdiode ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 20 uA master, 5 um fingers as every sink; headroom 322 mV
xtail tail ibias vss vss sg13_lv_nmos w=105u l=0.5u ng=21 ad=20.7p as=20.7p pd=118.3u ps=118.3u ; 21 fingers, 395 uA at its lower vds, the most that 1 mW leaves beside the second stage; headroom 74 mV
* the cascode gate is a replica of the cascode lifted by a resistor drop over the tail, so the pair's drain sits 0.17
* to 0.24 V over the tail at every corner, where a gate-source drop alone moved 0.19 V. the replica is fed from vdd
* through a resistor, since a pmos source there put its flicker noise on the pair's drain.
xshift_resistor vdd cascode_gate vss rppd w=1u l=120u ; 31 kohm, 11 uA
xshift cascode_gate cascode_gate shift_foot vss sg13_lv_nmos w=3.3u l=0.26u ad=1.12p as=1.12p pd=7.28u ps=7.28u ; 3.2 ua/um, near the cascode's 2.3; headroom 394 mV
xshift_degeneration shift_foot tail vss rppd w=1u l=65u ; 16.8 kohm, sets the pair's vds

* input pair
xinm mirror inm tail vss sg13_lv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u ; gm/ID 19 at 200 uA for 3.7 mS, 60 um2 against flicker; headroom 157 mV
xinp pair_drain inp tail vss sg13_lv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u ; as xinm; headroom 75 mV
xcascode first cascode_gate pair_drain vss sg13_lv_nmos w=80u l=0.26u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u ; 2.3 ua/um for a low vdsat under the drive's gate; headroom 78 mV

* pmos load
* the output-side load is 9 % narrower than the diode's to cancel the 4 mV of offset that the unequal pair drains give.
xloadm mirror mirror loadm_source vdd sg13_lv_pmos w=66u l=0.75u ng=6 ad=12.5p as=15.8p pd=68.28u ps=90.88u ; gm/ID 8, l 0.75 um against flicker; headroom 453 mV
xloadp first mirror loadp_source vdd sg13_lv_pmos w=60u l=0.75u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u ; headroom 338 mV
xdegenerationm vdd loadm_source vss rppd w=4u l=3.8u ; 264 ohm, 53 mV, takes the loads' share from 18 to 14 uV
xdegenerationp vdd loadp_source vss rppd w=4u l=3.8u ; as the diode's

* second stage
xdrive out first vdd vdd sg13_lv_pmos w=110u l=0.26u ng=11 ad=22.4p as=22.4p pd=124.5u ps=124.5u ; gm/ID 12 at 335 uA for 4 mS, wide for a vsg that leaves the cascode room at slow_cold; headroom 136 mV
xsink_cascode out sink_gate sink_drain vss sg13_lv_nmos w=80u l=0.26u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u ; takes the sink's gds off the output, 7 dB of gain; headroom 121 mV
xsink sink_drain ibias vss vss sg13_lv_nmos w=90u l=0.5u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u ; 18:1, 320 uA; headroom 65 mV
* the sink cascode's gate is a replica of the cascode over a resistor drop, fed by a current that does not follow vdd.
xpbias_sink pbias ibias vss vss sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; one finger, 23 uA, since 4.5 uA left the sink cascode's gate rising past 20 ns at slow_cold; headroom 377 mV
xpbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.32p pd=9.04u ps=13.48u ; headroom 448 mV
xsink_bias_source sink_gate pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.32p pd=9.04u ps=13.48u ; 1:1; headroom 279 mV
xsink_bias sink_gate sink_gate sink_bias_foot vss sg13_lv_nmos w=4.4u l=0.26u ad=1.5p as=1.5p pd=9.48u ps=9.48u ; the sink cascode's current density; headroom 386 mV
xsink_bias_degeneration sink_bias_foot vss vss rppd w=1u l=29u ; 7.6 kohm, sets the sink's vds

* miller compensation
* rc sits well above 1/gm2 so that its zero lands near the loop crossing and returns the phase lost at the virtual ground.
xrc first zero vss rppd w=2u l=7u ; 0.94 kohm, zero near 230 MHz
xcc zero out cap_cmim w=26u l=26u ; 1 pF, loop crossing near 250 MHz

* wire loads
xwtail tail vss cparasitic c=8f
xwmirror mirror vss cparasitic c=5f
xwfirst first vss cparasitic c=5f
xwpair_drain pair_drain vss cparasitic c=3f
xwcascode_gate cascode_gate vss cparasitic c=3f
xwzero zero vss cparasitic c=3f
xwout out vss cparasitic c=10f
xwsink_drain sink_drain vss cparasitic c=5f
xwsink_gate sink_gate vss cparasitic c=2f
xwibias ibias vss cparasitic c=5f
.ends noovar_ota
