input-referred noise from vin to the ring's stage currents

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
vsignal source source_servo dc 0 ac 1
rsource source vin 1k

* integrator
xrc vin sum vint 0 noovar_rc
vota vdd vdd_ota 0
xota sum vcm vint iota_ota vdd_ota 0 noovar_ota
xwsum sum 0 cparasitic c=25f
xwvint vint 0 cparasitic c=15f
.nodeset v(sum)=0.6 v(vint)=0.6 v(xvi.source)=0.4 v(xvi.replica_source)=0.4 v(xvi.drain)=0.55 v(xvi.output)=0.7
* the reset pump's ring stopped out of reset, with its rail and pump node at vdd
.nodeset v(xswitches.ring0)={vdd} v(xswitches.ring1)=0 v(xswitches.ring2)={vdd} v(xswitches.ring3)=0
+ v(xswitches.ring4)={vdd} v(xswitches.ring5)=0 v(xswitches.ring6)={vdd} v(xswitches.kick)=0
+ v(xswitches.pump)={vdd} v(xswitches.boost)={vdd} v(xswitches.gate)=0 v(xswitches.gate_low)=0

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
* The ring is held in reset with nodesets at its reset levels, as in the loop-gain deck, since a free ring has only
* its metastable point; its control pin sees the same gates either way.
vtrim trim_high 0 {vdd}
vring_reset ring_reset 0 0
.nodeset v(xvco.n0)=0 v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0 v(xvco.n5)={vdd} v(xvco.n6)=0
+ v(xvco.n7)={vdd} v(xvco.n8)=0 v(xvco.n9)={vdd} v(xvco.n10)=0 v(xvco.n11)={vdd} v(xvco.n12)=0 v(xvco.n13)={vdd} v(xvco.n14)=0
xvi vint vmid test_open 0 0 0 0 trim_high ictl ivi_load vdd 0 noovar_vi
vsense ictl ictl_vco 0
xvco ictl_vco ring_reset p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd 0 noovar_vco
xwictl ictl 0 cparasitic c=8f

* stage currents
* A held ring carries no starving current, so fifteen starving devices of each kind sit on the ring's buses with
* their drains held mid-swing, one for each stage. The pmos bus vbp is a net inside the vco and is reached by its
* flattened name, which keeps the extracted cell whole. Each probe is the size of a stage's starving device in
* noovar_vco (3/0.13 um pmos, 1/0.13 um nmos), so it carries a stage's current. The probes double the gate load on
* each bus, which moves the buses' poles, some hundreds of MHz, and not the band below 8 MHz.
vhalf half 0 {vdd/2}
vprobe_p drain_p half 0
vprobe_n half drain_n 0
xprobe_p0 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p1 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p2 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p3 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p4 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p5 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p6 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p7 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p8 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p9 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p10 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p11 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p12 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p13 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_p14 drain_p xvco.vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprobe_n0 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n1 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n2 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n3 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n4 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n5 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n6 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n7 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n8 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n9 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n10 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n11 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n12 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n13 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe_n14 drain_n ictl_vco 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ring frequency for .noise, through a noiseless behavioural source
* Each stage's rise takes its charge from the pmos and its fall the same charge from the nmos, so the period goes as
* 1/Ip + 1/In and the frequency as Ip In/(Ip + In); at equal currents df/f is half of dIp/Ip plus half of dIn/In.
bring control 0 v = 1e6*i(vprobe_p)*i(vprobe_n)/(i(vprobe_p) + i(vprobe_n))

.control
set num_threads=1
set noaskquit
* a transient operating point is none for .noise, so keep its fallback short; the post script refuses it
optran 1 1 1 10p 1n 0
op

* ota, bias and v-to-i operating points
let outside = 0
foreach device n.xota.xdiode.nsg13_lv_nmos n.xota.xtail.nsg13_lv_nmos n.xota.xinm.nsg13_lv_nmos n.xota.xinp.nsg13_lv_nmos n.xota.xsink.nsg13_lv_nmos n.xota.xloadm.nsg13_lv_pmos n.xota.xloadp.nsg13_lv_pmos n.xota.xdrive.nsg13_lv_pmos n.xbias.xmaster.nsg13_lv_pmos n.xbias.xota.nsg13_lv_pmos n.xbias.xvi.nsg13_lv_pmos n.xvi.xbias.nsg13_lv_nmos n.xvi.xsink_bias.nsg13_lv_nmos n.xvi.xpbias.nsg13_lv_pmos n.xvi.xbooster_load.nsg13_lv_pmos n.xvi.xreplica_booster_load.nsg13_lv_pmos n.xvi.xfloor.nsg13_lv_pmos n.xvi.xsink.nsg13_lv_nmos n.xvi.xbooster.nsg13_lv_nmos n.xvi.xcommon_gate.nsg13_lv_nmos n.xvi.xreplica_sink.nsg13_lv_nmos n.xvi.xreplica_booster.nsg13_lv_nmos n.xvi.xreplica_common_gate.nsg13_lv_nmos n.xvi.xreplica_diode.nsg13_lv_pmos n.xvi.xreplica_mirror.nsg13_lv_pmos n.xvi.xflip_diode.nsg13_lv_pmos n.xvi.xflip.nsg13_lv_pmos n.xvi.xclamp.nsg13_lv_nmos n.xvi.xclamp_cascode.nsg13_lv_nmos n.xvi.xcascode_load.nsg13_lv_pmos n.xvi.xcascode_diode.nsg13_lv_nmos n.xvi.xcascode_foot.nsg13_lv_nmos n.xvi.xtune_diode.nsg13_lv_pmos n.xvi.xbase_mirror.nsg13_lv_pmos n.xvi.xtrim_mirror4.nsg13_lv_pmos n.xprobe_p0.nsg13_lv_pmos n.xprobe_n0.nsg13_lv_nmos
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

* ring bias at the stage currents
let ictl_ua = 1e6*i(vsense)
let stage_p_ua = 1e6*i(vprobe_p)/15
let stage_n_ua = 1e6*i(vprobe_n)/15
let weight_p = stage_n_ua/(stage_p_ua + stage_n_ua)
let weight_n = stage_p_ua/(stage_p_ua + stage_n_ua)
print ictl_ua stage_p_ua stage_n_ua weight_p weight_n
* the pmos mirror returns a stage's nmos current, so the kinds agree within a factor of 2 unless vbp was lost
if stage_n_ua < 1
  set refused = "the stages carry $&stage_n_ua uA"
end
if stage_p_ua < 0.5*stage_n_ua
  set refused = "the pmos stages carry $&stage_p_ua uA against $&stage_n_ua uA"
end
if stage_p_ua > 2*stage_n_ua
  set refused = "the pmos stages carry $&stage_p_ua uA against $&stage_n_ua uA"
end

* in-band input noise
* the last argument keeps each device's spectrum, which benches/noise_post.py ranks
noise v(control) vsignal dec 50 1k 8meg 1
setplot noise1
set filetype=binary
write noise_spectra.raw
let density = inoise_spectrum
let total = integ(density*density)
let input_noise_uvrms = 1e6*sqrt(total[length(total) - 1])
let input_density_nv = 1e9*sqrt(total[length(total) - 1]/(frequency[length(frequency) - 1] - frequency[0]))
print input_density_nv

echo "input_noise_uvrms is an estimate from .noise, input-referred from 1 kHz to 8 MHz at the ring's stage currents"
if $?refused
  echo "input noise refused, $refused"
else
  print input_noise_uvrms
end
rusage
.endc
.end
