* v-to-i booster loops, phase margin against the common-gate current

* trim codes that vco_trim chose at each corner's process and supply: 13 at typical, 24 at slow_cold, 7 at fast_hot.
* They follow the supply alone, so a crossing takes the code of its supply, and they must be read again when the
* ring or the v-to-i changes.
.param slow = {vdd < 1.17 ? 1 : 0}
.param fast = {vdd > 1.23 ? 1 : 0}
.param mid = {1 - slow - fast}
.param trim_level0 = {vdd*(mid + fast)}
.param trim_level1 = {vdd*fast}
.param trim_level2 = {vdd*(mid + fast)}
.param trim_level3 = {vdd*(mid + slow)}
.param trim_level4 = {vdd*slow}

* supplies and bias
vsupply vdd 0 {vdd}
ibench ibias 0 20u
vmid_source vmid_ideal 0 {vcm}
rmid vmid_ideal vmid 200
vtest test_open 0 0
vtrim0 trim0 0 {trim_level0}
vtrim1 trim1 0 {trim_level1}
vtrim2 trim2 0 {trim_level2}
vtrim3 trim3 0 {trim_level3}
vtrim4 trim4 0 {trim_level4}
xbias ibias iota ivi vdd 0 noovar_bias
xota_bias iota iota 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tuning input through the integrator's output resistance
vtune tune 0 {vcm}
rintegrator tune vint 1k
xwvint vint 0 cparasitic c=15f

* v-to-i into the ring's control pin
* The ring is held in reset with nodesets at its reset levels, as in the integrator's loop-gain deck, since a free
* ring has only its metastable point. Its control pin sees the same gates either way.
xvi vint vmid test_open trim0 trim1 trim2 trim3 trim4 ictl ivi vdd 0 noovar_vi
xwictl ictl 0 cparasitic c=8f
vring_reset ring_reset 0 0
xvco ictl ring_reset p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd 0 noovar_vco
.nodeset v(xvco.n0)=0 v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0 v(xvco.n5)={vdd} v(xvco.n6)=0
+ v(xvco.n7)={vdd} v(xvco.n8)=0 v(xvco.n9)={vdd} v(xvco.n10)=0 v(xvco.n11)={vdd} v(xvco.n12)=0 v(xvco.n13)={vdd} v(xvco.n14)=0

* 1 tohm from every node to ground, at most a picoampere, lets newton settle the held ring at slow_cold, where the
* operating point failed at some tuning levels with the ring near its floor current
.option rshunt=1e12

* current injection on the common-gate side of the cell's loop probes
ibooster_inject 0 xvi.common_gate_gate dc 0 ac 0
ireplica_inject 0 xvi.replica_common_gate_gate dc 0 ac 0

.control
set num_threads=1
set noaskquit
* a transient operating point is no operating point for an ac run, so keep its fallback short; the post script refuses it
optran 1 1 1 10p 1n 0

* tuning levels for the common-gate currents
save all @n.xvi.xcommon_gate.nsg13_lv_nmos[ids]
dc vtune 0.1 1.1 5m
set sweep = $curplot
let current = @n.xvi.xcommon_gate.nsg13_lv_nmos[ids]

set start = 100k
set stop = 100g
set worst = 180
foreach branch main replica
  strcmp replica $branch replica
  if $replica <> 0
    set labels = ( 26 20 14 8 4 2 1 )
    set probe = v.xvi.vbooster_probe
    set inject = ibooster_inject
    set driven = xvi.booster_gate
    set load = xvi.common_gate_gate
  else
    set labels = ( vmid )
    set probe = v.xvi.vreplica_booster_probe
    set inject = ireplica_inject
    set driven = xvi.replica_booster_gate
    set load = xvi.replica_common_gate_gate
    alter vtune dc = 0.6
  end
  foreach label $labels

    * operating point
    if $replica <> 0
      setplot $sweep
      let wanted = $label*1e-6
      let level = -1
      meas dc level when current=$&wanted
      if level < 0
        echo "refused: no tuning level for $label ua"
        quit 1
      end
      alter vtune dc = $&level
    end
    op
    let flowing = 1e6*@n.xvi.xcommon_gate.nsg13_lv_nmos[ids]
    let replica_flowing = 1e6*@n.xvi.xreplica_common_gate.nsg13_lv_nmos[ids]
    let tuning = v(vint)
    let source_level = v(xvi.source)
    echo "op $branch at $label: vint $&tuning V, source $&source_level V, common gate $&flowing ua, replica $&replica_flowing ua"
    if $replica <> 0
      if abs(flowing - $label) > 0.03*$label
        echo "refused: the operating point holds $&flowing ua against $label ua"
        quit 1
      end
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
    if $replica <> 0
      set name = booster_{$label}ua
    else
      set name = replica_booster
    end
    echo "{$name}_dc_gain_db = $&dc_gain_db"
    echo "{$name}_pm_deg = $&margin"
    echo "{$name}_ugf_mhz = $&unity_mhz"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
echo "booster_pm_min_deg = $worst"
rusage
.endc
.end
