* noovar_sampler
.subckt noovar_sampler clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 run vrefp vrefn vdd vss

* clock tree
* Rank 2 takes the early clock and rank 1 the late one, one delay gate apart, so that a stage flipping in two samples
* makes a full glitch. The Liberty fanout limit of 8 sets the leaves at 8 and 7 flops.
xearly0 clock_early0 clk vdd vss sg13g2_buf_4 ; leaf, 8 flops, sharp edge for clock to q
xearly1 clock_early1 clk vdd vss sg13g2_buf_4 ; leaf, 7 flops
xrunclock clock_run clk vdd vss sg13g2_buf_1 ; leaf, two run flops
xskew clock_skew clk vdd vss sg13g2_dlygate4sd1_1 ; 165 ps skew at typical, above the xor fall
xlate0 clock_late0 clock_skew vdd vss sg13g2_buf_4 ; leaf, 8 flops, matches the early leaves
xlate1 clock_late1 clock_skew vdd vss sg13g2_buf_4 ; leaf, 7 flops

* reset tree
xreset0 reset_n0 rst_n vdd vss sg13g2_buf_1 ; fanout 8, rank 1 stages 0 to 7
xreset1 reset_n1 rst_n vdd vss sg13g2_buf_1 ; fanout 8, rank 1 stages 8 to 14 and one run flop
xreset2 reset_n2 rst_n vdd vss sg13g2_buf_1 ; fanout 8, rank 2 stages 0 to 7
xreset3 reset_n3 rst_n vdd vss sg13g2_buf_1 ; fanout 8, rank 2 stages 8 to 14 and one run flop

* rank 1
xfirst0 first0 clock_late0 p0 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst1 first1 clock_late0 p1 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst2 first2 clock_late0 p2 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst3 first3 clock_late0 p3 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst4 first4 clock_late0 p4 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst5 first5 clock_late0 p5 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst6 first6 clock_late0 p6 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst7 first7 clock_late0 p7 reset_n0 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst8 first8 clock_late1 p8 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst9 first9 clock_late1 p9 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst10 first10 clock_late1 p10 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst11 first11 clock_late1 p11 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst12 first12 clock_late1 p12 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst13 first13 clock_late1 p13 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring
xfirst14 first14 clock_late1 p14 reset_n1 vdd vss sg13g2_dfrbpq_1 ; samples the ring

* rank 2
xsecond0 second0 clock_early0 first0 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond1 second1 clock_early0 first1 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond2 second2 clock_early0 first2 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond3 second3 clock_early0 first3 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond4 second4 clock_early0 first4 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond5 second5 clock_early0 first5 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond6 second6 clock_early0 first6 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond7 second7 clock_early0 first7 reset_n2 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond8 second8 clock_early1 first8 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond9 second9 clock_early1 first9 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond10 second10 clock_early1 first10 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond11 second11 clock_early1 first11 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond12 second12 clock_early1 first12 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond13 second13 clock_early1 first13 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample
xsecond14 second14 clock_early1 first14 reset_n3 vdd vss sg13g2_dfrbpq_1 ; previous sample

* xors on the reference supply
xbit0 x0 first0 second0 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit1 x1 first1 second1 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit2 x2 first2 second2 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit3 x3 first3 second3 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit4 x4 first4 second4 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit5 x5 first5 second5 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit6 x6 first6 second6 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit7 x7 first7 second7 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit8 x8 first8 second8 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit9 x9 first9 second9 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit10 x10 first10 second10 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit11 x11 first11 second11 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit12 x12 first12 second12 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit13 x13 first13 second13 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element
xbit14 x14 first14 second14 vrefp vrefn sg13g2_xor2_1 ; drives one 108 kohm element

