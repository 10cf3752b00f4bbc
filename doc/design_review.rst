Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification, the locked limits and the plan. They worked concrete cases by hand and with small behavioural loop
models, and ran no circuit simulation. A second reading of the plan added the cases S1 to S4. Each fix below is in
the design, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With both flop ranks clocked together, a stage that flips in two successive samples gives only a partial XOR
       dip, so the rising edges of a sample follow min(c[n], 15 - c[n-1]). The XOR's unequal rise and fall then
       give HD2 near -42 dBc and SNDR near 41 to 44 dB.
     - serious
     - Rank 2 is clocked ahead of rank 1 by more than an XOR output transition at every corner, so each double flip
       is a full glitch and the edge charge is linear in the codes.
     - The model bench's sampler, XOR and DAC edge deck (delay, duty and charge per rise, fall and glitch). The
       circuit fault that reverses the skew is not built yet and stands in the pending list.
   * - R2
     - A differential pair at the tuning input cannot take vint at 1.14 V, and was fully steered at counts 0 and 15.
     - serious
     - No pair at vint. A rppd resistor feeds the regulated source of a common-gate NMOS, and a matched replica
       branch from vmid subtracts its current, so the zero of the tuning current sits at vmid and the centre current
       is ratioed from the bias. The test switch sits at the common-gate sources, where the voltage is low and
       constant. Kvco is about 690 MHz/V at typical.
     - The model bench's tuning sweep over codes 0.5 to 14.5 with the V-to-I operating-point check, at every
       corner. The full-scale DC run at slow_cold is the make target ``fullscale``.
   * - R3
     - Excess loop delay is 0.3 to 0.55 Ts, not 0.1 Ts. With fast passives and Kvco spread the poles reach
       abs(z) = 0.92 and counts hit 0 and 15 at 0 dBFS.
     - serious
     - DAC elements are drawn as four or more series rppd devices, the delay is budgeted per corner, a is near 0.75
       and b stays near 0.5.
     - The model bench's delay figure at every corner, and dc_codes at every corner. Pole radius, peak NTF and
       count range wait for the model of errors and noise (pending).
   * - R4
     - The noise and loop-gain decks had no DC operating point, because Cint is open at DC and the bits are static.
     - serious
     - A slow DC servo on the bench's vin source holds vint at vmid. Both decks print the operating points and
       refuse a figure when a device leaves saturation.
     - ota_loop and noise at every corner, and the known-answer test of the noise integration on a resistor
       network.
   * - R5
     - Counting 512 transistor VCO periods a code takes 2.5 hours a trim.
     - serious
     - Each code runs about 24 ns, the period comes from interpolated crossings, and the 512-cycle mean code is
       floor(512 x 30 Ts / T) / 512.
     - The unit test of the period measurement on a known 8.000 ns pulse, and vco_trim at every corner.
       ``make flop_sampler`` (doc/runs/flop_sampler_512.txt, commit 4881749, schematic with the ring VCO extracted)
       lets the real sampler count the trimmed ring at typical for 512 cycles: it reads 7.458984, exactly the
       mean code computed from the same run's period of 8.0439 ns. Its XORs drive the bit buffers but not the DAC.
   * - R6
     - The 4% tuning nonlinearity row does not give 62 dB, because the loop suppresses VCO-input errors only by about
       18 at 4.5 MHz.
     - serious
     - Design target 1.4% over codes 0.5 to 14.5, with the ring's starving current well below its switching devices'
       own. The row's 4% limit is unchanged.
     - model.nonlinearity_pct at every corner (schematic until the VCO is drawn).
   * - R7
     - Power did not close at 4.71 mW against 4.5 mW.
     - serious
     - sg13g2_dfrbpq_1 in the sampler, combs behind a clock gate, OTA at 1.0 mW. Budget 3.75 mW.
     - dc_codes prints the analog power, the sampler's share and power_mw with the routed decimator's figure from a
       gate-level simulation of its netlist. The decimator with four banks of the bits and its logic at a quarter of
       the clock draws 2.69 mW (4.84 mW with every register at 500 MHz), so the row is unmet after three recorded
       attempts (doc/notes/decimator_power.md, pending).
   * - R8
     - An 8-bit first accumulator in the decimator wraps differently from the 12-bit second one.
     - serious
     - Every integrator and comb is 12 bits with wrap-around arithmetic.
     - decimator_bench: constant codes 0, 7 and 15, a ramp and the model's -3 dBFS bitstream against the
       unbounded-integer reference in Icarus. The fault decimator_first_integrator_8bit narrows the first integrator
       to 8 bits and fails 77 words, 10 of the 17 at constant 7 among them.
   * - R9
     - A trim range of 0.71 to 1.27 in current gives less than +25% in frequency once the ring compresses.
     - moderate
     - Mirror ratio (A + trim)/(A + 16) with A near 30.
     - vco_trim's range rows at every corner.
   * - R10
     - GBW of 1 GHz with 60 degrees of phase margin does not close with 0.2 pF of DAC terminals at the virtual
       ground.
     - moderate
     - The integrator loop's crossing is set near 400 MHz and its lag is counted in the loop delay.
     - ota_loop at every corner and at slow, 1.14 V, 105 C.
   * - R11
     - Sinc-squared by 16 aliases second-order noise into the band, so data[11:0] carries about 70 dB.
     - moderate
     - The SNDR row is taken on the bitstream, and the model prints SNDR at data[11:0] beside it.
     - The model bench prints sndr_db and sndr_data_db at every corner. The record of 8192 samples holds 512 words,
       in which the in-band error of this design, set by the second harmonic, reads within 0.3 dB of the bitstream's
       (45.85 and 46.14 dB at typical, commit 1aed1de).
   * - S1
     - Releasing rst_n just after a clock edge, at vin = 0.35 V, lets the DAC and input charge Cint for most of a
       sample with every element low. The first code is false, vint runs above the range, and a count above 15
       folds, which can hold the loop at its upper limit.
     - serious
     - The integrator stays in reset until the second clock edge after rst_n rises (run, from two flops in the
       sampler). dc_codes releases rst_n 0.1 ns after a clock edge, the worst phase. A sweep of release phases and
       full-scale steps, and a clamp of the ring near 280 MHz, are pending.
     - dc_codes at every corner for the fixed phase; the phase sweep is pending.
   * - S2
     - No timing is agreed between bits[14:0] and the decimator. The early rank-2 clock clears the bits about 0.3 ns
       after clk at the fast corner, which a late decimator clock tree can capture as zeros.
     - serious
     - The decimator takes bits[14:0] into four banks in turn, each on the falling edge that ends its gate's pulse
       behind three delay cells, late in the bits' window, with no logic ahead of them. The flow times each Liberty
       corner with the bit timing at that corner's own process, supply and temperature (``make bit_timing``).
     - decimator_flow at the slow and fast Liberty corners with a 5% derate, and the rows bits_setup_margin,
       bits_hold_margin and bits_capture on transistors (L2). One level of full adders ahead of the banks missed setup
       by 0.25 ns at the slow corner (doc/notes/decimator_power.md). The d_cosim run with the transistor modulator at
       typical (``make cosim``, doc/runs/decimator_cosim.txt, commit 3be4a38) gave seven words
       equal to the reference decimation of its own bits.
   * - S3
     - The budgeted error powers add to 61.0 to 61.7 dB before jitter and mismatch, and the loop suppression of
       tuning errors is a / (2 pi f Ts), 13 at a = 0.75 and 10 with slow passives, not 18.
     - serious
     - Tuning distortion is budgeted at 65 dB or better with each corner's lowest a, including jitter and mismatch,
       and the SNDR model runs on the schematic VCO before it is drawn.
     - The model of errors and noise runs on the block parameters of each corner, with the edge deck's charges, the
       tuning curve of the extracted VCO, the measured lag, the noise deck's density and jitter estimates, and
       prints the SNDR with each term taken out in turn (doc/notes/model_sndr.md).
   * - S4
     - The rank skew returns every XOR to zero for the skew in each sample, so an element conducts for about 0.9 Ts.
       With plain 120 kOhm elements the mean code at 0.6 V is 8.33, not 7.5.
     - serious
     - Elements are scaled to the measured duty (0.917 at typical) times 120 kOhm, and a fixed rppd element of
       61.5 kOhm from vrefp to the summing node cancels the offset of the return to zero and of the edges. The
       model's DC part takes the DAC's mean current against the code from a deck of the real sampler, XORs and DAC
       into the integrator.
     - conversion_typical and agreement in dc_codes.

