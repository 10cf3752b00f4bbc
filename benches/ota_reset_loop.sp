integrator loop gain in reset, the ota as a buffer through the pumped switch

* The pump's ring cannot run in an operating point, so the boosted rail is held by a source. 1.15 vdd lies just
* under the rail's lowest level in reset at the three corners (1.151 to 1.171 vdd, reset_level at commit 93fc535,
* schematic), and a lower gate gives the switch more resistance in the loop.
.param boost = {1.15*vdd}

* supplies and references
vsupply vdd 0 {vdd}
vpositive vrefp 0 {vrefp}
vnegative vrefn 0 0
vcommon vcm 0 {vcm}
vmiddle vmid 0 {vcm}

* bias
ibench ibias 0 20u
xbias ibias iota ivi vdd 0 noovar_bias

* input, set again for each level in the run
vsource source 0 0.55
rsource source vin 1k

* integrator
xrc vin sum vint 0 noovar_rc
xota sum vcm drive iota vdd 0 noovar_ota
xwsum sum 0 cparasitic c=25f
xwvint vint 0 cparasitic c=15f
.nodeset v(sum)={vcm} v(vint)={vcm} v(drive)={vcm}

* loop break at the ota output
vinject vint drive dc 0 ac 0
iinject 0 vint dc 0 ac 0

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

* switches in reset, rail held at its pumped level
vrun run 0 0
vtest test_open 0 0
xswitches sum vint run run test_open vdd 0 noovar_switches
vboost xswitches.boost 0 {boost}
* the ring sits at its metastable point, which the held rail keeps out of the loop
.nodeset v(xswitches.ring0)={vdd/2} v(xswitches.ring1)={vdd/2} v(xswitches.ring2)={vdd/2} v(xswitches.ring3)={vdd/2}
+ v(xswitches.ring4)={vdd/2} v(xswitches.ring5)={vdd/2} v(xswitches.ring6)={vdd/2} v(xswitches.gate)={boost}

* v-to-i at the mid trim code into the ring, both in reset
vtrim trim_high 0 {vdd}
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

set probe = vinject
set inject = iinject
set driven = drive
set load = vint
set start = 1k
set stop = 20g
set worst = 180
foreach millivolts 350 550 850
  let level = $millivolts/1000
  alter vsource dc = $&level

  * operating point
  op
  let outside = 0
  foreach device n.xota.xdiode.nsg13_lv_nmos n.xota.xtail.nsg13_lv_nmos n.xota.xinm.nsg13_lv_nmos n.xota.xinp.nsg13_lv_nmos n.xota.xsink.nsg13_lv_nmos n.xota.xloadm.nsg13_lv_pmos n.xota.xloadp.nsg13_lv_pmos n.xota.xdrive.nsg13_lv_pmos
    let vds = abs(@{$device}[vds])
    let vdsat = abs(@{$device}[vdss])
    if vds < vdsat
      echo "op $device has left saturation"
      let outside = outside + 1
    end
  end
  let switch_gate = v(xswitches.gate)
  let offset_mv = 1e3*(v(vint) - v(vcm))
  echo "op vin $millivolts mV: vint - vcm $&offset_mv mV, switch gate $&switch_gate V"
  if outside > 0
    echo "refused: $&outside ota devices out of saturation"
    quit 1
  end
  if abs(offset_mv) > 30
    echo "refused: vint is $&offset_mv mV from vcm"
    quit 1
  end

  * tian loop gain, voltage then current injection
  alter @{$probe}[acmag] = 1
  alter @{$inject}[acmag] = 0
  ac dec 40 $start $stop
  set first = $curplot
  let voltage_ratio = -v($driven)/v($load)
  alter @{$probe}[acmag] = 0
  alter @{$inject}[acmag] = 1
  ac dec 40 $start $stop
  let current_ratio = i($probe)/(1 - i($probe))
  let loop = ({$first}.voltage_ratio*current_ratio - 1)/({$first}.voltage_ratio + current_ratio + 2)
  alter @{$inject}[acmag] = 0
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let start_phase = loop_phase[0]
  if abs(start_phase) > 45
    echo "refused: the loop gain starts at $&start_phase degrees, which is no negative feedback"
    quit 1
  end
  let crossing = -1
  meas ac crossing when loop_db=0 fall=last
  if crossing < 0
    echo "refused: the loop gain never falls through 0 dB"
    quit 1
  end
  meas ac phase_at_crossing find loop_phase at=crossing
  let margin = 180 + phase_at_crossing
  let unity_mhz = crossing/1e6
  let dc_gain_db = loop_db[0]

  set name = ota_reset_{$millivolts}mv
  echo "{$name}_dc_gain_db = $&dc_gain_db"
  echo "{$name}_pm_deg = $&margin"
  echo "{$name}_ugf_mhz = $&unity_mhz"
  if margin < $worst
    set worst = "$&margin"
    set worst_unity = "$&unity_mhz"
  end
end
echo "ota_reset_pm_deg = $worst"
echo "ota_reset_ugf_mhz = $worst_unity"
rusage
.endc
.end
