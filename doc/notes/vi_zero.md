# Zero of the tuning current

The tuning current is (vtune - vs)/R less a fixed offset, and vs is the booster's vgs. At slow_cold vs rose from
0.27 to 0.35 V, the zero of the tuning current passed 0.6 V and the ring stood still in test mode, so the start-up deck
found no edge. A replica common gate with its own booster now sinks vs/R at the output, which cancels vs, and a
resistor from vdd into the replica's source sets the zero as 0.36 vdd, a ratio of two rppd. The first version set the
zero as R times a bias current instead. That moved the current at vtune = 0.6 V by -41 % and +51 % at ss and ff,
because the zero scales with R while the slope scales with 1/R. With the ratio, the ss, tt and ff currents at 0.6 V
are within 16 % of one another at 27 C, and the zero moves 0.06 V from -40 to 105 C. The bias mirrors run at 2.5 uA/um
so that the offset sink stays saturated with its drain at 0.18 V at fast_hot.
