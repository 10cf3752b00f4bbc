# Noovar datasheet

Noovar is an IHP SG13G2 hard macro that digitizes the output-voltage error in the sense loop of a digitally
controlled buck regulator. It is a second-order continuous-time delta-sigma modulator clocked at 500 MHz over an
8 MHz band. One active-RC integrator drives a 15-stage current-starved ring VCO, whose phase integration gives the
second order. Standard-cell flip-flops sample the ring, XORs of successive phase samples drive a 15-element rppd DAC
directly, and their sum is a 4-bit code. A sinc-squared decimator by 16 gives 12-bit words at 31.25 MHz.

```
 vin ─1k─ Rin ──┬──────────────┐
                │  Rz    Cint  │
 15 x Rdac ─────┼──/\/───||────┤
     ▲          │    OTA       │ vint         vmid, test_open
     │          └──(-)  ───────┴──────────────┴── V-to-I ── trim[4:0]
     │      vcm ───(+)                            │
     │                       15-stage ring VCO + buffers
     └── 15 XOR ◄── rank 2 ◄── rank 1 flip-flops ◄── clk
             └──► bits[14:0] ──► decimator (sinc², /16) ──► data[11:0], valid
```

The transfer is inverting. The mean code is 7.5 − 20/V · (vin − 0.6 V) over the input range of 0.35 to 0.85 V,
and data[11:0] is 256 times the mean code over a triangle of 31 samples.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | analog in | 0.35 to 0.85 V | input, through a 1 kΩ source |
| vcm | reference | 0.60 V | integrator common mode |
| vmid | reference | 0.60 V | tuning voltage in open-loop test mode |
| vrefp, vrefn | reference | 1.20 V, 0 V | DAC references and the XORs' supply |
| ibias | analog in | 20 µA sunk | bias |
| clk | digital in | 500 MHz | sampler and decimator clock |
| rst_n | digital in | low active | holds the ring, clears the sampler and the decimator, resets the integrator; must stay low for at least 17 ns after vdd and ibias reach their levels |
| test_open | digital in | high active | ties the tuning input to vmid and holds the integrator in reset |
| trim[4:0] | digital in | | VCO bias trim, mid code 16 |
| bits[14:0] | digital out | | XOR outputs, buffered, to the decimator |
| data[11:0] | digital out | | decimator word |
| valid | digital out | | high for one clk cycle after each new word |
| vdd, vddd | supply | 1.14 to 1.26 V | analog and sampler supplies, one rail outside the macro |
| vss | supply | 0 V | ground |

## Modes

| Mode | Pins | Behaviour |
|---|---|---|
| conversion | rst_n high, test_open low | the loop runs, bits[14:0] carry one code a cycle and data[11:0] one word in 16 cycles |
| reset | rst_n low | ring stage 0 held, both flop ranks and the decimator cleared, integrator shorted. After power-up rst_n must stay low for at least 17 ns after vdd and ibias reach their levels, since the bias and the V-to-I settle about 16 ns after the supply ramp, and an earlier release can miss the start-up row. The integrator opens at the second clock edge after rst_n rises, and the first two codes are discarded. valid rises with the fourth word |
| open-loop test | test_open high | the tuning input is tied to vmid and the integrator held in reset, so the ring runs at its centre frequency and the codes count it |
| trim | trim[4:0] | the tuning current scales as (30 + trim)/46, so the centre frequency and Kvco move together |

The part is trimmed once at 27 C in open-loop test mode: the trim procedure picks the code whose mean output code
over 512 cycles lies nearest 7.5.

## Decimator

The decimator takes bits[14:0] into four banks in turn. Each bank takes them on the falling edge that ends its clock
gate's pulse, behind three delay cells that put the capture late in the window in which the bits are valid. Behind
the banks the popcounts, the group sums and two 12-bit integrators with wrap-around run once in four cycles, four
samples at a step, and a clock gate runs both 12-bit combs once in 16 cycles. data[11:0] is exactly the sinc-squared
word of the unbounded-integer reference, and valid marks each word from the third after reset.

