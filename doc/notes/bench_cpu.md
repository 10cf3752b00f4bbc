# Bench CPU time

CI must stay within 300 CPU minutes. The command benches have these budgets a run: dc_codes 15 min (12 runs), model
8 min (8 runs), vco_trim 3 min (8 runs), and the kit tables 3 min in all. The figures below are `signoff sim` runs at
typical on the schematic, on a machine that other jobs shared, so the CPU seconds carry some ten percent of noise.
Each pair of runs used the same netlist.

## Trim search and tuning curve

The trim search runs every code in one ngspice transient. The supply ramps once, rst_n releases the ring after the
V-to-I's bias has settled (RELEASE_NS, 16 ns for today's V-to-I), and the first code is measured over 22 ns from 12 ns
after the release. Each later code is set by altering the trim sources while the transient is stopped, and is measured
over 22 ns from 3 ns after the step. A search stops without the neighbouring code once the nearest code lies within a
quarter of a step of 7.5, the step taken from (30 + trim). The largest time step went from 20 to 100 ps, which moved
the frequency by 0.01 % and mostly shortens the bias settling.

The old runs each restarted from the supply ramp and measured from 2 ns after the release, while the ring's start-up
still moved its bias. That start-up read code 12 at 125.29 MHz against 125.15 MHz once settled, and code 16 at
137.14 against 136.94 MHz. The trim code is unchanged at typical, and the frequencies are now 0.1 to 0.15 % lower.

The tuning curve runs its points the same way, stepping vtune. A step from code 2 to code 14 read 0.4 % low 4 ns
after the step and settled within 0.05 % by 10 ns, so each point is measured from 10 ns after its step over the same
1.5 guessed periods as before. The old runs measured from 2 ns after the release, so their short windows at high
codes fell inside the start-up and read up to 0.6 % low there.

## Offset deck

The summing-node voltage and the input current come from an operating point of the bias, the integrator and the DAC
with its XORs held low, in place of a 30 ns transient of the whole modulator from a supply ramp. In test mode the
V-to-I's tuning resistor carries no current from vint, so it is left out. The operating point converges at typical
and slow_cold.

## Long transients

The loop, DAC line and edge decks use KLU, which gives the same waveforms as the default solver. On the DAC line it
halved the time. A longer time step
was tried on the DAC line and rejected, since steps of up to 40 ps (reltol 1e-3) and 60 ps (reltol 3e-3) moved its
step current by 0.5 %, about 0.05 LSB at the ends of the input range. The 64 measured cycles, 2 discarded and 6
settling cycles, the DAC line's two stretches of 24 samples and the edge deck's pattern are unchanged.

## Kit tables

The ring sweep's largest time step was 5 ps, since tran took it from the print step. It is now a twentieth of a stage
delay, with reltol 1e-3. The stage delays moved by at most 0.2 % (741.8 to 743.1 ps at 6 uA, typical). The sampler
deck's largest step went from 2 to 5 ps, which moved its delays by at most 0.6 ps (rank skew gate 135.6 to 136.2 ps
at typical). The gm/ID sweeps take under 2 s and are unchanged.

## Results

| Part | Before | After | Run |
|---|---|---|---|
| dc_codes, typical, vin 0.55 V | trim code 12 from codes 16, 12 and 11; offset -1.9129 mV; DAC line -73.149 uA plus 9.8247 uA a code; mean code 8.6094, model 8.4239; 1103.5 CPU s | trim code 12 from codes 16 and 12; offset -1.9124 mV; the same DAC line; the same 72 codes, mean code 8.6094, model 8.4239; 825.0 CPU s | `signoff sim`, schematic |
| its parts, wall s | trim 128, offset 45, DAC line 407, loop 686 | trim 116, offset 1, DAC line 195, loop 512 | same runs |
| DAC line, slow_cold, vin 0.55 V | past the 30-minute limit of one ngspice run in CI, no figure | -67.365 uA plus 8.7351 uA a code, 286.5 CPU s | script with the kit header, schematic |
| model, typical | trim code 12; Kvco 690.96 MHz/V, f0 126.94 MHz, nonlinearity 2.1214 %; delay 0.4607 Ts, duty 0.9124, charges 1.1457, -0.0791 and 1.701 fC; 969.2 CPU s | trim code 12; Kvco 688.97 MHz/V, f0 126.49 MHz, nonlinearity 1.8599 %; the same edge figures; 714.3 CPU s | `signoff sim`, schematic |
| its parts, wall s | trim 185, tuning 580, edges 380 | trim 121, tuning 414, edges 182 | same runs |
| vco_trim, typical | code 12 at 125.29 MHz (0.234 %), codes 0, 11, 12, 16 and 31; range 35.19 % down, 30.90 % up; 258.7 CPU s | code 12 at 125.15 MHz (0.121 %), codes 0, 12, 16 and 31; range 35.20 % down, 30.88 % up; 222.5 CPU s | `signoff sim`, schematic |
| ring table, typical | 156 CPU s | 54 CPU s | script |
| sampler table, typical | 69 CPU s | 29 CPU s | script |

The tuning points before and after, in code at the same vtune, were 0.751 and 0.747 at 0.434 V, 2.103 and 2.088
near 0.472 V, 4.366 and 4.364 at 0.526 V, 7.616 and 7.589 at 0.600 V, 10.956 and 10.906 at 0.680 V, and 14.158 and
14.249 near 0.774 V (the last after 4 ns of settling; 10 ns reads 14.31).

## Budgets

Scaled by these ratios, the CI figures become about 20 min for dc_codes against 15, 15 min for the model bench
against 8, 5 to 8 min for vco_trim against 3, and about 4 min for the tables against 3. No budget is met yet. The
whole loop alone costs about 11 CPU minutes in CI with KLU, since the kit's MOS model evaluates its 1,350
transistors, 1,000 of them in flip-flops, at every step, and the trim search spends its time in the 22 ns windows
of the running ring, not in the bias settling.
