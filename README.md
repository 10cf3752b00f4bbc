# Noovar

Noovar is an IHP SG13G2 hard macro that digitizes the output-voltage error of a buck regulator's sense loop. It is a
second-order continuous-time delta-sigma modulator whose 4-bit quantizer is a 15-stage current-starved ring VCO,
sampled by standard-cell flip-flops at 500 MHz, converting an 8 MHz band. One active-RC integrator drives the VCO,
whose phase integration lifts the loop to second order. XORs of successive phase samples give 15 bits that drive a
15-element rppd resistor DAC directly, so the ring's rotation shapes element mismatch, and whose sum is the output
code (0 to 15, 7.5 at 125 MHz). A sinc-squared decimator by 16 in synthesised logic turns the bits into 12-bit words
at 31.25 MHz.

```
 vin ─1k(bench)─ Rin ──┬──────────────┐
                       │  Rz    Cint  │
       15 x Rdac, Rfix ┼──/\/───||────┤
              ▲        │    OTA       │ vint        vmid, test_open
              │        └──(-)  ───────┴──────────────┴── V-to-I ── trim[4:0]
              │    vcm ───(+)                             │ ictl
              │                             15-stage ring + buffers ── p[14:0]
   x[14:0]    └── 15 XOR (on vrefp) ◄── rank 2 (early clock) ◄── rank 1 flip-flops ◄── clk
                  └──► bits[14:0] ──► decimator (sinc², /16) ──► data[11:0], valid
```

The nominal transfer is inverting, since a high code lowers vint and slows the ring. The mean code is
7.5 − 20/V · (vin − 0.6 V) over the input range 0.35 to 0.85 V.

## Design

