.subckt noovar_vi vtune trim0 trim1 trim2 trim3 trim4 ictl ibias vdd vss

* bias master and sinks
xbias ibias ibias vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 2.5 ua/um at l = 1, gm/id 13, keeps the sinks saturated down to 0.18 v
xoffset source ibias vss vss sg13_lv_nmos w=11.62u l=1u ad=3.95p as=3.95p pd=23.9u ps=23.9u  $ 28 ua, above the resistor current at code 15, sets the zero at 0.434 v
xclamp output ibias vss vss sg13_lv_nmos w=4.92u l=1u ad=1.67p as=1.67p pd=10.5u ps=10.5u  $ 12.3 ua, with the replica caps the ring near 280 mhz
xboost_sink boost_bias ibias vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 5 ua for the booster and its replica

* regulated common gate
xboost_diode boost_bias boost_bias vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 5 ua/um, vsg 0.67 v
xboost_load gate boost_bias vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1:1 with its diode
xboost gate source vss vss sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ 1 ua/um, weak inversion holds the source near 0.3 v
xcommon_gate drain gate source vss sg13_lv_nmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 7 ua/um at most, vgs 0.38 v
xresistor vtune source vss rppd w=0.5u l=38u b=0  $ 20 kohm, the least the integrator may drive

* source replica
* the replica cancels the booster's vgs, which moves 0.1 v from 27 to -40 c, and the vdd resistor sets the zero
* of the tuning current as a resistor ratio of vdd
xreplica_load replica_gate boost_bias vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as the booster load
xreplica_boost replica_gate replica_source vss vss sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ as the booster
xreplica_common_gate output replica_gate replica_source vss sg13_lv_nmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as the common gate
xreplica_ground replica_source vss vss rppd w=0.5u l=59.6u b=0  $ 32.3 kohm, in parallel with the vdd resistor equals the tuning resistor
xreplica_supply vdd replica_source vss rppd w=0.5u l=105.3u b=0  $ 57.1 kohm sets the zero near 0.36 vdd
xreplica_offset replica_source ibias vss vss sg13_lv_nmos w=7.2u l=1u ad=2.45p as=2.45p pd=15.8u ps=15.8u  $ 18 ua keeps the replica on at fast_hot

* sign inversion
xflip_diode drain drain vdd vdd sg13_lv_pmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 10 ua/um at most, l = 0.26 for a 1 ghz pole, vsg 0.6 v
xflip output drain vdd vdd sg13_lv_pmos w=3u l=0.26u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 1:1 with its diode

* trim mirror
xtune_diode output output vdd vdd sg13_lv_pmos w=4.4u l=0.13u ad=1.5p as=1.5p pd=9.48u ps=9.48u  $ 22 units of 0.2 um, gain 46/22 to the ring at mid trim, l = 0.13 for speed
xbase_mirror base output vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ 30 units, the fixed part of (30 + trim)/46
xbase_switch ictl vss base vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u  $ always on, matches the trim switches' drop
xtrim_mirror0 leg0 output vdd vdd sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u  $ 1 unit
xtrim_mirror1 leg1 output vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ 2 units
xtrim_mirror2 leg2 output vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ 4 units
xtrim_mirror3 leg3 output vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ 8 units
xtrim_mirror4 leg4 output vdd vdd sg13_lv_pmos w=3.2u l=0.13u ad=1.09p as=1.09p pd=7.08u ps=7.08u  $ 16 units
xtrim_switch0 ictl enable0 leg0 vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ least width, the others in step with their legs
xtrim_switch1 ictl enable1 leg1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtrim_switch2 ictl enable2 leg2 vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtrim_switch3 ictl enable3 leg3 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtrim_switch4 ictl enable4 leg4 vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u

* trim decode
xinvert0 enable0 trim0 vdd vss sg13g2_inv_1
xinvert1 enable1 trim1 vdd vss sg13g2_inv_1
xinvert2 enable2 trim2 vdd vss sg13g2_inv_1
xinvert3 enable3 trim3 vdd vss sg13g2_inv_1
xinvert4 enable4 trim4 vdd vss sg13g2_inv_1

* wire loads
xc_source source vss cparasitic c=3f
xc_gate gate vss cparasitic c=2f
xc_drain drain vss cparasitic c=3f
xc_output output vss cparasitic c=6f
xc_ictl ictl vss cparasitic c=6f
xc_boost boost_bias vss cparasitic c=3f
xc_replica_source replica_source vss cparasitic c=2f
xc_replica_gate replica_gate vss cparasitic c=2f

.ends noovar_vi
