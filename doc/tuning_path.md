# Tuning path: V-to-I and ring bias masters

This is the plan of the V-to-I and of the ring's bias masters that replace the present noovar_vi and the masters in
noovar_vco. It was worked by hand from the kit's gm/ID tables and from the recorded tuning of the present ring. None
of it has been simulated yet. Its review (Design review, Review of the tuning path plan) found it short of the lag
spread, the regulation loop's margin, the clamp's placement and knee, the noise after the integrator, the load on the
OTA and several headroom lines (cases V1 to V13), so this plan is revised before the cell is built. The figures in the tables are printed by `python3 -m noovar.tuning_path` (after
`make tables`, 0.2 CPU s), whose inputs and corner rules are listed under Estimates.

## Design

The integrator's output vint drives an rppd array R into node X. X is the drain of a sink of four NMOS fingers, each a
copy of the ring's present master (1/0.13 µm with a 0.5/5.5 µm rppd of 2.97 kΩ under its source). An amplifier holds
X at Vx by driving the sink's gates, and those gates are the ring's NMOS starving bus vbn, so every stage's starving
NMOS is a mirror of the sink. The sink therefore carries (vint − Vx)/R, and nothing else of size, and no PMOS diode
sits between vint and the ring.

```
 vint ── R array ──┬── X ──(−) amplifier ──┬── vbn ── 15 stage NMOS, 4-unit NMOS mirror ── vbp
                   │         (+) Vx        │                                   │
 vmid ── R copy ───┤ (test_open)           └── vbp feedforward ─────────── 4-unit PMOS master, 15 stage PMOS
        (normal) ──┴── Xc, replica loop ── clamp level, tail schedule
                  sink: 4 fingers on vbn, floor 1 µA into X
```

Vx is 0.7·vmid (0.42 V). It comes from a divider of vmid whose resistors (rhigh, 0.72 and 1.68 MΩ) are shunted by
capacitors in the same ratio (cap_cmim, 1.4 and 0.6 pF). The divider is then compensated, so Vx takes its value at
power-up through the capacitors and needs no settling time, while the resistors' noise is filtered at 158 kHz.

The sink fingers keep the present master's degeneration. That keeps the stages' current growing faster than the sink
current, as today, which offsets the ring's compression. It also flattens the regulation loop's gain at the high codes
and lowers the sink's noise. Because each finger equals the present master, the ring's code against finger current is
the code against ictl that the present cell recorded, and the range and clamp figures below are taken from that
record.

The amplifier is a symmetric OTA. Its PMOS input pair (16/0.13 µm) takes X and Vx, because an NMOS pair's tail would
sit below vss at 0.42 V. NMOS diodes (6/0.26 µm) load the pair, and mirrors of 0.34 of those diodes pull vbn down and
up, so the bus is the amplifier's only high-impedance node and its capacitance (66 fF) sets the dominant pole. The
tail is 6 µA plus a scheduled part, 0.87 times (2.8·I_c − I_f), where I_c is the finger current of the replica (below)
and I_f that of a copy finger on vbn. The tail is 42 µA at code 1, 30 µA at the centre and 12 to 19 µA at code 14. It
raises the loop's bandwidth where the sink's gm is small, since the loop gain through the sink, gm·R = (gm/ID)·(vint −
Vx), is 0.23 to 0.43 at code 1 against 1.3 at the centre.

The PMOS bus vbp is set at DC by a 4-unit PMOS master (four 3/0.13 µm devices, diode-connected) fed by a 4-unit NMOS
mirror on vbn (four 1/0.13 µm devices without degeneration). The master alone would put a pole on vbp that follows the
code (164 MHz at code 1 and 1.9 GHz at code 14 at typical). The amplifier therefore has a second output branch of the
opposite sign that drives vbp with a copy of the current it puts into vbn, scaled by the ratio of the two buses'
capacitance (2.37) and by the ratio of PMOS to NMOS gm/ID at equal current, 0.88 from the tables over codes 1 to 14.
Both buses then move together, and the master only corrects what the feedforward misses, near a tenth with the
capacitances estimated here. Both bus nodes carry the standing current of the amplifier's output branches.

