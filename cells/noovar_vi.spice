.subckt noovar_vi vtune vmid test_open trim0 trim1 trim2 trim3 trim4 ictl ibias vdd vss

* bias
* every ratio is a count of equal fingers, since the kit's current density grows with the finger width
xbias ibias ibias bias_foot vss sg13_lv_nmos w=8u l=0.5u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u  $ 20 ua in 8 fingers of 1/0.5 um, w/l low enough that every sink keeps 50 mv above vdsat at fast_hot, and half the gate area of l = 1 for a fast bias
xsink_bias pbias ibias sink_bias_foot vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u  $ 10 ua into the pmos master
xpbias pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u  $ 10 ua in 10 fingers, 1 ua/um, vdsat 0.13 v
xbooster_load booster_gate pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.7u ps=10.7u  $ 4 ua
xreplica_booster_load replica_booster_gate pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.7u ps=10.7u  $ 4 ua
xfloor ictl pbias vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about 0.3 ua, keeps the ring turning below the zero of the tuning current

* sink degeneration
* every sink keeps 1 um of resistor width a finger, so the ratios stay counts of fingers
xbias_degeneration bias_foot vss vss rppd w=8u l=85u b=0  $ 22 kohm a finger, 55 mv at 2.5 ua
xsink_bias_degeneration sink_bias_foot vss vss rppd w=4u l=85u b=0  $ as the master
xsink_degeneration sink_foot vss vss rppd w=14u l=85u b=0  $ as the master
xreplica_sink_degeneration replica_sink_foot vss vss rppd w=10u l=85u b=0  $ as the master
xclamp_degeneration clamp_foot vss vss rppd w=7u l=82.6u b=0  $ 3 % short of the others, to hold the centre current that the degeneration moved

* input selection
* the switches sit at the common-gate source, where a gate at vdd has full overdrive and a fixed drop
xresistor vtune tune_end vss rppd w=1u l=76u b=0  $ 20 kohm, kvco 750 mhz/v with the output gain, the least load the integrator may drive
xtest_resistor vmid test_end vss rppd w=1u l=76u b=0  $ matches the tuning resistor
xinvert_test test_n test_open vdd vss sg13g2_inv_1
xselect tune_end test_n source vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 300 ohm, 1.5 % of the resistor
xtest_select test_end test_open source vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as the tuning switch

* signal common gate
xsink source ibias sink_foot vss sg13_lv_nmos w=14u l=0.5u ng=14 ad=4.76p as=4.76p pd=37.52u ps=37.52u  $ 35 ua, the replica sink plus 10 ua of clamp margin
xbooster booster_gate source vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 ua/um, weak inversion holds the source near 0.33 v, l = 1 for gain
xcommon_gate drain common_gate_gate source vss sg13_lv_nmos w=12u l=0.26u ad=4.08p as=4.08p pd=24.7u ps=24.7u  $ 2 ua/um at most, vdsat under 0.1 v
vbooster_probe common_gate_gate booster_gate 0  $ loop break for the booster's stability deck, 0 v in series changes nothing

* replica at vmid
xreplica_resistor vmid replica_end vss rppd w=1u l=76u b=0  $ matches the tuning resistor
xreplica_select replica_end vdd replica_source vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ always on, as the tuning switch
xreplica_sink replica_source ibias replica_sink_foot vss sg13_lv_nmos w=10u l=0.5u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u  $ 25 ua, 3 ua above the replica resistor current at fast_hot
xreplica_booster replica_booster_gate replica_source vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as the booster
xreplica_common_gate replica_drain replica_common_gate_gate replica_source vss sg13_lv_nmos w=12u l=0.26u ad=4.08p as=4.08p pd=24.7u ps=24.7u  $ as the common gate
vreplica_booster_probe replica_common_gate_gate replica_booster_gate 0  $ as the signal branch's
xreplica_diode replica_drain replica_drain replica_diode_top vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ 4 to 16 ua, wide for a low vsg at 1.14 v
xreplica_mirror source replica_drain replica_mirror_top vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=6.8p as=6.8p pd=46.8u ps=46.8u  $ 1:1, returns the replica current to the signal source

xreplica_diode_degeneration vdd replica_diode_top vss rppd w=1u l=9.5u b=0  $ 2.5 kohm, 40 mv at 16 ua, the most that leaves the replica common gate 50 mv above vdsat at slow_cold
xreplica_mirror_degeneration vdd replica_mirror_top vss rppd w=1u l=9.5u b=0  $ as the diode's

