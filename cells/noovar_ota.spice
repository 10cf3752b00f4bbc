* noovar_ota
.subckt noovar_ota inm inp out ibias vdd vss

* bias
xdiode ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; 20 uA master, gm/ID 14 at l 0.5 um
xtail tail ibias vss vss sg13_lv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; 10:1 for 200 uA, vdsat 0.15 V under a 0.27 V source

* input pair
xinm mirror inm tail vss sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u ; gm/ID 19 at 95 uA for 1.8 mS, 30 um2 against flicker
xinp first inp tail vss sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u ; gm/ID 19 at 95 uA for 1.8 mS, 30 um2 against flicker

* pmos load
xloadm mirror mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.5u ps=38.1u ; gm/ID 6, l 1 um against flicker, vsg near the second stage's
xloadp first mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.5u ps=38.1u ; gm/ID 6, l 1 um against flicker, vsg near the second stage's

* second stage
xdrive out first vdd vdd sg13_lv_pmos w=50u l=0.26u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; gm/ID 7 at 0.55 mA for 3.8 mS, short l for the output pole
xsink out ibias vss vss sg13_lv_nmos w=120u l=0.5u ng=24 ad=22.8p as=24.3p pd=129u ps=140u ; 24:1, 0.55 mA at vds 0.6 V

* miller compensation
* rc sits well above 1/gm2 so that its zero lands near the loop crossing and returns the phase lost at the virtual ground.
xrc first zero vss rppd w=2u l=15.2u ; 2 kohm, zero near 300 MHz
xcc zero out cap_cmim w=14.2u l=14.2u ; 0.3 pF, loop crossing near 310 MHz

* wire loads
xwtail tail vss cparasitic c=5f
xwmirror mirror vss cparasitic c=3f
xwfirst first vss cparasitic c=5f
xwzero zero vss cparasitic c=3f
xwout out vss cparasitic c=10f
xwibias ibias vss cparasitic c=5f
.ends noovar_ota
