* integrator reset level with the dac's xors held low, or in test mode with seven of them high

.param vin=0.55
.param test=0

* supplies and references, ramped as in the whole-loop runs
vsupply vdd 0 pwl(0 0 1n {vdd})
vpositive vrefp 0 pwl(0 0 1n {vrefp})
vnegative vrefn 0 0
vcommon vcm 0 pwl(0 0 1n {vcm})
ibench ibias 0 pwl(0 0 1n 20u)
vsource source 0 pwl(0 0 1n {vin})
rsource source vin 1k

* integrator held in reset, or by test_open with the flops running
xbias ibias iota ivi vdd 0 noovar_bias
xrc vin sum vint 0 noovar_rc
xota sum vcm vint iota vdd 0 noovar_ota
vrun run 0 pwl(0 0 1n {test * vdd})
vtest test_open 0 pwl(0 0 1n {test * vdd})
xswitches sum vint run run test_open vdd 0 noovar_switches
xwsum sum 0 cparasitic c=25f
xwvint vint 0 cparasitic c=15f

* dac with every xor low, as the cleared sampler leaves it; in test mode seven xors are held high, next to the
* mean code of 7.5 that the toggling xors give there
vtestbits test_bits 0 pwl(0 0 1n {test * vrefp})
xbit0 x0 test_bits vrefn vrefp vrefn sg13g2_xor2_1
xbit1 x1 test_bits vrefn vrefp vrefn sg13g2_xor2_1
xbit2 x2 test_bits vrefn vrefp vrefn sg13g2_xor2_1
xbit3 x3 test_bits vrefn vrefp vrefn sg13g2_xor2_1
xbit4 x4 test_bits vrefn vrefp vrefn sg13g2_xor2_1
xbit5 x5 test_bits vrefn vrefp vrefn sg13g2_xor2_1
xbit6 x6 test_bits vrefn vrefp vrefn sg13g2_xor2_1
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
vload load_end 0 pwl(0 0 1n 0.33)

* The gate of the reset switch comes from a pump that runs only in reset, so an operating point cannot hold the
* reset state. The run starts from the supply ramp and reads vint where the whole-loop runs release, at 20.6 ns.
.save v(vint) v(sum) v(vcm) v(xswitches.boost) v(xswitches.gate)
.tran 10p 22n 0 20p uic
.control
set num_threads=1
run
meas tran vint_mean avg v(vint) from=19.6n to=20.6n
meas tran sum_mean avg v(sum) from=19.6n to=20.6n
meas tran vcm_level find v(vcm) at=20.6n
meas tran vint_low min v(vint) from=19.6n to=20.6n
meas tran vint_high max v(vint) from=19.6n to=20.6n
meas tran boost_low min v(xswitches.boost) from=19.6n to=20.6n
meas tran boost_high max v(xswitches.boost) from=0 to=22n
meas tran gate_mean avg v(xswitches.gate) from=19.6n to=20.6n
let vint_offset_mv = 1000*(vint_mean - vcm_level)
let sum_offset_mv = 1000*(sum_mean - vcm_level)
let vint_ripple_mv = 1000*(vint_high - vint_low)
let boost_low_v = boost_low
let boost_high_v = boost_high
let gate_v = gate_mean
print vint_offset_mv sum_offset_mv vint_ripple_mv boost_low_v boost_high_v gate_v
rusage
.endc
.end
