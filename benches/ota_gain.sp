ota dc gain into the v-to-i, vint held at three levels

* supplies and references
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vmiddle vmid 0 {vcm}

* bias
ibench ibias 0 20u
xbias ibias iota ivi vdd 0 noovar_bias
viota iota iota_ota 0

* dc servo on the inverting input
* The servo holds vint at the level that vlevel sets. Its pole sits near 0.2 uHz and its loop gain crosses below
* 0.1 Hz, so the gain read at 100 Hz is the open-loop one within 0.01 dB.
vlevel level 0 0.6
bservo servo 0 v = 0.3*tanh(100*(v(vint) - v(level))/0.3)
rservo servo servo_filtered 1meg
cservo servo_filtered 0 1
esource sum_servo vcm servo_filtered 0 1
vsignal sum sum_servo dc 0 ac 1

* ota into the v-to-i alone, since cint is open at dc
vota vdd vdd_ota 0
xota sum vcm vint iota_ota vdd_ota 0 noovar_ota
xwsum sum 0 cparasitic c=25f
xwvint vint 0 cparasitic c=15f
.nodeset v(sum)={vcm} v(vint)=0.6

* v-to-i at the mid trim code into the ring, both out of test mode
* The ring is held in reset with nodesets at its reset levels, as in the loop-gain deck.
vtrim trim_high 0 {vdd}
vtest test_open 0 0
vring_reset ring_reset 0 0
xvi vint vmid test_open 0 0 0 0 trim_high ictl ivi vdd 0 noovar_vi
xvco ictl ring_reset p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd 0 noovar_vco
.nodeset v(xvco.n0)=0 v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0 v(xvco.n5)={vdd} v(xvco.n6)=0
+ v(xvco.n7)={vdd} v(xvco.n8)=0 v(xvco.n9)={vdd} v(xvco.n10)=0 v(xvco.n11)={vdd} v(xvco.n12)=0 v(xvco.n13)={vdd} v(xvco.n14)=0
xwictl ictl 0 cparasitic c=8f

.control
set num_threads=1
set noaskquit
* a transient operating point is no operating point for an ac run, so keep its fallback short; the post script refuses it
optran 1 1 1 10p 1n 0

set devices = ( n.xota.xdiode.nsg13_lv_nmos n.xota.xtail.nsg13_lv_nmos n.xota.xshift.nsg13_lv_nmos n.xota.xinm.nsg13_lv_nmos n.xota.xinp.nsg13_lv_nmos )
set devices = ( $devices n.xota.xcascode.nsg13_lv_nmos n.xota.xsink_cascode.nsg13_lv_nmos n.xota.xsink.nsg13_lv_nmos n.xota.xpbias_sink.nsg13_lv_nmos n.xota.xsink_bias.nsg13_lv_nmos )
set devices = ( $devices n.xota.xloadm.nsg13_lv_pmos n.xota.xloadp.nsg13_lv_pmos n.xota.xdrive.nsg13_lv_pmos n.xota.xpbias.nsg13_lv_pmos n.xota.xsink_bias_source.nsg13_lv_pmos )

let worst = 1000
foreach millivolts 420 600 860
  let target = $millivolts/1000
  alter vlevel dc = $&target

  * operating point and the smallest vds - vdsat of the ota's devices
  op
  let outside = 0
  let headroom = 10
  foreach device $devices
    let margin = abs(@{$device}[vds]) - abs(@{$device}[vdss])
    if margin < headroom
      let headroom = margin
      set tightest = $device
    end
    * written this way round so that a nan margin counts as out of saturation
    if margin >= 0
    else
      echo "op $device has left saturation"
      let outside = outside + 1
    end
  end
  let headroom_mv = 1e3*headroom
  let level_error_mv = 1e3*(v(vint) - target)
  let offset_mv = 1e3*(v(sum) - v(vcm))
  let supply_ua = 1e6*(i(vota) + i(viota))
  echo "op vint $millivolts mV: $&level_error_mv mV off its level, input offset $&offset_mv mV"
  echo "op vint $millivolts mV: least headroom $&headroom_mv mV, $tightest; ota supply current $&supply_ua uA"
  if outside > 0
    echo "refused: $&outside ota devices out of saturation at vint $millivolts mV"
    quit 1
  end
  if abs(level_error_mv) > 5
    echo "refused: vint missed its level by $&level_error_mv mV"
    quit 1
  end

  * gain at 100 hz, the servo's loop gain far below 1 there
  ac lin 1 100 100
  let gain_db = db(v(vint)/v(sum))
  let phase_deg = 180/pi*cph(v(vint)/v(sum))
  echo "gain at vint $millivolts mV: $&gain_db dB, phase $&phase_deg degrees"
  if abs(abs(phase_deg) - 180) > 5
    echo "refused: the gain at 100 Hz is not inverting"
    quit 1
  end
  if gain_db < worst
    let worst = gain_db
  end
end
echo "ota_gain_db = $&worst"
rusage
.endc
.end