Trim switches segments of R. The array is a fixed part of 30 units and segments of 1, 2, 4, 8 and 16 units, so its
conductance is (30 + trim)/46 of that at code 16 and f0 and Kvco move together, over 0.65 to 1.33 with steps of 3.3 %
at code 0 and 2.2 % at code 16. Each segment reaches X through an NMOS switch whose width is scaled with the segment,
so the switch is 5 % of every segment and the ratio holds. The switches sit at X, where the source is at 0.42 V and a
gate at vdd has its full overdrive.

The floor is 1 µA from a PMOS source (0.5/2 µm) into X. The sink then carries 0.25 µA a finger at vint ≤ Vx, about
code 0.2, and the regulation loop keeps a small gain below code 0.5.

test_open selects between two identical arrays, one from vint and one from vmid, with the switches at X decoded from
trim[4:0] and test_open. In test mode the vmid array feeds X and gives the centre current at every trim code. In
normal mode it feeds Xc, the drain of a replica sink of four fingers held at Vx by a small copy of the amplifier. The
replica's gate voltage is the bus voltage at the centre current, and both the clamp and the amplifier's tail schedule
are taken from it, so both track R, the trim and the process.

The clamp limits vbn. A copy finger on the replica's gate carries the centre finger current into a PMOS mirror of 34
input units and (60 + trim) output units, which feeds a diode-connected copy finger. Its gate voltage B is the bus
voltage at (60 + trim)/34 times the centre current. A PMOS level shifter from B sets the gate of a PMOS clamp device
whose source is on vbn, so vbn cannot pass B once the amplifier's pull-up current flows into the clamp device. The
level shifter's current is a copy of that pull-up current, so both run at one density. The multiple grows with the
trim code because the slow corners, which trim high, need a larger multiple of the centre current to reach code 14.5.

In test mode the replica carries no current, so the clamp device's gate is pulled to vdd and the tail falls to its
fixed 6 µA. The loop then crosses near 80 MHz at the centre, which settles well within the trim deck's 24 ns a code.

## Devices

| Device | Size | Current at the typical centre | Reason |
|---|---|---|---|
| R array, fixed part | rppd 1/16.3 µm, 4.28 kΩ, switch 12.6/0.13 µm | 42 µA | 30 of the 46 units at code 16 |
| R array, segments | 31 rppd pieces of 0.5/15.3 µm (8.02 kΩ), 16, 8, 4, 2 and 1 in series for 1, 2, 4, 8 and 16 units | up to 22 µA | series pieces keep every segment's head resistance in ratio |
| trim and mode switches | 0.42/0.13 µm a unit | | 5 % of the unit's 128 kΩ at slow_cold, vgs 0.72 V |
| vmid array | copy of the R array with its switches | 61 µA | test mode and the replica |
| sink | 4 fingers of 1/0.13 µm, each with rppd 0.5/5.5 µm | 61 µA | 2.5 times a stage's current (24.3 µA), the present master's finger |
| replica sink | as the sink | 61 µA | centre bus voltage for the clamp and the schedule |
| amplifier pair | PMOS 16/0.13 µm, 8 fingers | 15 µA each | gm 0.32 mS for noise, small gate at X |
| amplifier tail | PMOS 20/0.5 µm | 30 µA (6 fixed) | vdsat 0.14 V at 43 µA, slow_cold |
| amplifier diodes | NMOS 6/0.26 µm | 15 µA | mirror pole near 2.3 GHz |
| vbn pull-down, pull-up | NMOS 2/0.26, PMOS 4/0.26 µm via a 4/0.26 µm PMOS diode | 5 µA standing | GBW 255 MHz at 66 fF |
| vbp feedforward | NMOS 4.2/0.26 µm on the vbn-up side, PMOS 8.4/0.26 µm on the vbn-down side | 11 µA standing | 0.71 of the diode current, 2.37 × 0.88 × 0.34 |
| tail schedule | copy finger on the replica gate, PMOS mirror 10:28, copy finger on vbn, NMOS diode 2/0.5 µm, mirrors to the tail | 86 µA | tail 2.8 I_c − I_f, clamped at zero |
| replica amplifier | copy of the amplifier without feedforward and schedule | 12 µA | load 15 fF |
| clamp reference | copy finger, PMOS mirror 34 : (60 + trim) units of 0.5/1 µm, diode copy finger, PMOS 2/0.13 µm level shifter | 52 µA | k(trim) = (60 + trim)/34 |
| clamp device | PMOS 2/0.13 µm, source on vbn | off below the clamp | matched to the level shifter |
| floor | PMOS 0.5/2 µm | 1 µA | code 0.2 |
| Vx divider | rhigh 0.72 and 1.68 MΩ (w 0.5 µm), cap_cmim 1.4 and 0.6 pF | 0.25 µA | compensated, corner 158 kHz |
| PMOS-side NMOS mirror (noovar_vco) | 4 × 1/0.13 µm | 97 µA | 4 times a stage, matched to the stages |
| PMOS master (noovar_vco) | 4 × 3/0.13 µm, diode | 97 µA | 4 times a stage |