* bit buffers
xbuffer0 b0 x0 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer1 b1 x1 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer2 b2 x2 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer3 b3 x3 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer4 b4 x4 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer5 b5 x5 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer6 b6 x6 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer7 b7 x7 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer8 b8 x8 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer9 b9 x9 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer10 b10 x10 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer11 b11 x11 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer12 b12 x12 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer13 b13 x13 vdd vss sg13g2_buf_1 ; one decimator input
xbuffer14 b14 x14 vdd vss sg13g2_buf_1 ; one decimator input

* run chain
xrun0 run_first clock_run vdd reset_n1 vdd vss sg13g2_dfrbpq_1 ; first edge after reset
xrun1 run clock_run run_first reset_n3 vdd vss sg13g2_dfrbpq_1 ; second edge releases the integrator

* wiring
xwire_clk clk vss cparasitic c=6f
xwire_clock_skew clock_skew vss cparasitic c=4f
xwire_clock_early0 clock_early0 vss cparasitic c=12f ; leaf spans 8 flops
xwire_clock_early1 clock_early1 vss cparasitic c=12f
xwire_clock_late0 clock_late0 vss cparasitic c=12f
xwire_clock_late1 clock_late1 vss cparasitic c=12f
xwire_clock_run clock_run vss cparasitic c=4f
xwire_rst_n rst_n vss cparasitic c=6f
xwire_reset_n0 reset_n0 vss cparasitic c=10f
xwire_reset_n1 reset_n1 vss cparasitic c=10f
xwire_reset_n2 reset_n2 vss cparasitic c=10f
xwire_reset_n3 reset_n3 vss cparasitic c=10f
xwire_run_first run_first vss cparasitic c=2f
xwire_first0 first0 vss cparasitic c=3f
xwire_second0 second0 vss cparasitic c=2f
xwire_first1 first1 vss cparasitic c=3f
xwire_second1 second1 vss cparasitic c=2f
xwire_first2 first2 vss cparasitic c=3f
xwire_second2 second2 vss cparasitic c=2f
xwire_first3 first3 vss cparasitic c=3f
xwire_second3 second3 vss cparasitic c=2f
xwire_first4 first4 vss cparasitic c=3f
xwire_second4 second4 vss cparasitic c=2f
xwire_first5 first5 vss cparasitic c=3f
xwire_second5 second5 vss cparasitic c=2f
xwire_first6 first6 vss cparasitic c=3f
xwire_second6 second6 vss cparasitic c=2f
xwire_first7 first7 vss cparasitic c=3f
xwire_second7 second7 vss cparasitic c=2f
xwire_first8 first8 vss cparasitic c=3f
xwire_second8 second8 vss cparasitic c=2f
xwire_first9 first9 vss cparasitic c=3f
xwire_second9 second9 vss cparasitic c=2f
xwire_first10 first10 vss cparasitic c=3f
xwire_second10 second10 vss cparasitic c=2f
xwire_first11 first11 vss cparasitic c=3f
xwire_second11 second11 vss cparasitic c=2f
xwire_first12 first12 vss cparasitic c=3f
xwire_second12 second12 vss cparasitic c=2f
xwire_first13 first13 vss cparasitic c=3f
xwire_second13 second13 vss cparasitic c=2f
xwire_first14 first14 vss cparasitic c=3f
xwire_second14 second14 vss cparasitic c=2f
xwire_b0 b0 vss cparasitic c=2f
xwire_b1 b1 vss cparasitic c=2f
xwire_b2 b2 vss cparasitic c=2f
xwire_b3 b3 vss cparasitic c=2f
xwire_b4 b4 vss cparasitic c=2f
xwire_b5 b5 vss cparasitic c=2f
xwire_b6 b6 vss cparasitic c=2f
xwire_b7 b7 vss cparasitic c=2f
xwire_b8 b8 vss cparasitic c=2f
xwire_b9 b9 vss cparasitic c=2f
xwire_b10 b10 vss cparasitic c=2f
xwire_b11 b11 vss cparasitic c=2f
xwire_b12 b12 vss cparasitic c=2f
xwire_b13 b13 vss cparasitic c=2f
xwire_b14 b14 vss cparasitic c=2f
.ends noovar_sampler