Rank 1 of the sampler samples the ring and rank 2 holds the previous sample. Rank 2 is clocked about 165 ps ahead of
rank 1 (a delay gate in rank 1's clock; edge deck at typical, schematic), so that a stage that flips in two successive
samples makes a glitch at its XOR and the charge lost at the edges follows the codes linearly. The skew is too short
for that. sg13g2_xor2_1 rises slowly into its element, so the glitch ends before its fall has finished and removes
0.014 LSB less charge than a separate fall and rise (dac_sine at typical, schematic), along a hinge at
c[n] + c[n−1] = 15. That gives the second
harmonic near −42.6 dBc of the transistor sine run (doc/notes/sine_hd2.md), and a longer skew is the mend that the
XORs' direct drive of the DAC leaves (pending). Every XOR returns to zero for the skew in
each sample, so an active element conducts for about 0.92 Ts (same deck). The elements are scaled by that duty (110 kΩ with the
XOR), and a fixed rppd element of 61.5 kΩ from vrefp to the summing node cancels the offset that the return to
zero and the edges would otherwise give. Each element is four series rppd devices, so the simulation carries its distributed RC.

The V-to-I has no differential pair. The integrator's output drives a 20 kΩ rppd into the regulated source of a
common-gate NMOS, and a matched replica branch from vmid subtracts its current, so the tuning current is
I0 + (vint − vmid)/R with I0 ratioed from the bias input. In test mode NMOS switches at the common-gate sources, where
the voltage is low and constant, feed the input branch from vmid instead of vint. The trim mirror (30 + trim)/46
follows the summation, so f0 and Kvco move together. A clamp caps the tuning current at about 2.15 times its centre
value (250 MHz at typical after trim, vi_step deck), and a floor current of about 0.3 µA keeps the ring turning at
the lowest vint.

The integrator's Cint is 1.8 pF, which sets a near 0.45 with b near 0.46. The total loop delay, with the V-to-I's
lag at the codes in use, is close to one sample, and at a near 0.69 the loop rang after reset and held a limit cycle
at fast_hot.

rst_n low holds ring stage 0, clears both flop ranks and closes the integrator reset. Two flops in the sampler hold
the integrator in reset until the second clock edge after rst_n rises, so a release just after a clock edge does not
let the DAC charge Cint with every element low. In reset every XOR is low, and a park branch (an rppd resistor from
vdd through a PMOS switch at the rail) supplies the elements' all-low current, so the reset switch does not carry it.
The reset switch is an NMOS whose gate comes from a rail pumped about 0.2 vdd above vdd by a ring that runs only in
reset, so it still conducts at 0.6 V with 1.14 V at −40 C. The park branch follows rst_n, so it is off once the flops
run and in test mode. Read as run rises, a few gate delays before the switch opens, vint lies within 9.0 mV of vcm
over the corners and inputs of the closing CI run (dc_codes, schematic, ring VCO extracted). test_open holds
the integrator in reset and ties the tuning input to vmid.

`make release` (doc/runs/release.txt) releases the loop at four phases of the clock and then steps the input from
0.35 to 0.85 V and back, at three corners. No part ends at the clamp's fold. At fast_hot the ring passes the fold for
two samples after the step back to 0.35 V and the loop rings there, with codes between 8 and 15, so several parts
had not settled ten samples in. `make fullscale` runs dc_codes at 0.35 and 0.85 V at slow_cold, where the loop
reads 12.94 and 2.42 with code spans of 2 and 1 (doc/runs/fullscale_slow_cold.txt). Both records are from the
schematic with the ring VCO extracted.

The ring VCO with its buffers is drawn by layout/noovar_vco.py (`make layout`, GDS under build/gds). Its 15 stages
sit in one row in the folded order 0, 14, 1, 13 ... 7, so that every ring wire, the return included, spans two stage
pitches, and every stage carries the same reset device. The block is 76.5 × 12.1 µm. signoff/vco.toml checks it alone
(KLayout DRC, Magic extraction, netgen LVS and the start-up row on the extracted netlist), and signoff/noovar.toml
simulates its extracted netlist, so every figure below that involves the ring uses the extracted VCO.

![Ring VCO layout](doc/vco_layout.png)

## Results

The ring VCO's figures come from its extracted layout (Magic, capacitance only), and every other analog block is
simulated from its schematic with junction areas and estimated wire loads. SNDR and SFDR come from the model of
errors and noise on the block parameters of the same corner, and the decimator's figures from its routed netlist.
The figures were made by `signoff run` in a clean CI run of `.ci/run` on a fresh clone (commit ccdc186).
`signoff run` holds each figure to the specification's limit and writes its table to
`build/signoff/noovar/spec/table.md`. What is not met yet stands in `signoff/pending`, and doc/datasheet.md gives
every row with its margin.

| Row | Limit | Typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| mean code against 7.5 − 20/V (vin − 0.6 V), vin 0.40, 0.55, 0.68, 0.82 V | ≤ 0.5 LSB at typical, ≤ 1 LSB | 0.01 to 0.06 LSB | 0.02 to 0.44 LSB | 0.01 to 0.41 LSB | dc_codes |
| mean code against the model's | ≤ 0.3 LSB | 0.00 to 0.08 LSB | 0.00 to 0.08 LSB | 0.01 to 0.12 LSB | dc_codes |
| span of the 64 measured codes | ≤ 4 LSB | 1 to 2 | 1 to 2 | 2 to 4 | dc_codes |
| vint as the reset switch opens, against vcm | (about 20 mV) | -4.9 to +2.7 mV | -9.0 to +5.7 mV | -2.9 to +3.0 mV | dc_codes |
| pole radius fitted to vint after release | (0.8) | 0.17 to 0.62 | 0.37 to 0.54 | 0.64 to 0.73 | dc_codes |
| analog power without the decimator | | 1.85 to 2.57 mW, sampler 0.66 to 1.00 mW | 1.65 to 2.38 mW | 2.11 to 2.85 mW | dc_codes |
| power with the decimator | ≤ 4.5 mW | 4.54 to 5.26 mW, unmet (decimator 2.69 mW) | | | dc_codes, make decimator |
| VCO centre after trim (at 27 C) | ≤ 2 % | 0.574 % (code 13) | 0.185 % (code 24) | 1.202 % (code 7) | vco_trim |
| trim range down / up (at 27 C) | ≥ 25 % each | 34.5 / 30.3 % | 34.0 / 29.3 % | 35.9 / 32.4 % | vco_trim |
| VCO centre after trim, five mismatch samples | ≤ 2 % | 0.20 to 1.32 % | | | vco_trim |
| VCO tuning nonlinearity, codes 2 to 13 | ≤ 4 % | 2.21 % | no figure, a V-to-I device leaves saturation in the sweep | no figure, the same | model |
| ring start-up from reset, in the modulator, rst_n released 17 ns after vdd and ibias reach their levels | ≤ 20 ns | 0.33 ns | 10.98 ns | 0.25 ns | vco_startup |
| ring start-up from reset, VCO alone, rst_n released 17 ns after vdd and the tuning current reach their levels | ≤ 20 ns | 0.33 ns | 0.45 ns | 0.26 ns | vco.toml |
| integrator loop phase margin | ≥ 55° | 61.7° | 59.8° (69.1° at 105 C) | 61.1° | ota_loop |
| input-referred noise, 8 MHz band | ≤ 60 µV | 113.4 µV, unmet | 130.6 µV, unmet | 102.8 µV, unmet | noise, an estimate from .noise at the ring's stage currents |
| SNDR, −3 dBFS at 1.526 MHz | ≥ 62 dB | 45.80 dB, unmet (44.87 to 45.66 dB in five mismatch samples) | 39.02 dB, unmet | 47.35 dB, unmet | model |
| SFDR (stretch) | ≥ 72 dBc | 46.26 dBc | 39.63 dBc | 47.77 dBc | model |
| decimator testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | decimator_bench |
| decimator setup and hold slack, slow and fast Liberty with 5 % derate | ≥ 0 ns | 0.084 ns, 0.123 ns, no routing violation | | | decimator_flow |
| setup margin at the bank flops, ring phases swept through rank 1's sampling instant in 0.1 ps steps | ≥ 0.1 ns | 0.67 ns | 0.29 ns | 0.74 ns | bit_timing, routed capture path |
| hold margin at the bank flops | ≥ 0.1 ns | 0.64 ns | 0.52 ns | 0.72 ns | bit_timing |
| bank words that differ from the bits that the DAC was fed, 114 words | 0 | | 0 | | capture, bank 3's flops on transistors |

The model bench at typical also gives Kvco = 690 MHz/V, a clock-to-DAC delay of 0.48 Ts, a = 0.46 and b = 0.47,
and 46.06 dB of SNDR at data[11:0]. Its five mismatch samples give element spreads of 0.17 to 0.28 %, OTA offsets of
−0.61 to +0.64 mV and ring stage spreads of 4.1 to 6.3 %. The SNDR is set by the double flips' charge: with that
term alone taken out the model reads 56.89 dB at typical (doc/notes/model_sndr.md). The VCO's own configuration
passes DRC, LVS and its start-up row at the three corners (SIGNOFF PASS). Three planted faults are caught: the
Miller capacitor tied past its resistor misses ota_stability, a ring stage wired to the next but one fails LVS, and
an 8-bit first integrator in the decimator fails decimator_bench. The fourth, the rank skew reversed, moved the
model's SNDR at typical from 45.85 to 24.52 dB on a patched copy of commit 6002f68, and waits for release (signoff/pending).

## Decimator

rtl/noovar_decimator.sv takes bits[14:0] into four banks in turn. Each bank's clock passes its own sg13g2_lgcp_1 and
then three sg13g2_dlygate4sd1_1, and the bank takes the bits on the falling edge at the end of the gate's pulse. The
bits are valid from their latest change, which comes late when a ring phase changes within a picosecond of rank 1's
sampling instant, until the early rank clears them 0.33 to 0.65 ns after the next rising edge over the corners and
crossings. The delay cells put the capture late in that window at the slow corners, and their delay follows the
early rank's over temperature. Everything behind the banks runs once in four cycles on a fifth gate with bank 2's
enable and no delay: the banks' popcounts, a group's sum and weighted sum, and two 12-bit integrators with
wrap-around that take four samples at a step. Once in 16 cycles a further clock gate runs both 12-bit combs in one
step, so data[11:0] is 256 times the mean code of a triangle of 31 samples. valid is high for one cycle after each
new word, from the third word after reset.

| Port | Direction | Function |
|---|---|---|
| clk | in | the modulator's 500 MHz clock |
| rst_n | in | low active, clears every register |
| bits[14:0] | in | the modulator's XOR outputs |
| data[11:0] | out | 256 times the mean code, one word in 16 cycles |
| valid | out | high for one clk cycle after each new word |

The testbench (tests/decimator, run by benches/decimator_bench.py in Icarus) drives the bits with the sampler's
timing and compares every word with the unbounded-integer reference of noovar/decimate.py, for constant codes 0, 7
and 15, a ramp and the model's -3 dBFS bitstream (tests/cases/model_bitstream.txt, written by
`python3 -m model.bitstream`). A reset test counts the unknown output bits after reset. The flow (flow/decimator,
`make decimator`) runs the kit's stock OpenROAD flow at the slow and fast Liberty corners, and benches/decimator_flow.py
times the routed result at each corner alone with a 5 % derate. The bits' input delays at each Liberty corner come
from the bit_timing bench at that corner's own process, supply and temperature (`make bit_timing`,
doc/runs/bit_timing.txt), since the sampler and the decimator share one die. Clock tree synthesis runs without
latency balancing, which would delay the rest of clk by as much as the banks' delay cells.