## Range and trim

The array is 2.79 kΩ at code 16, 5 % below the typical corner's need, so that the slow corner keeps codes in hand.
Kvco comes to about 670 MHz/V against today's 690 MHz/V, since the span from the tuning current's zero to the centre
is 0.18 V here and 0.175 V in the present cell.

| Corner | Centre finger current | Sink current | Stage current | Sink/stage | Trim code | vint at code 0.5 | vint at code 14.5 | vbn at 0.5, 7.5, 14.5 |
|---|---|---|---|---|---|---|---|---|
| typical | 15.3 µA | 61.3 µA | 24.3 µA | 2.52 | 13.7 | 0.428 V | 0.792 V | 0.396, 0.629, 0.752 V |
| slow_cold | 18.4 µA | 73.4 µA | 34.6 µA | 2.12 | 27.6 | 0.429 V | 0.862 V | 0.484, 0.719, 0.895 V |
| fast_hot | 14.1 µA | 56.5 µA | 20.3 µA | 2.78 | 6.2 | 0.426 V | 0.764 V | 0.304, 0.543, 0.647 V |

The trim codes are estimates at the corner's own temperature. The trim runs at 27 C, where the slow corner needs less
current than at −40 C, so its code will read lower than 27.6.

## Clamp

The multiple of the centre current that code 14.5 needs differs by 29 % from fast_hot to slow_cold, and the window to
code 14.9 is 4.6 to 12 % wide, so no fixed multiple fits all three corners. The least-squares line through the three
corners' needs at code 14.7 is 1.787 + 0.0296·trim. The clamp mirror's counts, (60 + trim)/34, lie 1 % below that
line, which moves the typical corner off the window's upper edge.

| Corner | Recorded trim | Multiple for code 14.5 | Multiple for code 14.9 | Fitted line | Lands at code | (60 + trim)/34 | Lands at code |
|---|---|---|---|---|---|---|---|
| typical | 13 | 2.066 | 2.173 | 2.171 | 14.89 | 2.147 | 14.80 |
| slow_cold | 24 | 2.458 | 2.572 | 2.497 | 14.64 | 2.471 | 14.54 |
| fast_hot | 7 | 1.912 | 2.142 | 1.994 | 14.64 | 1.971 | 14.60 |

The law is fitted on the present cell's trim codes. The new cell trims to other codes (above), so the fixed count and
the trim-bit weights of the clamp mirror must be fitted again on the first simulated clamp frequencies.

## Regulation loop and lag

The loop's crossing is the amplifier's GBW times gm·R of the sink. The X node holds 46.6 fF (the pair 24.2 fF, the
switches of both arrays 15.3 fF, the rest wiring and sink drains) against 2.79 kΩ, a pole at 1.23 GHz. The mirror
poles are taken at 2.3 GHz. vbn holds 66 fF (15 stage gates of 2.4 fF in triode, 9 saturated fingers, wiring) and
vbp 157 fF (15 stage gates of 8.1 fF, the master, wiring). The delay is that of the closed loop's dominant pole to
half its step. The vbp pole is that of the master alone, which the feedforward bypasses for all but its residual.

