# Code span of the measured cycles

dc_codes prints code_span, the largest minus the smallest of the 64 measured codes, which the loop_stability row
holds to 4 LSB. With Cint at 1.2 pF (a near 0.69) the span was 6 at typical and vin = 0.55 V (`signoff sim`,
schematic): the codes after the two discarded and six settling cycles still rang from the reset
(9 11 12 10 8 7 6 7 9 10 10 9 ...) and spanned 7 to 10 for another 20 samples. A clean CI run before that showed a
limit cycle between codes 0 and 15 at fast_hot.

Two causes added up. The V-to-I's lag grows at low and high codes, so the total loop delay is near one sample rather
than the 0.46 Ts of the edge deck, and a = 0.69 with b = 0.46 leaves the poles close to the unit circle at that delay.
The reset left vint about 0.16 V above vcm, so every release started seven codes high and rang from there.

Cint is now 1.8 pF (a near 0.45, b unchanged) and the reset parks the DAC's all-low current. At vin = 0.55 V
(`signoff sim dc_codes`, extracted VCO, schematic elsewhere) the codes settle within the discarded samples and
alternate between 8 and 9 at typical (span 2, pole radius of vint 0.40, vint 10 mV from vcm at release), and span 6 to
9 at fast_hot (span 2, pole radius 0.69, 4 mV at release). The integrator loop's phase margin fell from 62.6 to 59.9
degrees at slow_cold. The lower a raises the in-band noise transfer by about 3.7 dB, which the quantization budget of
about 80 dB carries. It also lowers the integrator's gain at 8 MHz by 1.5, so the
V-to-I's noise, referred to the input, rose from 83.9 to 111.6 uV at typical (noise deck, schematic V-to-I). The noise
row was unmet before and needs a quieter V-to-I either way.