The bit_timing bench (benches/bit_timing.py) steps the ring phases through rank 1's sampling instant in 0.1 ps steps
and loads the sampler with the routed decimator's capture path as kit cells: each bit's input buffer, the bank flops'
pins and every cell from clk to them, with the routed wire (noovar/capture.py). It gives the setup and hold margins at
the bank flops. The capture bench (benches/capture.py) runs the trimmed ring with its bias and V-to-I, the sampler,
the DAC and bank 3's flops on transistors at slow_cold and counts the words that differ from the bits that the DAC was
fed. The latest change of a swept run depends on how close its nearest phase edge lands to the switch point, since
the resolution time grows by about 0.23 ns for each tenfold step closer (doc/notes/decimator_capture.md).

## Model of errors and noise

model/loop.py simulates the continuous-time loop at 40 steps a sample: the summing node with the OTA's finite gain,
Rz and Cint, the V-to-I's lag, the ring's phase through the tuning polynomial with the stage delays, the XOR count
of the sampled phase with its fold above 15, and the DAC's elements with the edge charges of rises, falls and
double flips. Its parameters come from block simulations that the model bench makes at the same corner and
mismatch sample: the trimmed tuning sweep on the extracted VCO, the edge deck, the integrator's passives and the
OTA's gain with its loads, the vi_step deck's lags, the noise deck's input-referred density (applied as a seeded
sequence) and kT/C estimates of the ring's and the clock's jitter. A linear sampled form of the same loop gives the
pole radius and the peak of the NTF. The bench prints the SNDR of a -3 dBFS sine at 1.526 MHz over 8192 samples
on the bitstream and at data[11:0], the SFDR, and the SNDR with each error term taken out in turn.