| Corner | Code | gm·R | Tail | GBW | Crossing | Phase margin | Delay to vbn | vbp master pole |
|---|---|---|---|---|---|---|---|---|
| typical | 1 | 0.36 | 41.9 µA | 332 MHz | 118 MHz | 82° | 0.93 ns | 164 MHz |
| typical | 2.5 | 0.75 | 38.8 µA | 313 MHz | 234 MHz | 73° | 0.47 ns | 450 MHz |
| typical | 7.5 | 1.32 | 30.0 µA | 255 MHz | 337 MHz | 66° | 0.33 ns | 1.09 GHz |
| typical | 14 | 1.74 | 17.2 µA | 160 MHz | 278 MHz | 70° | 0.40 ns | 1.85 GHz |
| typical | 14.5 | 1.77 | 15.8 µA | 148 MHz | 262 MHz | 71° | 0.42 ns | 1.93 GHz |
| slow_cold | 1 | 0.43 | 41.8 µA | 415 MHz | 178 MHz | 77° | 0.62 ns | 262 MHz |
| slow_cold | 2.5 | 0.80 | 38.9 µA | 392 MHz | 312 MHz | 68° | 0.35 ns | 680 MHz |
| slow_cold | 7.5 | 1.31 | 30.0 µA | 319 MHz | 419 MHz | 61° | 0.26 ns | 1.69 GHz |
| slow_cold | 14 | 1.72 | 12.5 µA | 150 MHz | 257 MHz | 72° | 0.43 ns | 3.1 GHz |
| slow_cold | 14.5 | 1.74 | 10.6 µA | 129 MHz | 225 MHz | 74° | 0.49 ns | 3.2 GHz |
| fast_hot | 1 | 0.23 | 42.4 µA | 279 MHz | 65 MHz | 85° | 1.69 ns | 87 MHz |
| fast_hot | 2.5 | 0.69 | 38.6 µA | 260 MHz | 180 MHz | 77° | 0.61 ns | 358 MHz |
| fast_hot | 7.5 | 1.25 | 30.0 µA | 213 MHz | 266 MHz | 71° | 0.42 ns | 815 MHz |
| fast_hot | 14 | 1.65 | 19.2 µA | 147 MHz | 243 MHz | 73° | 0.45 ns | 1.30 GHz |
| fast_hot | 14.5 | 1.69 | 17.8 µA | 138 MHz | 233 MHz | 73° | 0.47 ns | 1.35 GHz |

The spread from code 1 to code 14 is 0.61 ns at typical, 0.36 ns at slow_cold and 1.27 ns at fast_hot, against 0.3 ns
(0.15 Ts). The plan misses it at every corner, by the code-1 point, where gm·R is 0.18 to 0.33 of its value at the
centre. With a fixed 30 µA tail the same loop spreads 0.97, 0.60 and 1.90 ns, and today's cell shows 1.1 to 4.8 ns of
delay from code 1 to 14. Closing the rest needs a faster crossing at code 1 with the same margin at the centre. The X
node's 46.6 fF is the lever (half of it is the input pair), and so is a stronger schedule, which the need to keep tail
current at the clamp (2.5 times the centre at slow_cold) limits today.

## Headroom at slow_cold

ss, 1.14 V, −40 C, with 50 mV of margin above vdsat. Code 14.5 is the top of the table below and code 0.5 the bottom.

| Code | Device | Current | vds | vdsat | Spare over 50 mV |
|---|---|---|---|---|---|
| 14.5 | sink finger | 45.1 µA | 0.273 V | 0.213 V | +10 mV |
| 14.5 | replica sink finger (centre) | 18.4 µA | 0.360 V | 0.154 V | +156 mV |
| 14.5 | copy finger of the tail schedule | 45.1 µA | 0.290 V | 0.213 V | +27 mV |
| 14.5 | amplifier input pair | 5.3 µA | 0.461 V | 0.067 V | +344 mV |
| 14.5 | amplifier tail | 10.6 µA | 0.285 V | 0.086 V | +149 mV |
| 14.5 | vbn pull-down | 1.8 µA | 0.895 V | 0.068 V | +777 mV |
| 14.5 | vbn pull-up | 1.8 µA | 0.245 V | 0.073 V | +122 mV |
| 14.5 | PMOS-side NMOS mirror | 446 µA | 0.352 V | 0.325 V | −22 mV |
| 14.5 | vbp feedforward pull-down | 3.7 µA | 0.352 V | 0.068 V | +234 mV |
| 14.5 | vbp feedforward pull-up | 3.7 µA | 0.788 V | 0.073 V | +665 mV |
| 14.5 | floor source | 1.0 µA | 0.720 V | 0.248 V | +422 mV |
| 14.5 | clamp mirror output | 45.9 µA | 0.245 V | 0.160 V | +36 mV |
| 0.5 | sink finger | 0.9 µA | 0.417 V | 0.069 V | +298 mV |
| 0.5 | copy finger of the tail schedule | 0.9 µA | 0.615 V | 0.069 V | +496 mV |
| 0.5 | amplifier input pair | 21.3 µA | 0.455 V | 0.083 V | +322 mV |
| 0.5 | amplifier tail | 42.7 µA | 0.221 V | 0.142 V | +29 mV |
| 0.5 | vbn pull-down | 7.3 µA | 0.484 V | 0.097 V | +337 mV |
| 0.5 | vbn pull-up | 7.3 µA | 0.656 V | 0.108 V | +497 mV |
| 0.5 | PMOS-side NMOS mirror | 3.8 µA | 0.707 V | 0.070 V | +587 mV |
| 0.5 | vbp feedforward pull-down | 15.1 µA | 0.707 V | 0.098 V | +559 mV |
| 0.5 | vbp feedforward pull-up | 15.1 µA | 0.433 V | 0.108 V | +275 mV |
| 0.5 | floor source | 1.0 µA | 0.720 V | 0.248 V | +422 mV |
| 0.5 | clamp mirror output | 45.9 µA | 0.656 V | 0.160 V | +446 mV |

