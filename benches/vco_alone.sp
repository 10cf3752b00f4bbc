* ring vco alone from reset release, tuning current from the bench

.param vdd=1.2
.param itune=15u
.option method=gear reltol=1e-4 itl1=400

* supply ramp in place of an operating point; reset is held for 18 ns while ictl settles
vsupply vdd 0 pwl(0 0 1n {vdd})
vclock clock 0 0
vreset rst_n 0 pwl(0 0 18n 0 18.05n {vdd})

* the v-to-i's output as a norton source: its mirror's output resistance and drain capacitance
itune vdd ictl pwl(0 0 1n {itune})
rtune vdd ictl 400k
ctune ictl 0 20f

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
save v(p0) v(vdd) v(ictl) i(vmeter_vco)
tran 5p 80n 0 40p uic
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

* ictl at release, and ring power over the last two periods
meas tran ictl_v find v(ictl) at=$&release
let window_start = edges[2]
let window_end = edges[4]
meas tran vco_current avg i(vmeter_vco) from=$&window_start to=$&window_end
let vco_power_uw = vco_current * v(vdd)[length(v(vdd)) - 1] * 1e6
print vco_power_uw
rusage
.endc

.end
