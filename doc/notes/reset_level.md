# Integrator reset level

With rst_n low, or test_open high, an NMOS switch shorts the summing node to vint and the OTA holds both at vcm. The
switch's gate is driven from a rail that a small pump lifts about 0.2 vdd above vdd, so the switch conducts well at
0.6 V even at 1.14 V and −40 C. The pump's clock is a seven-stage ring of standard cells that runs only in reset. Out
of reset the ring stops, the switch gate is held at ground and the rail sits at vdd, so the cell adds nothing to the
loop but its off devices. A park branch sources the DAC's all-low current in reset, so the switch carries only the
input current, up to ±50 µA over the input range.

The lift is set by the pump capacitor against the divider capacitor (30 fF against 115 fF, both MIM, so the ratio
holds over the capacitor corners). The SG13G2 process specification (sections 2.1 and 2.2) allows 1.65 V gate to
source on the thin-oxide devices and the kit's MOS model lists 1.6 V as the limit on every terminal pair, while its
parameter file gives 1.5 V as the largest drain-to-source voltage. The pulldown of the switch gate is therefore a
cascoded pair, and no device sees more than the rail's own level from gate to bulk.

| Corner | Rail, lowest in the last ns | Rail, highest in the run | Switch gate, mean |
|---|---|---|---|
| slow_cold | 1.335 V | 1.414 V | 1.384 V |
| slow_hot (crossing) | 1.326 V | 1.409 V | 1.377 V |
| typical | 1.396 V | 1.483 V | 1.453 V |
| fast_hot | 1.450 V | 1.540 V | 1.503 V |
| fast_cold (crossing) | 1.467 V | 1.556 V | 1.522 V |
| fast_hot_low (crossing) | 1.316 V | 1.397 V | 1.359 V |
| slow_cold_bcs (crossing) | 1.339 V | 1.415 V | 1.384 V |
| fast_hot_wcs (crossing) | 1.441 V | 1.540 V | 1.501 V |

Figures from the reset_level deck at commit 93fc535, schematic, over the input range. The last nanosecond ends at
20.6 ns, where the whole-loop runs release. The crossings are those of benches/crossings.toml, each run on its own with
`signoff sim benches/crossings.toml reset_level --corner NAME`.

## First failure: the DAC's current through the switch

In reset every XOR is low, so the fifteen elements sink about 80 µA from the summing node, less the fixed element's 10
µA. The reset switch carried all of it, and vint sat 0.16 V above vcm at typical and 0.22 V at slow_cold (vin = 0.55
V), so every release started about seven codes high. The park branch (an rppd resistor from vdd through a PMOS switch
at the rail, where the switch has full overdrive) now sources that current.

## Second failure: the input current through a switch at its threshold

With the park branch the switch was a transmission gate (6 µm NMOS, 12 µm PMOS) with its gates at the rails. In the
clean CI run dc_codes read vint − vcm at release of −28 to +32 mV at typical, −11 to +13 mV at fast_hot and −98 to +99
mV at slow_cold over vin = 0.40 to 0.82 V (schematic, ring VCO extracted), against about 20 mV. The reset_level deck
at commit 1870dc3 (an operating point, slow_cold) gave +110, +59 and −117 mV at vin = 0.35, 0.55 and 0.85 V.

The cause is the input current through a switch that is barely on. At 1.14 V and −40 C on the ss models the NMOS sees
0.54 V from gate to source against a threshold that the body effect of its 0.6 V source raises above that, and the
PMOS sees 0.6 V. The slope of vint against the input current in that run was 1.3 to 3 kΩ, the gate's resistance near
vcm. A wider gate would load the summing node and vint by tens of femtofarads.

These were weighed and set aside:

- A matched branch that returns vin's current. It needs a replica of Rin from the input pin into a node held at vcm
  and a mirror that both sources and sinks up to 50 µA into the summing node. Its mismatch, a few microamperes,
  still crosses the switch at several kilohms, and its output devices stay on the summing node in normal operation.
- Other reset connections. A switch across Cint alone puts Rz in the path, so vint moves by the input current times
  Rz plus the switch. Any connection that keeps the OTA's feedback through a passive switch leaves the current times
  the switch's resistance in Cint, since the OTA's input is wired to the summing node.
- Tying the switch's wells to its own terminals. The body effect is only part of the threshold, and a PMOS well on
  vint would forward-bias its junctions when vint swings in normal operation.

## Fix: a pumped switch gate

The NMOS switch is now 16 µm wide with its gate on the pumped rail, and the PMOS is cut to 4 µm. At slow_cold the
switch's effective resistance, taken from the slope of vint over the input range, is about 190 Ω, against 1.3 to 3 kΩ
before.

### vint − vcm in reset (reset_level, commit 93fc535, schematic)

The deck now runs a transient from the supply ramp, since the pump cannot act in an operating point, and reports the
mean of vint over the nanosecond before 20.6 ns, where the whole-loop runs release.