Diodes (the amplifier's, the PMOS master, the clamp's copy finger and level shifter) are saturated by construction,
and the trim switches work in triode. The PMOS-side NMOS mirror misses by 22 mV at code 14.5, because vbn reaches
0.895 V there and the mirror must copy an undegenerated stage's 111 µA while its drain sits one master vsg below vdd.
The stages' own starving NMOS are in the same place, so the mirror reads low by about as much as the stages, but the
line is not met. The sink finger has 10 mV to spare.

## Noise after the integrator

Input-referred shares over 8 MHz in µV, each device's thermal noise with γ = 1, weighted by 751 √Hz at typical and 891
√Hz at slow_cold (the 740 √Hz of the architecture's noise budget, with each corner's Rin and Cint). A device that
carries the tuning current adds (vmid − Vx)·sqrt(4kTγ(gm/ID)/I)·weight, the sink's degeneration included. Devices on
the vbp side alone count half, since they set the rise edges only, and both are divided by the stages' expansion over
the sink (1.28 at typical). One stage device counts 1/30 of the period, and the 15 of a kind add as √15/30. slow_cold
reads lower than typical because its larger currents and lower temperature outweigh its higher weight.

| Device | Typical | slow_cold |
|---|---|---|
| R array | 5.24 | 5.01 |
| trim and mode switches | 1.17 | 1.12 |
| sink fingers, channel | 4.91 | 4.31 |
| sink fingers, rppd | 3.47 | 3.80 |
| amplifier | 12.86 | 12.03 |
| Vx divider | 2.35 | 2.45 |
| floor source | 0.72 | 0.70 |
| PMOS master | 2.29 | 2.07 |
| PMOS-side NMOS mirror | 2.12 | 1.92 |
| vbp feedforward pair | 1.37 | 1.11 |
| 15 stage NMOS | 1.09 | 0.99 |
| 15 stage PMOS | 1.18 | 1.07 |
| total | 15.8 | 14.9 |

The tables hold no flicker noise. The present stage-sized masters measured 13.8 and 7.2 µV (NMOS master and its
rppd), 22.4 µV (PMOS master) and 14.3 µV (PMOS-side mirror) on their own side at typical, flicker included (design
review, case U3). Moved to four fingers and four units, and halved on the vbp side, they give 8.0 µV for the sink,
5.8 µV for the PMOS master and 3.7 µV for the mirror. With those in place of the thermal figures the typical total is
17.8 µV against 25 µV. The amplifier's flicker noise is not known and is the largest open term, since the pair is
kept short to hold X's capacitance down.

## Power

| Branch | Current at the typical centre |
|---|---|
| R array, from vint | 61.3 µA |
| vmid array into the replica, from vmid | 61.3 µA |
| amplifier, tail and output branches | 71.6 µA |
| replica amplifier | 12.0 µA |
| tail schedule | 85.8 µA |
| clamp reference | 51.5 µA |
| bias diode and PMOS bias | 30.0 µA |
| floor | 1.0 µA |
| V-to-I | 375 µA, 0.449 mW at 1.2 V |
| ring's PMOS master branch (noovar_vco) | 97.3 µA, 0.117 mW |

The V-to-I stays within 0.5 mW, counting the current that vint and vmid deliver. The ring with its present masters
drew about 0.15 mW at typical (note on ring power), of which the two masters took about 48 µW (16 and 24 µA). With the
4-unit PMOS branch in their place the ring comes to about 0.22 mW against 0.3 mW.

