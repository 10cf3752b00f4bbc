.subckt noovar vin vcm vmid vrefp vrefn ibias clk rst_n test_open trim0 trim1 trim2 trim3 trim4 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd vddd vss

* bias
xbias ibias iota ivi vdd vss noovar_bias

* integrator
xrc vin sum vint vss noovar_rc
xota sum vcm vint iota vdd vss noovar_ota
xswitches sum vint run rst_n test_open vdd vss noovar_switches

* quantizer
xvi vint vmid test_open trim0 trim1 trim2 trim3 trim4 ictl ivi vdd vss noovar_vi
xvco ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd vss noovar_vco
xsampler clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 run vrefp vrefn vddd vss noovar_sampler

* feedback
xdac x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 sum vrefp vss noovar_dac

* wire loads between blocks
* the summing node runs past all 15 element ends, so it carries the most wire
xwsum sum vss cparasitic c=25f
xwvint vint vss cparasitic c=15f
xwictl ictl vss cparasitic c=8f
xwrun run vss cparasitic c=5f
xwp0 p0 vss cparasitic c=4f
xwp1 p1 vss cparasitic c=4f
xwp2 p2 vss cparasitic c=4f
xwp3 p3 vss cparasitic c=4f
xwp4 p4 vss cparasitic c=4f
xwp5 p5 vss cparasitic c=4f
xwp6 p6 vss cparasitic c=4f
xwp7 p7 vss cparasitic c=4f
xwp8 p8 vss cparasitic c=4f
xwp9 p9 vss cparasitic c=4f
xwp10 p10 vss cparasitic c=4f
xwp11 p11 vss cparasitic c=4f
xwp12 p12 vss cparasitic c=4f
xwp13 p13 vss cparasitic c=4f
xwp14 p14 vss cparasitic c=4f
xwx0 x0 vss cparasitic c=4f
xwx1 x1 vss cparasitic c=4f
xwx2 x2 vss cparasitic c=4f
xwx3 x3 vss cparasitic c=4f
xwx4 x4 vss cparasitic c=4f
xwx5 x5 vss cparasitic c=4f
xwx6 x6 vss cparasitic c=4f
xwx7 x7 vss cparasitic c=4f
xwx8 x8 vss cparasitic c=4f
xwx9 x9 vss cparasitic c=4f
xwx10 x10 vss cparasitic c=4f
xwx11 x11 vss cparasitic c=4f
xwx12 x12 vss cparasitic c=4f
xwx13 x13 vss cparasitic c=4f
xwx14 x14 vss cparasitic c=4f
.ends noovar
