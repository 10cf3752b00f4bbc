* noovar_bias
.subckt noovar_bias ibias iota ivi vdd vss

* pmos master and mirrors
xmaster ibias ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; 20 uA diode, gm/ID 7 at l 1 um for matching
xota iota ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; 1:1, 20 uA to the ota, l 1 um keeps the ratio at 1.14 V
xvi ivi ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u ; 1:1, 20 uA to the v-to-i

* wire loads
xwibias ibias vss cparasitic c=5f
xwiota iota vss cparasitic c=10f
xwivi ivi vss cparasitic c=10f
.ends noovar_bias