## Changes to noovar_vco

In cells/noovar_vco.spice the NMOS master (xmaster_n) and its rppd (xdegeneration) leave the cell, since the sink
fingers in the V-to-I take their place. The port ictl becomes vbn, a bus voltage driven by the V-to-I's amplifier and
no longer a current input. xmirror_n becomes four separate 1/0.13 µm devices on vbn and xmaster_p four separate
3/0.13 µm diode-connected devices, drawn as separate instances so that mismatch draws them apart. vbp becomes a port,
so that the V-to-I's feedforward branch can drive it.

In layout/noovar_vco.py the NMOS master's column and the 0.5/5.5 µm rppd at RESISTOR_X go, with vco_rppd_5u5 in the
device list. The bias columns left of stage 0 hold four vco_nmos_1u and four vco_pmos_3u in pairs at the stage
devices' rows, each NMOS drain taken up to vbp on metal3 as the present mirror is. The metal2 lines stay where they
are, the ictl label becomes vbn and a vbp label is placed on the vbp line. The bias block keeps about its present
width, since four device pairs at the 1.9 µm column pitch fill the space of the two columns and the resistor.

## Effects on other blocks

The array is a 2.79 kΩ load on the OTA, where today's 20 kΩ was. At slow_cold code 14.5 it draws 180 µA from vint at
0.862 V, so the OTA's PMOS drive (0.55 mA, vdsat 0.219 V at slow_cold) carries about 0.73 mA with about 0.25 V of
vdsat against 0.278 V of vsd, short of 50 mV of margin. Its second stage's gain is bounded by gm2·R = 3.8 mS × 2.79 kΩ
= 10.6. The OTA's output device and gain need another look before this V-to-I goes in.

The vmid array draws 56 to 73 µA from vmid in both modes, against about 20 µA today. Through the testbenches' 200 Ω
that lowers vmid by 11 to 15 mV, equally in test mode and in normal mode, so trim and loop see the same Vx.

Benches that drive or read ictl (the vi_step deck, the noise deck, the VCO's alone and start-up decks) need the new
ports, and the noise and lag rows read the stages' currents.

## Estimates

These rules produce the figures above and none of them has been checked by simulation.

| Item | Rule | Source |
|---|---|---|
| device figures | tt, 27 C, vds 0.6 V tables | make tables |
| corner vgs | slow_cold +75 mV (NMOS) and +65 mV (PMOS) at gm/ID ≥ 14, +45 and +40 mV at gm/ID ≤ 7.3, and at fast_hot −80 and −70 mV, −60 and −45 mV | noise deck operating points, model bench of the CI run of commit 05f9f45 |
| strong-inversion NMOS at l = 0.13 µm, slow_cold | one point, ictl at 0.94 V for 2.6 times the centre | note on clamp and range at slow_cold |
| vdsat | 2/(gm/ID), times 0.8 at slow_cold and 1.2 at fast_hot | same operating points, within 15 % |
| body effect | neglected | the common gate at vsb 0.34 V read the table's vgs within 2 mV |
| ring code against finger current | the present cell's tuning points and vi_step centre currents, the zero from the line through codes 2 and 4.5, code 15 at 2.2, 2.6 and 2.2 times the centre | model bench, CI run of commit 05f9f45, and the clamp-range note's current-step runs |
| sink against the present master | equal, though the sink's drain sits at 0.27 to 0.42 V and the master's at its gate (0.4 to 0.94 V). At l = 0.13 µm the lower vds lowers the current at one gate voltage by an amount the tables do not give, which the trim absorbs at the centre | not checked |
| capacitance | oxide from the model's tox (2.24 and 1.97 nm) × 0.8, overlap 25 nm, junction 0.3 fF/µm, wires 5 to 10 fF | model cards, no extraction |
| loop | one dominant pole on vbn, X pole, mirror poles at 2.3 GHz, margin from the sum of arctangents | hand estimate |
| feedforward | capacitance ratio 2.37 and gm/ID ratio 0.88 | above, and the tables |
| noise | thermal with γ = 1, and flicker only through the design review's case U3 figures | hand estimate |

The first simulations should be, in this order, the tuning sweep with its operating-point check at the three corners
(range, trim codes and the two thin headroom lines), the clamp frequency of the trimmed ring, the step deck at codes
1, 2.5, 7.5 and 14 read at the stage currents, and the noise deck with the feedforward in place.