integrator loop gain with its real loads

* supplies and references
vsupply vdd 0 {vdd}
vpositive vrefp 0 {vrefp}
vnegative vrefn 0 0
vcommon vcm 0 {vcm}
vmiddle vmid 0 {vcm}

* bias
ibench ibias 0 20u
xbias ibias iota ivi vdd 0 noovar_bias
viota iota iota_ota 0
vivi ivi ivi_load 0

* dc servo on the input source
* the servo pole sits near 0.2 uHz, so it sets the operating point and is invisible above 1 Hz.
* its swing is held to 0.3 V because an unbounded servo lets the operating point settle with the sum node above vdd.
bservo servo 0 v = 0.3*tanh(100*(v(vint) - v(vmid))/0.3)
rservo servo servo_filtered 1meg
cservo servo_filtered 0 1
esource source_servo vcm servo_filtered 0 1
vsignal source source_servo dc 0
rsource source vin 1k

* integrator
xrc vin sum vint 0 noovar_rc
vota vdd vdd_ota 0
xota sum vcm drive iota_ota vdd_ota 0 noovar_ota
xwsum sum 0 cparasitic c=25f
xwvint vint 0 cparasitic c=15f
.nodeset v(sum)=0.6 v(vint)=0.6 v(drive)=0.6
* the reset pump's ring stopped out of reset, with its rail and pump node at vdd
.nodeset v(xswitches.ring0)={vdd} v(xswitches.ring1)=0 v(xswitches.ring2)={vdd} v(xswitches.ring3)=0
+ v(xswitches.ring4)={vdd} v(xswitches.ring5)=0 v(xswitches.ring6)={vdd} v(xswitches.kick)=0
+ v(xswitches.pump)={vdd} v(xswitches.boost)={vdd} v(xswitches.gate)=0 v(xswitches.gate_low)=0

* loop break at the ota output
vinject vint drive dc 0 ac 1
iinject 0 vint dc 0 ac 0

* dac at code 8 from xors on the reference supply
xbit0 x0 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit1 x1 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit2 x2 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit3 x3 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit4 x4 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit5 x5 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit6 x6 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit7 x7 vrefp vrefn vrefp vrefn sg13g2_xor2_1
xbit8 x8 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit9 x9 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit10 x10 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit11 x11 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit12 x12 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit13 x13 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xbit14 x14 vrefn vrefn vrefp vrefn sg13g2_xor2_1
xdac x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 sum vrefp 0 noovar_dac

* switches with the loop running
vrun run 0 {vdd}
vtest test_open 0 0
xswitches sum vint run run test_open vdd 0 noovar_switches

* v-to-i at the mid trim code into the ring
* The ring is held in reset with nodesets at its reset levels. A free ring has only its metastable point, on which
* the operating point failed at slow_cold; its control pin sees the same gates either way.
vtrim trim_high 0 {vdd}
vring_reset ring_reset 0 0
xvi vint vmid test_open 0 0 0 0 trim_high ictl ivi_load vdd 0 noovar_vi
xvco ictl ring_reset p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd 0 noovar_vco
.nodeset v(xvco.n0)=0 v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0 v(xvco.n5)={vdd} v(xvco.n6)=0
+ v(xvco.n7)={vdd} v(xvco.n8)=0 v(xvco.n9)={vdd} v(xvco.n10)=0 v(xvco.n11)={vdd} v(xvco.n12)=0 v(xvco.n13)={vdd} v(xvco.n14)=0
xwictl ictl 0 cparasitic c=8f

.control
set num_threads=1
set noaskquit
* a transient operating point is no operating point for an ac run, so keep its fallback short; the post script refuses it
optran 1 1 1 10p 1n 0
op

* ota, bias and v-to-i operating points
let outside = 0
foreach device n.xota.xdiode.nsg13_lv_nmos n.xota.xtail.nsg13_lv_nmos n.xota.xinm.nsg13_lv_nmos n.xota.xinp.nsg13_lv_nmos n.xota.xsink.nsg13_lv_nmos n.xota.xloadm.nsg13_lv_pmos n.xota.xloadp.nsg13_lv_pmos n.xota.xdrive.nsg13_lv_pmos n.xbias.xmaster.nsg13_lv_pmos n.xbias.xota.nsg13_lv_pmos n.xbias.xvi.nsg13_lv_pmos n.xvi.xbias.nsg13_lv_nmos n.xvi.xsink.nsg13_lv_nmos n.xvi.xreplica_sink.nsg13_lv_nmos n.xvi.xclamp.nsg13_lv_nmos n.xvi.xclamp_cascode.nsg13_lv_nmos n.xvi.xbooster.nsg13_lv_nmos n.xvi.xreplica_booster.nsg13_lv_nmos n.xvi.xcommon_gate.nsg13_lv_nmos n.xvi.xreplica_common_gate.nsg13_lv_nmos n.xvi.xbooster_load.nsg13_lv_pmos n.xvi.xreplica_booster_load.nsg13_lv_pmos n.xvi.xreplica_diode.nsg13_lv_pmos n.xvi.xreplica_mirror.nsg13_lv_pmos n.xvi.xflip_diode.nsg13_lv_pmos n.xvi.xflip.nsg13_lv_pmos n.xvi.xtune_diode.nsg13_lv_pmos n.xvi.xbase_mirror.nsg13_lv_pmos n.xvi.xtrim_mirror4.nsg13_lv_pmos
  let vgs = abs(@{$device}[vgs])
  let vds = abs(@{$device}[vds])
  let vdsat = abs(@{$device}[vdss])
  echo "op $device vgs $&vgs vds $&vds vdsat $&vdsat"
  if vds >= vdsat
  else
    echo "op $device has left saturation"
    let outside = outside + 1
  end
end
if outside > 0
  set refused = "$&outside devices out of saturation"
end
let servo_error = abs(v(vint) - v(vmid))
if servo_error > 5m
  set refused = "vint missed vmid by $&servo_error V"
end
let bias_ota_ua = 1e6*i(viota)
let bias_vi_ua = 1e6*i(vivi)
let ota_power_mw = 1e3*v(vdd)*(i(vota) + i(viota))
print v(vint) v(sum) v(vin)
print bias_ota_ua bias_vi_ua ota_power_mw

* tian loop gain, voltage then current injection
ac dec 50 1k 20g
let voltage_ratio = -v(drive)/v(vint)
let feedback = v(sum)/v(vint)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 1k 20g
let current_ratio = i(vinject)/(1 - i(vinject))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* ota gain with its loads, the loop gain over the feedback factor
let ota_gain = abs(loop/ac1.feedback)
meas ac ota_gain_1k find ota_gain at=1k
let ota_gain_db = db(ota_gain_1k)
print ota_gain_db

* the last falling crossing, since the loop gain rises through 0 dB at low frequency
meas ac crossing when loop_db=0 fall=last
meas ac phase_at_crossing find loop_phase at=crossing
meas ac loop_db_8meg find loop_db at=8meg
let crossing_mhz = crossing/1e6
print crossing_mhz
if $?refused
  echo "phase margin refused, $refused"
else
  let phase_margin_deg = 180 + phase_at_crossing
  print phase_margin_deg
end
rusage
.endc
.end