The XOR drives its element directly and without return to zero by design. A return-to-zero DAC gated by the clock
was also proposed for R1 and was set aside, since the rank skew makes the edge error linear without a second gate in
each element.

Review of the first whole circuit
---------------------------------

The first whole circuit changed the plan in four places: the V-to-I (a replica branch from vmid, the test switch at
the common-gate sources and a clamp sink), the DAC (elements scaled by the duty and a fixed element from vrefp), a
separate sampler supply pin vddd, and two flops that hold the integrator in reset until the second clock edge after
rst_n rises. It was reviewed from the specification, the plan, the netlists, a clean CI run and a behavioural loop
model, with whole-loop runs at corners that CI does not run. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The trimmed ring tops out at code 12.66 at slow_cold, short of the 13 that the nonlinearity row spans and of
       the 12.8 that vin = 0.35 V asks for with the measured duty. The clamp is a fixed 2.33 times the centre
       current, near 280 MHz at typical and 290 MHz at fast_hot, where a sample holds more than 15 transitions and
       the XORs read 13.2 and 12.6, so an overshoot can hold the loop at the clamp.
     - serious
     - The ring must reach code 14.5 at every corner after trim, and no input in range, full-scale step or release
       phase may latch the loop at the clamp's fold. The clamp sits at 2.15 times the centre current. The trimmed ring
       reaches 249.5 MHz (code 14.97) there at typical and 220 MHz (code 13.2) at slow_cold, and at fast_hot it
       runs to 267 MHz, past the fold, where it reads 13.96 (vi_step). A cell with a clamp extension at the slow
       corners and a second slope above code 10 put the clamp at read codes 14.49 to 14.85 and met the nonlinearity
       row at every corner, but its longer lag took the code span at fast_hot and vin = 0.40 V from 4 to 6, so it
       was taken back (doc/notes/vi_tracking_clamp_loop.md). A clamp that tracks the ring is still needed, after
       the lag of T2 (pending).
     - The model bench's tuning sweep over codes 0.5 to 14.5 and the clamp frequency in the V-to-I step deck at
       every corner. ``make release`` (doc/runs/release.txt, runs of commit 55eddaa, schematic with the ring VCO
       extracted) released at 0.1 to 1.6 ns after an edge and stepped between 0.35 and 0.85 V at three corners: no
       part ended at the fold, and only fast_hot passed it, for two samples after the step back to 0.35 V. At
       fast_hot the loop rings at 0.35 V and several parts had not settled ten samples in (review case C1).
       ``make fullscale`` converts at 0.35 and 0.85 V at slow_cold (codes 12.94 and 2.42, spans 2 and 1).
   * - T2
     - The trim diode's node and ictl carry the tuning current itself, so their pole falls from about 300 MHz at
       mid-code to 70 MHz near code 1, and the tuning current reaches zero near vint = 0.45 V. The loop delay is
       then 0.8 to 1.2 Ts, the transistor loop rings with a pole radius near 0.95 at typical and holds a limit cycle
       between codes 0 and 15 at fast_hot, while the mean-code rows still pass.
     - serious
     - Cint is 1.8 pF, so a is near 0.45 for a total delay near one sample, and the loop settles within the
       discarded samples at every corner and input. The V-to-I's delay still follows the code (1.1 to 4.8 ns from
       code 1 to 14) and needs mirror nodes that carry a current that does not follow the code (pending).
     - loop_stability (dc_codes.code_span, 1 to 4 over the corners and inputs in the closing CI run of commit
       4881749); dc_codes prints the samples to settle after reset and the pole radius fitted to vint (0.17 to 0.73
       in that run, 0.29 to 0.84 in the run of commit df74eb9); the vi_step deck at codes 1, 2.5, 7.5 and 14.
   * - T3
     - The noise row reads 82 uV at typical against 60 uV, with the integrator side at about 48 uV, because every
       current source between vint and the ring adds about as much as the tuning resistor.
     - serious
     - Fewer current sources in the signal path, each carrying no more current than the tuning needs. Three
       attempts on the present topology missed (doc/notes), and the 1.8 pF of Cint raised the V-to-I's share, so
       the row stands unmet at 101 to 128 uV until the V-to-I is redesigned.
     - noise at every corner; the deck prints its five largest contributors.
   * - T4
     - Two clean CI runs took 100 and 117 minutes of CI's 120 with half of the specification built.
     - serious
     - A CPU budget for every bench and the whole CI within 300 CPU minutes, every measured record kept whole.
     - The README's CPU table from the closing CI run; .ci/run prints its CPU and wall time.
   * - T5
     - A whole-loop run at slow, 1.14 V, 105 C stopped with 'Timestep too small' under reltol 1e-3.
     - serious
     - Each block's shortest bench and the whole loop at one input run at the crossings, outside CI. The loop at
       slow, 1.14 V, 105 C stopped at the start of a clock edge with either solver and with a filtered clock
       supply, and ran past it at reltol 1e-4, so a loop run that stops so runs once more at reltol 1e-4. It then
       converts at vin = 0.55 V with an error of 0.060 LSB against the model and a code span of 2. In the record
       of commit 28c0632 the loop converts at every crossing (0.015 to 0.10 LSB against the model, span 1 or 2).
       Noise misses at every crossing, vco_nonlinearity reads 13.4 % at slow_hot, and the tuning sweep gives no
       figure at fast_hot_low, fast_hot_wcs and slow_cold_bcs (pending, with the V-to-I's range).
     - ``make crossings``, recorded under doc/runs.
   * - T6
     - In reset the switch between the summing node and vint carries the DAC's all-low current, so vint sits 0.16 V
       above vcm at typical and every release starts about seven codes high.
     - serious
     - A park branch from vdd supplies the all-low element current in reset. The reset switch is a 16 um NMOS whose
       gate comes from a rail pumped about 0.2 vdd above vdd by a ring that runs only in reset, so it conducts at
       0.6 V with 1.14 V at -40 C (about 190 ohm), where the transmission gate before it gave up to 99 mV. The
       reset_level deck reads vint within 13 mV of vcm at every corner and crossing over vin = 0.35 to 0.85 V
       (schematic). Review case C3 below refines the instant at which it is read.
     - The reset_level deck at every corner and crossing; dc_codes prints vint at release, read as run rises since
       review case C3.
   * - T7
     - A transistor sine at typical (-3 dBFS, 2.93 MHz, 512-sample coherent record) gave about 42 dB of in-band
       SNDR, almost all of it a second harmonic, where an ideal-element loop with the same a, b and delay gives
       71 dB. No DC row sees it.
     - serious
     - The cause is the sampler's double flips. With a rank skew of 170 ps and the XOR's weak rising edge, a glitch
       removes 0.0137 LSB less charge than a separate fall and rise, along a hinge at c[n] + c[n-1] = 15, which
       gives -42.9 dBc in the loop at the record's phase. The tuning curve's bend (-52.6 dBc) and the lag that
       follows the code (-57 to -65 dBc) are smaller, and the return to zero and the fixed element carry no
       even-order term of that size. The XORs drive the DAC directly, so the mend is a longer rank skew
       (sg13g2_dlygate4sd3_1 gives -56.9 dBc with the summing node held), with the elements rescaled for its
       duty and the loop checked again at every corner (pending).
     - The make target ``sine``, recorded under doc/runs; the separating benches ``dac_sine`` and ``vco_sine``
       and the behavioural loop (doc/notes/sine_hd2.md); later the model of errors and noise.

Review of the later changes
---------------------------

After the first whole circuit the plan changed in five more places: the V-to-I's replica branch with the test switch
at the common-gate sources, boosted common gates, a flip pair, a fixed clamp and the trim mirror; the fixed DAC
element; the sampler supply pin vddd; the integrator reset with its park branch and pumped switch gate; and Cint at
1.8 pF. These were reviewed from the specification, the locked limits, the plan, the earlier reviews and the
netlists, by hand and with a behavioural model of the continuous-time loop (DAC pulse delayed by d Ts, integrator,
proportional path and the VCO's phase integration), which gives the pole radius 0.61 at a = 0.69, b = 0.46,
d = 0.46 that the first review found. No circuit was simulated for the review. The fixed element, vddd, the park
balance, the pump's windows, device voltages and start-up, the select switches and the trim ratio showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Cint was sized for a at typical. With rppd and cap_cmim each at their ends a spans 0.75 to 1.37 of nominal,
       0.345 at slow_cold and 0.63 at fast_hot. With a = 0.63, b = 0.51 the pole radius is 0.78 at d = 1.0 Ts and
       0.85 at 1.2 Ts, as dc_codes measured at fast_hot and vin = 0.40 V (0.79 to 0.84, code span 4, at the row's
       limit). At the slow, cold crossing with low-resistance passives the V-to-I's delay of 2.5 to 2.8 ns gives
       d near 1.5 to 1.75 Ts, a radius of 0.92 to 0.97 and a peak NTF of 5.1 to 9.8.
     - serious
     - First the V-to-I's lag that follows the code (T2), so that d stays near 0.6 Ts at every code, then Cint
       chosen at the low-resistance end. A centre current referred to an rppd resistor would let the trim cancel
       the tuning resistor's spread and narrow a to 1.49 : 1 (pending).
     - dc_codes' pole radius and code span at every corner, ``make crossings``; the model's pole radius and peak
       NTF with each corner's a, b and d (pending).
   * - C2
     - At a = 0.345 the quantization noise is 9.1 dB above that of a = 1 (71.5 dB on the bitstream, about 61 dB
       at data[11:0]), and the loop suppresses tuning errors only 6.1 times at 4.5 MHz. With the 2.22 % tuning
       nonlinearity of typical, HD2 is -56 dBc or HD3 -54 dBc, and with thermal noise at the 60 uV limit the SNDR
       comes to 53.8 to 55.6 dB against the specification's 62 dB.
     - serious
     - The same root as C1: a lower delay lets a return towards 0.75, and a narrower spread raises the lowest a.
       Until then the tuning nonlinearity target is set from the lowest a, about 0.6 % over codes 2 to 13
       (pending).
     - model.sndr_db at slow_cold with the extracted VCO, with a, the quantization-only SNR, HD2 and HD3 printed
       (pending).
   * - C3
     - dc_codes reads vint as rst_n rises, but the switch opens at the second clock edge after it. In between the
       flops run, the XORs read about 7, the DAC draws almost nothing and the park branch still sources 59 uA at
       slow_cold through the switch, which moves vint by -11 to -14 mV. The switch then injects about 10.7 fC,
       +5 to +6 mV on Cint, so at slow_cold and 0.85 V vint opens near -17 mV. With test_open high the park branch
       is on while the XORs toggle, and leaving test mode starts about 21 mV low there.
     - minor
     - The park branch follows rst_n, so it is off once the flops run and in test mode. dc_codes and the release
       bench read vint as run rises, a few gate delays before the switch opens, and dc_codes prints that instant.
       At slow_cold and 0.85 V vint then opens 10.1 mV low, from the input current through the switch in the two
       samples before it opens (signoff sim dc_codes, commit 9cfed6d, schematic with the ring VCO extracted). The
       mean of the first sample is not used, since the integration inside it would hide the level.
     - dc_codes at every corner and input; the reset_level deck in test mode (test = 1, seven XORs high), where
       vint sits +7.7, +0.0 and -10.8 mV from vcm at 0.35, 0.55 and 0.85 V at slow_cold (commit 3f223ee).
   * - C4
     - Two feedback loops have no stability check. The boosted common gates' source pole moves from about 1.5 GHz
       at 26 uA to 240 MHz at 2 uA, about 60 to 65 degrees of margin by hand. In reset the OTA drives the pumped
       switch as a unity buffer, which about doubles its feedback factor at high frequency, and ota_loop does not
       cover that configuration.
     - minor
     - A zero-volt probe in series with the gate of each common-gate device, signal and replica, breaks the booster
       loops, and the vi_loops deck measures them by Tian's method with the held ring VCO as load, at common-gate
       currents of 26 to 1 uA set by vint. The least margin is 63.2 degrees at slow_cold and 8 uA, 64.8 at typical
       and 67.0 at fast_hot. The common gate's transconductance sets the loop gain as well as the source pole, so
       the crossing falls with the pole (309 MHz at 26 uA and 95 MHz at 1 uA at typical) and the margin rises to
       76 to 92 degrees at 1 uA. The replica loop has 73.5 to 75.9 degrees. The ota_reset_loop deck breaks the
       OTA's output with the integrator in reset, every XOR low and the pump's rail held at 1.15 vdd, at
       vin = 0.35, 0.55 and 0.85 V. Its least margin is 56.4 degrees at slow_cold and 0.85 V, and 64.6 and 64.9
       degrees at typical and fast_hot. Its crossing at typical is near 480 MHz against 330 MHz for ota_loop.
       Every margin is above 45 degrees, so no compensation was changed.
     - ``make local_loops`` (vi_loops and ota_reset_loop at the three corners, commit ddc1fce, schematic with the
       ring VCO extracted), recorded under doc/runs.

Review of the tuning path plan
------------------------------

The plan of a regulated-sink V-to-I with the ring's masters (doc/tuning_path.md) was read before any of it was
simulated by one reviewer who had no part in it, against the specification, the plan of record, the earlier cases,
the cells as built and the kit's gm/ID and mismatch tables, by hand calculation and with the plan's own calculation.
No circuit was simulated. Each fix below is to be answered by the revised plan and its first simulated cell, so every
covering run is pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The lag spread from code 1 to 14 is 0.61, 0.36 and 1.27 ns at typical, slow_cold and fast_hot against
       0.30 ns, set by code 1, where the sink's loop gain is 0.23 to 0.43. A fixed feedforward ratio into vbp leaves
       a residual through the PMOS master's 87 MHz pole, and at slow_cold's top codes the bus slews at 55 mV/ns. At
       fast_hot the loop's largest pole is then 0.89 against 0.8.
     - serious
     - About twice the low-code tail, so that the crossing at code 1 reaches about 125 MHz at fast_hot, and at least
       10 uA of pull-up at the top codes; otherwise a and b sized for the worst lag.
     - vi_step at codes 1, 2.5, 7.5 and 14 with 1- and 2-code steps at every corner; the model's pole radius with
       the worst lag; ``make fullscale`` (pending).
   * - V2
     - The regulation loop's margin is 36 to 41 degrees at codes 7.5 to 14.5, not 61 to 85, once the diode nodes'
       other gates (48 to 54 fF), the tail's fall at high codes, the up path's PMOS doublet and about 82 fF of switch
       charge and overlap on X are counted.
     - serious
     - Small separate diodes for the bus and feedforward copies, switch capacitance off X, and the crossing set
       from the margin at the lowest tail.
     - A loop-gain deck with its probe in a copy of the cell, at codes 1, 7.5 and 14.5, every corner and test mode
       (pending).
   * - V3
     - The clamp's window, codes 14.5 to 14.9, is 7 to 12 mV of vbn. Mismatch in the reference chain gives about
       13 % (one sigma) of the clamp current, so the clamp spans code 13.4 to past the fold. Its reference is the
       vmid current at the 27 C trim, which puts it at code 14.0 at slow_cold.
     - serious
     - A reference chain within 2 % (16 or more copy fingers a side, offsets near 1 mV, no second amplifier), the
       vmid current as the reference, and the law fitted on simulated clamp frequencies; or a range that never
       folds.
     - The clamp frequency of the trimmed ring at every corner and mismatch sample; release and full-scale steps at
       0.35 V (pending).
   * - V4
     - The PMOS clamp already takes a tenth of the pull-up 2.6 to 8.4 codes below where it lands, so X leaves Vx and
       the tuning compresses from code 10 at fast_hot.
     - serious
     - Gain ahead of the clamp, comparing a copy of the sink current with its limit at a high-impedance node, for a
       knee under 0.1 code.
     - The tuning sweep from code 10 to the clamp with X - Vx printed, and the nonlinearity row at fast_hot
       (pending).
   * - V5
     - In test mode and at start-up the clamp's gate is pulled to vss, so the clamp conducts below the centre's bus
       voltage and the trim cannot reach the centre.
     - serious
     - A test_open pull-up on the clamp's gate with the level shifter's bias off, or a replica kept fed in test
       mode.
     - vco_trim at trim codes 0, 16 and 31 with the clamp gate and vbn printed; vco_startup (pending).
   * - V6
     - The amplifier's output devices, referred through output mirrors of 0.34, bring it to 20 uV, and with its
       flicker and the masters the total after the integrator is about 27 uV against 25 uV.
     - serious
     - Output mirrors of ratio 1 or more with long devices and a larger input pair, traded against V2.
     - The noise deck at the stage currents at every corner (pending).
   * - V7
     - The two feedforward branches into vbp come from separate mirror chains, and their mismatch (1.7 to 2.6 uA)
       flows into a PMOS master that carries 2 to 7 uA at codes 0.5 to 1, enough to shut it off and stall the ring.
     - serious
     - A feed with no standing difference: one device pair, a standing current at most a quarter of the master's,
       or a slow nulling servo.
     - The tuning sweep's operating points at codes 0.5 and 1, nominal and in the mismatch samples (pending).
   * - V8
     - The 2.8 kOhm array at the OTA's output lowers its second-stage gain by about 5 dB and makes it follow the
       code, and the drive device misses its 50 mV margin at slow_cold and code 14.5.
     - serious
     - An OTA second stage sized for the array's load, with 60 dB at vint 0.43 and 0.86 V.
     - ota_loop and the OTA gain deck with the array as load at every corner (pending).
   * - V9
     - Three devices miss their headroom by the plan's own rule (the PMOS side's NMOS mirror by 22 mV at slow_cold,
       the tail schedule's copy finger by 45 mV at fast_hot, the sink inside the rule's uncertainty), and several
       devices have no headroom line.
     - serious
     - Wider starving devices with their mirror and master, the copy finger's drain on a higher node, and a line
       for every device at every corner.
     - The tuning sweep's operating-point check over codes 0.5 to 14.5 at every corner (pending).
   * - V10
     - Below vint = 0.417 V the floor reverses, the amplifier rails, both buses turn off and the ring stops; code 0.5
       sits only 10 mV above.
     - moderate
     - A bottom clamp on vbn at the floor's bus voltage, or the floor fed where R cannot reverse it.
     - Full-scale steps and releases at 0.85 V with vbn and vbp printed (pending).
   * - V11
     - The compensated divider that makes Vx starts 1 to 1.5 % low, since its loads are left out, and settles over
       about 1 us, so the centre current at power-up is one or two trim steps high.
     - moderate
     - The bottom capacitor corrected for its loads, benches started from the operating point, and Vx printed.
     - vco_trim and dc_codes print Vx at the start and end of their records (pending).
   * - V12
     - The V-to-I and the PMOS master take 0.57 to 0.70 mW from the centre to vin = 0.35 V, 0.3 to 0.4 mW more
       than the plan's power line.
     - moderate
     - Power counted at dc_codes' inputs and the budget line revised.
     - dc_codes' power_mw with the V-to-I's supply current (pending).
   * - V13
     - The plan's diagram puts X on the amplifier's inverting input, which makes the loop positive, since the sink
       inverts.
     - moderate
     - X on the non-inverting input, and the feedforward's sign stated.
     - The sweep's operating point, X within a few mV of Vx (pending).

Checked and found sound by the reviewer: the plan's calculation, which reproduces each of its tables, the array and
trim arithmetic, the range table (Kvco about 670 MHz/V), the Vx divider's ratio and noise, the resistors' noise
shares, reset and release, start-up apart from V5, and the typical centre's power. Not shown either way: the sink's
drain-voltage effect at l = 0.13 um, the amplifier's flicker noise and DC gain, the replica amplifier, and code 15's
current at slow_cold.

Cases shown on the built circuit
--------------------------------

Each case below was shown by a run on the built circuit after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - rst_n released soon after power-up lets the ring start before its bias and V-to-I settle.
     - moderate
     - The datasheet holds rst_n low 17 ns after vdd and ibias reach their levels.
     - vco_startup at every corner, with that hold.
   * - L2
     - At slow_cold a phase edge near rank 1's sampling instant delays a bit past the banks' capture.
     - serious
     - Three delay cells in each bank's clock move the capture late in the bits' window.
     - bits_setup_margin, bits_hold_margin, bits_capture.
