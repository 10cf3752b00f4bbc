.subckt noovar_vco ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd vss

* starving bias masters
xmaster_n ictl ictl degeneration vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same size as a stage's starving nmos
* the master's source resistor makes the stages' current grow faster than ictl, which cancels the ring's own compression
xdegeneration degeneration vss vss rppd w=0.5u l=5.5u b=0  $ 3 kohm, flattest frequency per ictl over 6 to 30 ua
xmirror_n vbp ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ ictl into the pmos master, as a stage's starving nmos, within the 0.15 mw budget
xmaster_p vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ as a stage's starving pmos at its current

* reset drive
xreset_inverter reset rst_n vdd vss sg13g2_inv_1

* stage 0, reset pull-down driven by rst_n
xstarve_p0 sp0 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 7 ua/um at 125 mhz, vsg 0.54 v
xswitch_p0 n0 n14 sp0 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nmos for its lower mobility
xswitch_n0 n0 n14 sn0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ over 150 ua at full gate, about eight times the starving current at 125 mhz
xstarve_n0 sn0 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 20 ua/um at 125 mhz, vgs 0.61 v, gm/id 10
xreset0 n0 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sinks more than the starved pmos at the v-to-i clamp
xbuffer0 p0 n0 vdd vss sg13g2_buf_1  $ one flop input and its wire, rail to rail

* stage 1, sized as stage 0
xstarve_p1 sp1 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p1 n1 n0 sp1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n1 n1 n0 sn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n1 sn1 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset1 n1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer1 p1 n1 vdd vss sg13g2_buf_1

* stage 2, sized as stage 0
xstarve_p2 sp2 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p2 n2 n1 sp2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n2 n2 n1 sn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n2 sn2 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset2 n2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer2 p2 n2 vdd vss sg13g2_buf_1

* stage 3, sized as stage 0
xstarve_p3 sp3 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p3 n3 n2 sp3 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n3 n3 n2 sn3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n3 sn3 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset3 n3 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer3 p3 n3 vdd vss sg13g2_buf_1

* stage 4, sized as stage 0
xstarve_p4 sp4 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p4 n4 n3 sp4 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n4 n4 n3 sn4 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n4 sn4 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset4 n4 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer4 p4 n4 vdd vss sg13g2_buf_1

* stage 5, sized as stage 0
xstarve_p5 sp5 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p5 n5 n4 sp5 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n5 n5 n4 sn5 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n5 sn5 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset5 n5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer5 p5 n5 vdd vss sg13g2_buf_1

* stage 6, sized as stage 0
xstarve_p6 sp6 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p6 n6 n5 sp6 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n6 n6 n5 sn6 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n6 sn6 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset6 n6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer6 p6 n6 vdd vss sg13g2_buf_1

* stage 7, sized as stage 0
xstarve_p7 sp7 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p7 n7 n6 sp7 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n7 n7 n6 sn7 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n7 sn7 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset7 n7 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer7 p7 n7 vdd vss sg13g2_buf_1

* stage 8, sized as stage 0
xstarve_p8 sp8 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p8 n8 n7 sp8 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n8 n8 n7 sn8 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n8 sn8 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset8 n8 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer8 p8 n8 vdd vss sg13g2_buf_1

* stage 9, sized as stage 0
xstarve_p9 sp9 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p9 n9 n8 sp9 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n9 n9 n8 sn9 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n9 sn9 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset9 n9 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer9 p9 n9 vdd vss sg13g2_buf_1

* stage 10, sized as stage 0
xstarve_p10 sp10 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p10 n10 n9 sp10 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n10 n10 n9 sn10 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n10 sn10 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset10 n10 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer10 p10 n10 vdd vss sg13g2_buf_1

* stage 11, sized as stage 0
xstarve_p11 sp11 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p11 n11 n10 sp11 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n11 n11 n10 sn11 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n11 sn11 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset11 n11 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer11 p11 n11 vdd vss sg13g2_buf_1

* stage 12, sized as stage 0
xstarve_p12 sp12 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p12 n12 n11 sp12 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n12 n12 n11 sn12 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n12 sn12 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset12 n12 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer12 p12 n12 vdd vss sg13g2_buf_1

* stage 13, sized as stage 0
xstarve_p13 sp13 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p13 n13 n12 sp13 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n13 n13 n12 sn13 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n13 sn13 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset13 n13 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer13 p13 n13 vdd vss sg13g2_buf_1

* stage 14, sized as stage 0
xstarve_p14 sp14 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xswitch_p14 n14 n13 sp14 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xswitch_n14 n14 n13 sn14 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstarve_n14 sn14 ictl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xreset14 n14 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer14 p14 n14 vdd vss sg13g2_buf_1

.ends noovar_vco