## Running it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with the kit's OSDI models, and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is
met the verdict is SIGNOFF OPEN, and `signoff/pending` lists what is open and why.

On a fresh machine:

```
python3 -m pip install -r requirements.txt && $PYTHON_EXE -m pip install gdstk
make tables && make test && make layout      # kit tables, the tests and the ring VCO's GDS
make decimator                               # the decimator through the flow, and its power
make typical                                 # whole modulator at typical, vin = 0.55 V
```

`.ci/run` does these steps, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and
ends with its CPU minutes and wall time. `$PYTHON_EXE` is the Python that has the klayout module, which draws the
kit's PCells for the layout.

Longer runs are make targets outside CI. Their output is committed under doc/runs/, failures included.

| Target | What it runs | Output |
|---|---|---|
| `make crossings` | every bench at the five crossed corners, WORKERS at a time | doc/runs/crossings.txt |
| `make sine` | the whole modulator at typical with a −3 dBFS sine at 2.93 MHz, 512 coherent samples, SNDR and HD2 over 8 MHz | doc/runs/sine_typical.txt |
| `make dac_sine` | sampler, XORs and DAC into the integrator, driven by one tone period of the sine record's codes; charge a double flip and the HD2 it gives in the loop | build/dac_sine |
| `make vco_sine` | V-to-I and the extracted ring in open loop with a sine at vint; tuning bend and its HD2 in the behavioural loop | build/vco_sine |
| `make flop_sampler` | trimmed ring in open-loop test mode read by the real sampler for 512 cycles at typical; counted against computed mean code | doc/runs/flop_sampler_512.txt |
| `make release` | release phases 0.1 to 1.6 ns after a clock edge and full-scale input steps, three corners | doc/runs/release.txt |
| `make reset_level` | vint with the integrator in reset, and in test mode with seven XORs held high, three inputs and corners | build/reset_level |
| `make local_loops` | phase margins of the V-to-I's booster loops over common-gate currents of 26 to 1 µA, and of the integrator's loop in reset at three inputs, three corners | doc/runs/local_loops.txt |
| `make fullscale` | dc_codes at vin = 0.35 and 0.85 V at slow_cold | doc/runs/fullscale_slow_cold.txt |
| `make sine_model` | the model bench at typical, then the model on the transistor sine record's input and length, both spectra | doc/runs/sine_model_typical.txt, doc/plots/sine_spectra.png |
| `make cosim` | the decimator in Verilator through d_cosim beside the whole modulator at typical, words against the reference decimation of the run's bits | doc/runs/decimator_cosim.txt |
| `make bit_timing` | the bit_timing bench at the five crossings and at the kit's two Liberty corners, whose figures are the flow's input delays | doc/runs/bit_timing.txt |
| `make datasheet` | the datasheet's plots from the folders of a signoff run | doc/plots |