* sign inversion and clamp
xflip_diode drain drain vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ad=2.72p as=2.72p pd=18.7u ps=18.7u  $ up to 23 ua, l = 0.26 for a pole near 1 ghz, wide for a low vsg at 1.14 v
xflip output drain vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ad=2.72p as=2.72p pd=18.7u ps=18.7u  $ 1:1 with its diode
xclamp clamp ibias clamp_foot vss sg13_lv_nmos w=7u l=0.5u ng=7 ad=2.38p as=2.38p pd=18.76u ps=18.76u  $ 17.5 ua, caps ictl near 2.1 times its centre value
* the cascode holds the clamp sink's drain at the common-gate source voltage, so that it matches the other sinks
xclamp_cascode output cascode_gate clamp vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=10.7u ps=10.7u  $ 4 fingers at 4.4 ua, as its bias diode
xcascode_load cascode_gate pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.7u ps=10.7u  $ 4 ua
xcascode_diode cascode_gate cascode_gate cascode_foot vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ one and a half cascode fingers, which splits the margin between the cascode at slow_cold and the clamp sink at fast_hot
xcascode_foot cascode_foot cascode_foot vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as the booster, so the foot sits at the source voltage

* trim mirror
xtune_diode output output vdd vdd sg13_lv_pmos w=6.6u l=0.26u ng=22 ad=2.24p as=2.24p pd=28.2u ps=28.2u  $ 22 fingers of 0.3 um, gain 46/22 to the ring at mid trim, l = 0.26 for a pole near 300 mhz
xbase_mirror base output vdd vdd sg13_lv_pmos w=9u l=0.26u ng=30 ad=3.06p as=3.06p pd=38.4u ps=38.4u  $ 30 fingers, the fixed part of (30 + trim)/46
xbase_switch ictl vss base vdd sg13_lv_pmos w=6u l=0.13u ng=30 ad=2.04p as=2.04p pd=32.4u ps=32.4u  $ always on, matches the trim switches' drop
xtrim_mirror0 leg0 output vdd vdd sg13_lv_pmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 1 unit
xtrim_mirror1 leg1 output vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=2 ad=0.204p as=0.204p pd=2.56u ps=2.56u  $ 2 units
xtrim_mirror2 leg2 output vdd vdd sg13_lv_pmos w=1.2u l=0.26u ng=4 ad=0.408p as=0.408p pd=5.12u ps=5.12u  $ 4 units
xtrim_mirror3 leg3 output vdd vdd sg13_lv_pmos w=2.4u l=0.26u ng=8 ad=0.816p as=0.816p pd=10.2u ps=10.2u  $ 8 units
xtrim_mirror4 leg4 output vdd vdd sg13_lv_pmos w=4.8u l=0.26u ng=16 ad=1.63p as=1.63p pd=20.5u ps=20.5u  $ 16 units
xtrim_switch0 ictl enable0 leg0 vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u  $ 0.2 um a unit, as the base switch
xtrim_switch1 ictl enable1 leg1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=2 ad=0.136p as=0.136p pd=2.16u ps=2.16u  $ 2 units, in step with its leg
xtrim_switch2 ictl enable2 leg2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=4 ad=0.272p as=0.272p pd=4.32u ps=4.32u  $ 4 units, in step with its leg
xtrim_switch3 ictl enable3 leg3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=8 ad=0.544p as=0.544p pd=8.64u ps=8.64u  $ 8 units, in step with its leg
xtrim_switch4 ictl enable4 leg4 vdd sg13_lv_pmos w=3.2u l=0.13u ng=16 ad=1.09p as=1.09p pd=17.3u ps=17.3u  $ 16 units, in step with its leg

* trim decode
xinvert0 enable0 trim0 vdd vss sg13g2_inv_1
xinvert1 enable1 trim1 vdd vss sg13g2_inv_1
xinvert2 enable2 trim2 vdd vss sg13g2_inv_1
xinvert3 enable3 trim3 vdd vss sg13g2_inv_1
xinvert4 enable4 trim4 vdd vss sg13g2_inv_1

* wire loads
xc_source source vss cparasitic c=4f
xc_tune_end tune_end vss cparasitic c=2f
xc_test_end test_end vss cparasitic c=2f
xc_booster_gate booster_gate vss cparasitic c=2f
xc_drain drain vss cparasitic c=3f
xc_output output vss cparasitic c=6f
xc_ictl ictl vss cparasitic c=6f
xc_pbias pbias vss cparasitic c=3f
xc_replica_source replica_source vss cparasitic c=3f
xc_replica_booster_gate replica_booster_gate vss cparasitic c=2f
xc_replica_drain replica_drain vss cparasitic c=3f
xc_replica_diode_top replica_diode_top vss cparasitic c=2f
xc_replica_mirror_top replica_mirror_top vss cparasitic c=2f
xc_bias_foot bias_foot vss cparasitic c=2f
xc_sink_bias_foot sink_bias_foot vss cparasitic c=2f
xc_sink_foot sink_foot vss cparasitic c=2f
xc_replica_sink_foot replica_sink_foot vss cparasitic c=2f
xc_clamp_foot clamp_foot vss cparasitic c=2f
xc_test_n test_n vss cparasitic c=2f
xc_clamp clamp vss cparasitic c=2f
xc_cascode_gate cascode_gate vss cparasitic c=2f

.ends noovar_vi
