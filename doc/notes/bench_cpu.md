# Bench CPU time

CI must stay within 300 CPU minutes. The command benches have these budgets a run: dc_codes 15 min (12 runs), model
8 min (8 runs), vco_trim 3 min (8 runs), and the kit tables 3 min in all. The figures below come from runs on the schematic, on a
machine that other jobs shared, so the CPU seconds carry some ten percent of noise. Each pair of runs used the same
netlist.

## Trim search and tuning curve

Each trim code still runs from the supply ramp, releases the ring after the V-to-I's bias has settled (RELEASE_NS,
16 ns for today's V-to-I) and is measured over 22 ns from 2 ns after the release. A search now stops without the
neighbouring code once the nearest code lies within a quarter of a step of 7.5, the step taken from (30 + trim), which
saves one code of three at typical. A largest time step of 100 ps in place of 20 ps moved the mean codes at
slow_cold by 0.2 % through the start-up, which left codes 21 and 22 equally near, so the trim runs keep 20 ps and
read exactly as before.

One transient for all codes, each set by altering the trim sources while the transient was stopped, was tried and
dropped. It saved little, since the time goes into the 22 ns windows of the running ring, and it measured the codes
after the ring's start-up had settled. The start-up moves the bias for about 12 ns after the release, so the old
windows read 0.1 % high at typical (code 12 at 125.29 against 125.15 MHz) and 0.3 % high at slow_cold, where the
stepped search chose code 22 (mean codes 7.4238 and 7.5586 for codes 21 and 22) against code 21 (7.4453 and
7.5801). The trim codes must not change, so the old window stays.

The tuning curve runs its points in one transient, stepping vtune. A step from code 2 to code 14 read 0.4 % low 4 ns
after the step and settled within 0.05 % by 10 ns, so each point is measured from 10 ns after its step over the same
1.5 guessed periods as before. The old runs measured from 2 ns after the release, so their short windows at high
codes fell inside the start-up and read up to 0.6 % low there.

## Guide search

The fifteen flops that load the ring's buffers in the trim deck cost three quarters of its CPU, and they barely move
the ring, since the buffers isolate it. With each flop replaced by the D pin's 1.42 fF from the kit's typical Liberty,
codes 13 and 7 read 9.7988 and 8.4570 against 9.7988 and 8.4590 with the flops at typical, 11.0918 and 9.4805
against 11.0879 and 9.4785 at fast_hot, and 8.1387 and 7.0508 against 8.1406 and 7.0508 at slow_cold (27 C,
schematic ring), at 30, 34 and 23 CPU seconds against 118, 96 and 76. The search therefore runs on the
capacitor-loaded deck. Its nearest code, and any other code whose distance from 7.5 lies within 0.02 of a code of
the nearest one, then run on the flop-loaded deck, which alone gives the figures and the choice. A bracket is cut
where the line through its two ends crosses 7.5, in place of its middle. vco_trim at fast_hot and typical (`signoff
sim`, extracted ring) chose codes 7 and 13 and printed the same frequencies as the clean CI run, in 284 s against
452 s at fast_hot. At typical it took 214 s against 193 s, on a machine with every core busy, since the five
flop-loaded codes of the old search became four, with codes 0, 31 and 16 of the range among them.

dc_codes, model, sine and release need only the code. When the guide's nearest code has no rival within 0.02 of a
code, five times the largest difference between the two decks above, they keep it without a flop-loaded run, and
print trim_runs_with_flops. vco_trim, whose figures are the centre frequency and the range, always runs its codes
with the flops.

## Loop at slow, 1.14 V, 105 C

The whole loop stopped with 'Timestep too small' at 130.44 ns, at the start of a clock edge, with trouble at the
clock buffer's supply source. It stopped at the same instant with the sparse solver in place of KLU, and with a 1 ohm
and 1 pF supply filter for the clock buffer. At reltol 1e-4 it ran past that edge. The loop now runs once more at
reltol 1e-4 when the first run stops so, and dc_codes says so in its output.

## Offset deck

The summing-node voltage and the input current come from an operating point of the bias, the integrator and the DAC
with its XORs held low, in place of a 30 ns transient of the whole modulator from a supply ramp. In test mode the
V-to-I's tuning resistor carries no current from vint, so it is left out. The operating point converges at typical
and slow_cold.

## Long transients

The loop, DAC line and edge decks use KLU, which gives the same waveforms as the default solver. On the DAC line it
halved the time. A longer time step was tried on the DAC line and rejected, since steps of up to 40 ps (reltol 1e-3)
and 60 ps (reltol 3e-3) moved its step current by 0.5 %, about 0.05 LSB at the ends of the input range. On the trim
deck reltol 1e-3 read 1.2 % low with 100 ps steps, so the trim and tuning runs keep reltol 1e-4. The 64 measured cycles, 2 discarded and 6
settling cycles, the DAC line's two stretches of 24 samples and the edge deck's pattern are unchanged.