Every bench prints its CPU time as cpu_s. The figures below come from the closing CI run (commit ccdc186, 8 cores, one
ngspice thread a run, nothing else running). That run took 214.3 CPU minutes and 42 minutes of wall time in all,
within the budget of 360 CPU minutes. Earlier runs of the same benches took 212.5 to 236.1 CPU minutes (commits
05f9f45, 4025ae8 and 55011df), so the host's speed moves the same decks by 10 to 40 % from one run to the next.

| Bench | What it simulates | Runs | CPU a run |
|---|---|---|---|
| dc_codes | trim search on the guide deck, offset operating point, DAC line (50 samples of the sampler, XORs and DAC into the integrator), whole modulator for 72 samples | 12 | 8.5 to 9.7 min |
| model | trim search, tuning curve with flop loads, edge deck, integrator passives, OTA gain, vi_step lags, noise density, mismatch spreads in samples, then the model | 8 | 6.7 to 7.8 min (tuning 2.7 to 3.2, edges 1.8 to 2.4, lags 1.1 to 1.3) |
| vco_trim | trim search, then the chosen code with flop loads, and codes 0, 16 and 31 at the corners | 8 | 0.6 to 2.6 min |
| vco_startup | ring from reset release | 3 | 31 to 47 s |
| ota_loop | loop gain with the integrator's loads | 4 | 5 to 9 s |
| noise | .noise from vin to the ring's stage currents, then every device ranked | 3 | 3 to 6 s |
| decimator_bench | the decimator's testbench and reset test in Icarus | 1 | 0.3 s |
| decimator_flow | OpenSTA on the routed decimator at two Liberty corners | 1 | 0.8 s |
| bit_timing | four search runs and a final one of the sampler, DAC and the routed capture path, ring phases stepped through rank 1's instant | 3 | 3.0 to 3.3 min |
| capture | trim search, then the trimmed ring, sampler, DAC and bank 3's flops for 61 samples, twice, at slow_cold | 1 | 15.1 min |
| vco.toml | DRC, LVS, extraction and start-up of the VCO alone | 1 | DRC 6 s and LVS 1 s of wall time, start-up 37 to 54 s a corner |
| make tables | gm/ID, ring and sampler sweeps (three in parallel) | 1 | ring 1.2 CPU min, sampler 1.5 CPU min, gm/ID not timed |
| make decimator | the stock flow on 2 cores, then the gate-level power run | 1 | not timed apart in CI, 195 CPU s in a run outside it (commit 7b1b574) |
| make sine | whole modulator, 110 + 512 samples (outside CI) | 1 | 40 min (commit 6002f68) |
| make cosim | whole modulator beside the decimator in Verilator, 146 samples (outside CI) | 1 | 21 min (commit 3be4a38) |

