# Trim runs and the operating point

With the replica in the V-to-I, the transient operating point of the trim deck (V-to-I, ring and 15 flops) failed on
one trim code in four, after gmin and source stepping, and nodesets on the V-to-I's nodes made it fail on the first
code. The trim, tuning and start-up decks now start from a supply ramp with uic: vdd and the 20 uA bias ramp in 1 ns
and rst_n holds the ring while the bias settles. The first version released at 6 ns, when ictl was still 12 % low and
about to overshoot by 20 %, so the start-up deck read 15 ns of settling that belonged to the bias. The trim deck now
releases at 16 ns and takes periods from 18 ns, 40 ns a code in all.