## Kit tables

The ring sweep's largest time step was 5 ps, since tran took it from the print step. It is now a twentieth of a stage
delay, with reltol 1e-3. The stage delays moved by at most 0.2 % (741.8 to 743.1 ps at 6 uA, typical). The sampler
deck's largest step went from 2 to 5 ps, which moved its delays by at most 0.6 ps (rank skew gate 135.6 to 136.2 ps
at typical). The gm/ID sweeps take under 2 s and are unchanged.

## Mismatch figures

In a mismatch sample (SIGNOFF_SEED set) the model bench also prints three block spreads. The element spread is the
sigma of the 15 element currents over their mean, from an operating point of the DAC with every XOR high, each XOR
on its own 0 V source from vrefp and the summing node held at vcm. The OTA offset is the summing node's voltage
against vcm from the offset deck's operating point at vin = vcm. The stage spread is the sigma of the stage delays
over their mean at the tuning curve's first point (vtune 0.6 V), each delay the mean of its rising and falling
delays between neighbouring phase crossings. The two decks take about a second each.

## Results

| Part | Before | After | Run |
|---|---|---|---|
| dc_codes, typical, vin 0.55 V | trim code 12 from codes 16, 12 and 11; offset -1.9129 mV; DAC line -73.149 uA plus 9.8247 uA a code; mean code 8.6094, model 8.4239; 1103.5 CPU s | trim code 12 from codes 16 and 12; offset -1.9124 mV; the same DAC line; the same 72 codes, mean code 8.6094, model 8.4239; 825.0 CPU s | `signoff sim`, schematic |
| its parts, wall s (the trim part from the dropped stepped search) | trim 128, offset 45, DAC line 407, loop 686 | trim 116, offset 1, DAC line 195, loop 512 | same runs |
| DAC line, slow_cold, vin 0.55 V | past the 30-minute limit of one ngspice run in CI, no figure | -67.365 uA plus 8.7351 uA a code, 286.5 CPU s | script with the kit header, schematic |
| model, typical | trim code 12; Kvco 690.96 MHz/V, f0 126.94 MHz, nonlinearity 2.1214 %; delay 0.4607 Ts, duty 0.9124, charges 1.1457, -0.0791 and 1.701 fC; 969.2 CPU s | trim code 12; Kvco 688.97 MHz/V, f0 126.49 MHz, nonlinearity 1.8599 %; the same edge figures; 714.3 CPU s | `signoff sim`, schematic |
| its parts, wall s (the trim part from the dropped stepped search) | trim 185, tuning 580, edges 380 | trim 121, tuning 414, edges 182 | same runs |
| vco_trim search, typical, codes 0 and 31 added | code 12 at 125.29 MHz (0.234 %) from codes 16, 12 and 11, then 0 and 31; 258.7 CPU s (`signoff sim`) | the same frequencies and code from codes 16 and 12, then 0 and 31; 260.0 CPU s beside another run, about four fifths of the work | script with the kit header, schematic |
| dc_codes, slow_cold, vin 0.55 V | no figure, the DAC line ran past the 30-minute limit of one ngspice run in CI | trim code 22 from the stepped search that was dropped (the search as it stands reads code 21, as before); offset -3.3933 mV; DAC line as above; mean code 8.8125, model 8.7075, span 3; 981.3 CPU s (trim 184, offset 2, DAC line 291, loop 511 wall s) | `signoff sim`, schematic |
| model, typical, mismatch sample 1 | trim code 13, no block spreads | trim code 13; Kvco 718.63 MHz/V, nonlinearity 1.5721 %; element spread 0.2265 %, OTA offset -1.7805 mV, stage spread 4.2358 %; 800.9 CPU s | bench run by hand with the sample's header from `signoff sim` |
| trim search, slow_cold process and supply at 27 C | code 21 from codes 16, 21 and 22 (mean codes 6.7539, 7.4453, 7.5801); 139.1 CPU s | the same codes and mean codes | script with the kit header, schematic |
| ring table, typical | 156 CPU s | 54 CPU s | script |
| sampler table, typical | 69 CPU s | 29 CPU s | script |

| Tuning point, vtune before / after | Code before | Code after |
|---|---|---|
| 0.4338 / 0.4337 V | 0.7509 | 0.7481 |
| 0.4720 / 0.4718 V | 2.1033 | 2.0919 |
| 0.5259 V | 4.3663 | 4.3592 |
| 0.6000 V | 7.6165 | 7.5892 |
| 0.6691 / 0.6702 V | 10.5234 | 10.5158 |
| 0.6800 V | 10.9560 | 10.9058 |
| 0.7316 / 0.7326 V | 12.9159 | 12.9083 |
| 0.7733 / 0.7743 V | 14.1580 | 14.3321 |