## Crossed corners

The locked corners pair slow transistors with cold, high-resistance passives, and fast transistors with hot,
low-resistance passives. The supply and temperature ranges also allow the crossings below, which are the corners of
benches/crossings.toml. That configuration includes signoff/noovar.toml, so it runs the same benches and cells, and
it lies outside signoff/, so CI does not run it.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.14 V | 105 C | wcs |
| fast_hot_low | ff | 1.14 V | 105 C | bcs |
| fast_cold | ff | 1.26 V | −40 C | bcs |
| slow_cold_bcs | ss | 1.14 V | −40 C | bcs |
| fast_hot_wcs | ff | 1.26 V | 105 C | wcs |

The record in doc/runs/crossings.txt (`make crossings`, commit 28c0632, schematic with the ring VCO extracted) ran
dc_codes at vin = 0.55 V, model, vco_trim, vco_startup, ota_loop, noise, reset_level and vi_step at every crossing.
The whole loop converts at all five, with an error of 0.015 to 0.10 LSB against the model, 0.11 to 0.52 LSB against
the nominal transfer, a code span of 1 or 2 and vint within 6.3 mV of vcm as rst_n rose (that record predates the
read at the switch's opening). Trim, start-up and the OTA's
margin hold there too, the last at 55.1 degrees at fast_cold against its 55. The conversion_typical row, which
belongs to the typical corner, reads 0.52 LSB at slow_hot against its 0.5.

Three rows miss at the crossings, each already open at the locked corners. Noise reads 79.5 to 156.9 µV against
60 µV. The tuning curve bends at slow_hot, where the V-to-I's fixed clamp sits at code 13.5 and its knee cuts the slope
from 33 codes a volt at the centre to 12 above code 12.4 (read from the sweep's points in that run), so vco_nonlinearity reads 13.4 %. At fast_hot_low and
fast_hot_wcs a V-to-I device leaves saturation at the sweep's code 0.5 point, and at slow_cold_bcs the sweep stops at
code 12.76 under a clamp at 12.4, so the model bench gives no figure there, as at fast_hot and slow_cold. At
fast_hot_low the clamp lets the ring reach 316 MHz, past the fold, where it reads code 11.0. The V-to-I's clamp and
range (signoff/pending) are the cause of all of these but noise.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `noovar` |
| rtl/ | the decimator in SystemVerilog |
| flow/ | the decimator's configuration, constraints and scripts for the stock OpenROAD flow |
| benches/ | ngspice decks and the command benches that signoff runs |
| noovar/ | measurement code, the trim procedure and block simulations |
| model/ | the modulator model |
| scripts/ | the kit sweeps that write the gm/ID and delay tables into build/tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the gdstk script that draws the ring VCO, and the script of its plot |
| tests/ | the tests, with planted faults under tests/faults and written inputs under tests/cases |
| doc/ | the design review table, notes on design failures, and the records of long runs under doc/runs |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | analog in | 0.35 to 0.85 V | input, through a 1 kΩ source |
| vcm | reference | 0.60 V | integrator common mode |
| vmid | reference | 0.60 V | tuning voltage in open-loop test mode |
| vrefp, vrefn | reference | 1.20 V, 0 V | DAC references and the XORs' supply |
| ibias | analog in | 20 µA sunk | bias |
| clk | digital in | 500 MHz | sampler clock |
| rst_n | digital in | low active | holds the ring, clears the sampler and resets the integrator; must stay low for at least 17 ns after vdd and ibias reach their levels |
| test_open | digital in | high active | ties the tuning input to vmid and holds the integrator in reset |
| trim[4:0] | digital in | | VCO bias trim, mid code 16 |
| bits[14:0] | digital out | | XOR outputs, buffered, to the decimator |
| vdd, vddd | supply | 1.14 to 1.26 V | analog and sampler supplies, one rail outside the macro |
| vss | supply | 0 V | ground |
