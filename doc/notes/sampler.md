# Sampler: rank skew against clock to xor

The rank skew and the clock-to-xor budget pull against each other. At slow_cold the rank-1 path is a delay gate
(186 ps), a leaf buffer (131 to 147 ps), the flop's clock to q (318 ps) and the xor into its element (188 ps), about
0.8 ns against the 0.7 ns budget. Without the skew it would be about 0.65 ns.

The xor's rising output into a 108 kohm element is slow (184 ps 10 to 90 % at typical, 212 ps at slow_cold, from its
3.7 kohm pull-up), while its falling output takes 70 to 78 ps. A glitch is full when the output has finished falling
before it starts to rise again, so the skew is set against the falling transition, with a sg13g2_dlygate4sd1_1
(136 ps at typical, 105 ps at fast_hot). A skew above the rising transition at every corner would need about
0.25 ns and would add another 0.1 ns to clock to xor.

The leaves are sg13g2_buf_4 rather than sg13g2_buf_2. A buf_2 leaf on eight flops gives a 210 ps clock edge at
slow_cold, which slows the flop's clock to q, and a buf_4 leaf gives 103 ps.
