* gm/ID sweep pmos l=1.0u
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

vd d 0 -0.6
vg g 0 0
vb b 0 0
xm d g 0 b sg13_lv_pmos w=1.0u l=1.0u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.control
dc vg 0 -1.2 -0.01
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata sweep.txt id gm
.endc

.end