| Corner | vin = 0.35 V | vin = 0.55 V | vin = 0.85 V | Ripple on vint |
|---|---|---|---|---|
| slow_cold | +10.4 mV | +2.6 mV | −8.3 mV | 4.9 to 6.3 mV |
| typical | +5.1 mV | +1.4 mV | −3.9 mV | 5.4 to 6.5 mV |
| fast_hot | +5.5 mV | +2.8 mV | −1.2 mV | 5.5 to 6.1 mV |
| slow_hot (crossing) | +10.1 mV | +4.2 mV | −4.3 mV | 4.0 to 5.7 mV |
| fast_cold (crossing) | +2.7 mV | +0.1 mV | −3.9 mV | 6.4 to 7.0 mV |
| fast_hot_low (crossing) | +8.8 mV | +4.6 mV | −1.5 mV | 4.4 to 5.6 mV |
| slow_cold_bcs (crossing) | +12.7 mV | +3.5 mV | −9.2 mV | 4.5 to 6.4 mV |
| fast_hot_wcs (crossing) | +5.1 mV | +2.8 mV | −0.6 mV | 5.9 to 6.5 mV |

The ripple, peak to peak, is the pump's clock coupled through the switch gate. dc_codes reads vint at one instant, so
its figure can sit up to half of it away from the mean.

### Whole loop (dc_codes, commit 93fc535, schematic, ring VCO extracted)

| Corner, vin | vint at release | settle_samples | code_span | model_error_lsb | transfer_error_lsb |
|---|---|---|---|---|---|
| slow_cold, 0.35 V | +10.03 mV | 5 | 1 | 0.098 | 0.391 |
| slow_cold, 0.40 V | +7.99 mV | 8 | 1 | 0.041 | 0.391 |
| slow_cold, 0.82 V | −8.00 mV | 3 | 2 | 0.086 | 0.022 |
| slow_cold, 0.85 V | −9.07 mV | 3 | 1 | 0.109 | 0.078 |
| typical, 0.55 V | +2.04 mV | 2 | 1 | 0.038 | 0.031 |
| fast_hot, 0.40 V | +7.15 mV | 5 | 4 | 0.119 | 0.406 |
| fast_hot, 0.40 V, cell at 1870dc3 | +13.2 mV | 6 | 4 | 0.118 | 0.406 |

The last row is the same bench and corner with the previous cell. Its mean code, 11.094, is the same as with the
pumped switch, and the code span of 4 at fast_hot comes from the loop's ringing after release (pole radius 0.79 to
0.84), not from the reset. At slow_cold and vin = 0.35 V the first codes after release were 8, 7, 7, 9, 11, 12, 12 and
13, and no sample passed 13.

The ring adds simulated edges during the 20 ns of reset. The dc_codes run at fast_hot and vin = 0.40 V took 1,043 CPU
seconds against 945.5 s with the previous cell.

### Cost in normal operation

An AC run of the cell alone with run high, from a deck that is not kept in the project (schematic, the cell at commit
93fc535 against the one at commit 1870dc3), gave 20.9 fF on the summing node against 19.4 fF and 12.6 fF on vint
against 11.8 fF at typical. At fast_hot, with 0.15 V across the open switch, the summing node's leakage into the cell
was 16.4 nA against 16.6 nA. The switch is not in the signal path and the pump is stopped out of reset.

### Operating points in reset

A deck that takes an operating point with the integrator in reset finds the ring at its midpoint, where the pump does
not act. The summing node is still set by the OTA, which is what such decks read. The offset deck of dc_codes needed
gmin stepping and converged at every corner run above, and the model bench at typical (commit 93fc535), whose edge
deck starts from an operating point in reset, converged and gave a nonlinearity of 2.2163 %.

## Open points

The error is still the input current times the switch's resistance, now about 0.19 mV/µA at slow_cold instead of 1.3
to 3 mV/µA, so the switch is made good enough rather than taken out of the error. The release-phase sweep (`make
release`), the crossed corners of dc_codes and mismatch samples have not been run with this cell, and the cell has no
layout yet.

The figures above come from commit 93fc535. The keeper that later holds the pump node out of reset
(doc/notes/reset_pump_operating_point.md) left the deck at slow_cold at +10.5 and −8.3 mV for vin = 0.35 and 0.85 V
(`signoff sim`, commit df74eb9, schematic).

## Park branch on rst_n

The park branch first followed the switch, which opens at the second clock edge after rst_n rises. In those two
samples the flops run and the XORs read about 7, so the elements draw almost nothing, and the park branch's 59 µA
at slow_cold went through the switch and moved vint by -11 to -14 mV. In test mode it stayed on while the XORs
toggled, and vint sat about 21 mV low at slow_cold and 0.85 V (estimates of the review of the later changes, case
C3). It now follows rst_n. dc_codes reads vint as run rises, a few gate delays before the switch opens, and at
slow_cold and 0.85 V it reads -10.1 mV there, from the input current through the switch (signoff sim dc_codes,
commit 9cfed6d). The reset_level deck with test = 1 holds test_open high with seven XORs high and reads +7.7, +0.0
and -10.8 mV at 0.35, 0.55 and 0.85 V at slow_cold (signoff sim reset_level, commit 3f223ee). Both figures are
from the schematic with the ring VCO extracted.