The bits' timing below comes from the bit_timing bench in the closing CI run (commit ccdc186), with the ring phases
stepped through rank 1's sampling instant in 0.1 ps steps, the schematic sampler and DAC, and the routed decimator's
capture path on transistors (input buffers, the bank flops' pins and the clock paths from clk). Times are counted
from the rising edge of clk that launched the bits, and the margins are taken at the bank flops' pins.

| Interface timing | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| bits[14:0], latest change | 1.08 ns | 1.72 ns | 0.83 ns | bit_timing |
| bits[14:0], earliest clearing by the early rank, after the next rising edge | 0.46 ns | 0.63 ns | 0.35 ns | bit_timing |
| bank capture edge at the flops | 1.84 to 1.92 ns | 2.15 to 2.25 ns | 1.65 to 1.70 ns | bit_timing |
| setup margin at the bank flops | 0.67 ns | 0.29 ns | 0.74 ns | bit_timing |
| hold margin at the bank flops | 0.64 ns | 0.52 ns | 0.72 ns | bit_timing |
| word k | codes 16 k + 1 to 16 k + 31, counted from the first falling edge after rst_n rises, triangle weights 1 to 16 to 1 | | | noovar/decimate.py |

At the five crossed corners the setup margin is 0.22 to 0.81 ns and the hold margin 0.50 to 0.74 ns. At the kit's
slow Liberty corner (ss, 1.08 V, 125 C) the latest change is 1.84 ns and the clearing 0.71 ns, and at the fast one
(ff, 1.32 V, -40 C) 0.70 and 0.30 ns, which the flow takes, rounded outward, as the bits' input delays at those
corners (`make bit_timing`, doc/runs/bit_timing.txt, commit 3be4a38). The latest change of a swept run depends on
how close its nearest phase edge lands to rank 1's switch point, since the resolution time grows by about 0.23 ns
for each tenfold step closer (doc/notes/decimator_capture.md).

## Characteristics

Every figure below comes from one clean CI run (`.ci/run` on a fresh clone, commit ccdc186), whose `signoff run`
holds each to the specification's limit. The ring VCO is extracted from its layout (Magic, capacitance only), every
other analog block is simulated from its schematic with junction areas and estimated wire loads, SNDR and SFDR come
from the model of errors and noise on the block parameters of the same corner, and the decimator's figures come from
its routed netlist. Margin is the worst figure's distance from the limit, negative where the limit is missed.

| Row | Limit | typical | slow_cold | fast_hot | Margin | Source |
|---|---|---|---|---|---|---|
| mean code against the model, vin 0.40, 0.55, 0.68, 0.82 V | ≤ 0.3 LSB | 0.003 to 0.077 LSB | 0.001 to 0.085 LSB | 0.009 to 0.119 LSB | 0.181 LSB | dc_codes, schematic, extracted VCO |
| mean code against 7.5 − 20/V (vin − 0.6 V), typical | ≤ 0.5 LSB | 0.006 to 0.063 LSB | | | 0.438 LSB | dc_codes |
| mean code against 7.5 − 20/V (vin − 0.6 V) | ≤ 1 LSB | 0.006 to 0.063 LSB | 0.022 to 0.438 LSB | 0.006 to 0.406 LSB | 0.562 LSB | dc_codes |
| span of the 64 measured codes | ≤ 4 LSB | 1 to 2 | 1 to 2 | 2 to 4 | 0 | dc_codes |
| power with the decimator, typical | ≤ 4.5 mW | 4.54 to 5.26 mW, unmet | | | −0.76 mW | dc_codes (analog), make decimator (decimator, 2.69 mW) |
| VCO tuning nonlinearity, codes 2 to 13 | ≤ 4 % | 2.21 % | no figure, a V-to-I device leaves saturation in the sweep | no figure, the same | unmet | model bench, extracted VCO |
| VCO centre after trim, 27 C | ≤ 2 % | 0.574 % | 0.185 % | 1.202 % | 0.80 % | vco_trim |
| trim range down | ≥ 25 % | 34.47 % | 34.01 % | 35.90 % | 9.01 % | vco_trim |
| trim range up | ≥ 25 % | 30.34 % | 29.30 % | 32.37 % | 4.30 % | vco_trim |
| VCO centre after trim, five mismatch samples | ≤ 2 % | 0.20 to 1.32 % | | | 0.68 % | vco_trim |
| ring start-up from reset, rst_n released 17 ns after vdd and ibias reach their levels | ≤ 20 ns | 0.33 ns | 10.98 ns | 0.25 ns | 9.02 ns | vco_startup |
| integrator loop phase margin at slow, 1.14 V, 105 C | ≥ 55° | | 69.1° | | 14.1° | ota_loop |
| integrator loop phase margin | ≥ 55° | 61.7° | 59.8° | 61.1° | 4.8° | ota_loop |
| input-referred noise over 8 MHz, an estimate from .noise at the ring's stage currents | ≤ 60 µV | 113.4 µV | 130.6 µV | 102.8 µV | −70.6 µV | noise deck |
| SNDR, −3 dBFS at 1.526 MHz, bitstream | ≥ 62 dB | 45.80 dB | 39.02 dB | 47.35 dB | −22.98 dB | model |
| SNDR, five mismatch samples | ≥ 62 dB | 44.87 to 45.66 dB | | | −17.13 dB | model |
| SFDR (stretch) | ≥ 72 dBc | 46.26 dBc | 39.63 dBc | 47.77 dBc | −32.37 dBc | model |
| decimator testbench failures | 0 | 0 | | | 0 | decimator_bench, Icarus |
| decimator unknown outputs after reset | 0 | 0 | | | 0 | decimator_bench, Icarus |
| decimator setup slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.084 ns | | | 0.084 ns | decimator_flow, routed netlist |
| decimator hold slack | ≥ 0 ns | 0.123 ns | | | 0.123 ns | decimator_flow, routed netlist |
| setup margin at the bank flops, phases swept in 0.1 ps steps | ≥ 0.1 ns | 0.67 ns | 0.29 ns | 0.74 ns | 0.19 ns | bit_timing, schematic sampler, routed capture path |
| hold margin at the bank flops | ≥ 0.1 ns | 0.64 ns | 0.52 ns | 0.72 ns | 0.42 ns | bit_timing |
| bank words against the bits that the DAC was fed, 114 words | 0 | | 0 | | 0 | capture, bank 3's flops on transistors |
| decimator routing and antenna violations | 0 | 0 | | | 0 | decimator_flow |

The ring VCO's own configuration passes DRC, LVS and its start-up row at the three corners (SIGNOFF PASS). The
model bench also prints, in the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SNDR at data[11:0] | 46.06 dB | 39.28 dB | 47.58 dB |
| HD2 | −46.26 dBc | −39.63 dBc | −47.77 dBc |
| loop a, b | 0.46, 0.47 | 0.32, 0.38 | 0.64, 0.54 |
| largest pole radius, codes 2.5 to 12.5 | 0.79 | 0.82 | 0.79 |
| peak NTF | 1.89 | 1.96 | 2.05 |
| count range, 0 dBFS sine | 2 to 13 | 2 to 13 | 2 to 13 |
| SNDR with the double flip's own charge taken out | 56.89 dB | 41.67 dB | 56.40 dB |
| SNDR with every error term taken out | 68.50 dB | 62.94 dB | 77.30 dB |

The rows that are missed stand in signoff/pending with their cause. SNDR is set by the charge that a double flip
leaves in the integrator off that of a fall and a rise, along the hinge at c[n] + c[n−1] = 15, and then by the
thermal noise (doc/notes/model_sndr.md). The power row is missed by the decimator, which draws 2.69 mW with its
bits taken in four banks and its logic at a quarter of the clock, against about 1.9 mW that the analog part leaves
(doc/notes/decimator_power.md).

## Curves

![Model spectrum at the worst corner](plots/model_spectrum.png)

The model's −3 dBFS spectrum at slow_cold, the corner with the lowest SNDR.

![Tuning curves](plots/tuning.png)

The tuning curve of the trimmed V-to-I and extracted ring VCO at each corner and mismatch sample.

![DC transfer](plots/dc_transfer.png)

The mean code of the whole modulator on transistors at the four DC inputs, against the nominal transfer.

![Model against the transistor sine](plots/sine_spectra.png)

The transistor sine at typical (`make sine`, 512 samples at 2.93 MHz, schematic with the extracted VCO) and the model
on the same input and record (`make sine_model`). The model's second harmonic lies 6.6 dB below the transistors'
(doc/runs/sine_model_typical.txt).

![Ring VCO layout](vco_layout.png)

The ring VCO with its buffers, 76.5 × 12.1 µm, drawn by layout/noovar_vco.py.

The plots are generated by `make datasheet` (scripts/datasheet_plots.py) from the folders of the CI run above,
and by `make sine_model`.
