* ring vco start-up from reset release

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=400

* supply ramp in place of an operating point, which often fails with the flops and the V-to-I
* reset is held for 18 ns, until the bias has settled
vsupply vdd 0 pwl(0 0 1n {vdd})
vmid_source vmid_ideal 0 0.6
rmid vmid_ideal vmid 200
vcm_source vcm_ideal 0 0.6
rintegrator vcm_ideal vint 1k
vtest test_open 0 {vdd}
vclock clock 0 0
vreset rst_n 0 pwl(0 0 18n 0 18.05n {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

ibench ibias 0 pwl(0 0 1n 20u)
xbias ibias iota ivi vdd 0 noovar_bias
xota_bias iota iota 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvi vint vmid test_open trim0 trim1 trim2 trim3 trim4 ictl ivi vdd 0 noovar_vi
vmeter_vco vdd vdd_vco 0
xvco ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd_vco 0 noovar_vco

* rank-1 flop loads, clock parked
xflop0 q0 clock p0 vdd vdd 0 sg13g2_dfrbpq_1
xflop1 q1 clock p1 vdd vdd 0 sg13g2_dfrbpq_1
xflop2 q2 clock p2 vdd vdd 0 sg13g2_dfrbpq_1
xflop3 q3 clock p3 vdd vdd 0 sg13g2_dfrbpq_1
xflop4 q4 clock p4 vdd vdd 0 sg13g2_dfrbpq_1
xflop5 q5 clock p5 vdd vdd 0 sg13g2_dfrbpq_1
xflop6 q6 clock p6 vdd vdd 0 sg13g2_dfrbpq_1
xflop7 q7 clock p7 vdd vdd 0 sg13g2_dfrbpq_1
xflop8 q8 clock p8 vdd vdd 0 sg13g2_dfrbpq_1
xflop9 q9 clock p9 vdd vdd 0 sg13g2_dfrbpq_1
xflop10 q10 clock p10 vdd vdd 0 sg13g2_dfrbpq_1
xflop11 q11 clock p11 vdd vdd 0 sg13g2_dfrbpq_1
xflop12 q12 clock p12 vdd vdd 0 sg13g2_dfrbpq_1
xflop13 q13 clock p13 vdd vdd 0 sg13g2_dfrbpq_1
xflop14 q14 clock p14 vdd vdd 0 sg13g2_dfrbpq_1

.control
set num_threads=1
save v(p0) v(vdd) i(vmeter_vco)
tran 5p 62n 0 40p uic
let threshold = v(vdd)[length(v(vdd)) - 1] / 2
let release = 18.025e-9

* rising edges of p0
let edges = vector(5)
let k = 0
while k < 5
  let r = k + 1
  meas tran edge when v(p0)=$&threshold rise=$&r
  let edges[k] = edge
  let k = k + 1
end

* periods and the first within 1 % of the last, from there on
let periods = vector(4)
let k = 0
while k < 4
  let periods[k] = edges[k + 1] - edges[k]
  let k = k + 1
end
let final = periods[3]
let settled = edges[4]
let k = 3
while k >= 0
  if abs(periods[k] - final) <= 0.01 * final
    let settled = edges[k]
  else
    break
  end
  let k = k - 1
end
let settle_ns = (settled - release) * 1e9
let period_ns = final * 1e9
print period_ns
print settle_ns

* ring power over the last two periods
let window_start = edges[2]
let window_end = edges[4]
meas tran vco_current avg i(vmeter_vco) from=$&window_start to=$&window_end
let vco_power_uw = vco_current * v(vdd)[length(v(vdd)) - 1] * 1e6
print vco_power_uw
rusage
.endc

.end