The nonlinearity fell from 2.12 to 1.86 %, since the old points read low by different amounts inside the start-up.

## Budgets

Scaled by these ratios, the CI figures become about 20 min for dc_codes against 15, 15 min for the model bench
against 8, 5 to 7 min for vco_trim against 3, and about 4 min for the tables against 3 (250 CPU s here against
about 680). No budget is met yet. The whole loop alone costs about 11 CPU minutes in CI with KLU, since the kit's MOS
model evaluates its 1,350 transistors, 1,000 of them in flip-flops, at every step. The trim search spends its time
in the 22 ns windows of the running ring, which a code needs whatever the order of the runs.

## Closing CI run

The clean CI run of commit df74eb9 took 336.7 CPU minutes (51 minutes of wall time), and that of commit 337f2a3,
the same benches with the pump node floating out of reset, 311.7. In the first, trim took 22 to 35 s of each
dc_codes run, the DAC line 288 to 311 s and the loop 548 to 583 s at typical and slow_cold. The loop and the DAC line
now carry the reset pump's ring through their reset, and on this host the same decks read 15 to 40 % more CPU than
in the run of commit 0065c4b, so the budget is not met. Left to try: a shorter wait for the V-to-I's bias, so that
the pumped reset is short, and one DAC line a corner in place of one an input.

## Loop step and mismatch samples

The whole loop's steps may now grow to 40 ps. Against 20 ps on the same decks of that CI run (schematic with the
ring VCO extracted, run again here one at a time outside signoff: typical at 0.55 and
0.82 V, slow_cold at 0.82 V, fast_hot at 0.40 V), the codes part after a few samples, as a delta-sigma loop's codes
do after any small change, but the mean of the 64 measured codes moved by one code in 64 or not at all, and the
code span stayed within one. The run took 30 % fewer time points and 16 % less CPU (445.7 s against 530.5 s at
typical and 0.82 V on this host, the 40 ps run beside seven others, the 20 ps one beside four), since each step then
needs more Newton iterations.
The same 20 ps run, repeated, gave the same 72 codes. The DAC line keeps 20 ps, since 40 ps moved its step by 0.5 %.

vco_trim runs the range codes 0, 16 and 31 at the corners only. A mismatch sample is judged on its centre alone, so
it runs the guide search and its chosen code with flops (63 to 135 s a sample in `signoff sim vco_trim --corner
typical --samples 2` on the change of commit 4109191, against 228 to 375 s in the CI run of commit df74eb9, both
schematic with the ring VCO extracted).

A shorter wait for the V-to-I's bias was not tried: the wait also lets the pump's rail and vint in reset settle, and
the trim deck's operating point with flops often fails, so its runs keep the supply ramp.

## Closing CI run within budget

The clean CI run of commit 4881749 took 290.7 CPU minutes and 43 minutes of wall time on 8 cores, within the 300
CPU-minute budget. dc_codes took 14.7 to 16.1 minutes a run (loop 9.0 to 10.3, DAC line 4.7 to 5.2, trim 0.4 to 0.8),
the model bench 9.0 to 10.7 (6.6 at slow_cold and fast_hot, where the sweep stops before the edge deck), and
vco_trim 3.9 to 5.0 at the corners and 1.3 to 2.6 in a mismatch sample. Beside seven other runs the loop with 40 ps
steps took 540 to 617 s, against 548 to 700 s with 20 ps in the run of commit df74eb9, so the step saves less in CI
than alone on the host. The model bench (budget 8 minutes) and the loop remain the largest costs.

The next clean CI run, of commit f188762 with the same benches and comments changed only, took 243.4 CPU minutes and
37 minutes of wall time: dc_codes 11.9 to 13.8 minutes a run, the model bench 6.9 to 8.9, vco_trim 3.0 to 4.6 at the
corners. The host alone moved the total by 16 %.

Two cuts of the model bench's tuning sweep were tried and dropped, both at typical with trim code 13 on the netlist
of the CI run of commit df74eb9 (schematic with the ring VCO extracted), each run alone outside signoff. The sweep on
the capacitor-loaded guide deck took 58 s against 275 s, but its codes differed from the flop-loaded sweep's by up
to 0.038 and the nonlinearity read 1.97 % against 2.22 %. reltol 1e-3 in the sweep took 100 s, but moved f0 by 1.5 %
(123.7 against 125.5 MHz) and the nonlinearity to 2.35 %. The sweep keeps its flops and reltol 1e-4.
