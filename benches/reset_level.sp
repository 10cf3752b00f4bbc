* integrator reset level with the dac's xors held low

.param vin=0.55

* supplies and references
vsupply vdd 0 {vdd}
vpositive vrefp 0 {vrefp}
vnegative vrefn 0 0
vcommon vcm 0 {vcm}
ibench ibias 0 20u
vsource source 0 {vin}
rsource source vin 1k

* integrator held in reset
xbias ibias iota ivi vdd 0 noovar_bias
xrc vin sum vint 0 noovar_rc
xota sum vcm vint iota vdd 0 noovar_ota
vrun run 0 0
vtest test_open 0 0
xswitches sum vint run test_open vdd 0 noovar_switches
xwsum sum 0 cparasitic c=25f
xwvint vint 0 cparasitic c=15f

* dac with every xor low, as the cleared sampler leaves it
xbit0 x0 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit1 x1 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit2 x2 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit3 x3 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit4 x4 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit5 x5 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit6 x6 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit7 x7 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit8 x8 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit9 x9 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit10 x10 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit11 x11 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit12 x12 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit13 x13 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit14 x14 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xdac x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 sum vrefp 0 noovar_dac

* the v-to-i's input, 20 kohm into its common-gate source
xload vint load_end 0 rppd w=1u l=76u b=0
vload load_end 0 0.33
.nodeset v(sum)=0.6 v(vint)=0.6

.control
set num_threads=1
optran 1 1 1 10p 1n 0
op
let vint_offset_mv = 1000*(v(vint) - v(vcm))
let sum_offset_mv = 1000*(v(sum) - v(vcm))
print vint_offset_mv sum_offset_mv
rusage
.endc
.end
