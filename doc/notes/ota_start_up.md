# OTA reset level late at slow_cold

With the sink cascode's bias chain at 4.5 uA (typical), the reset_level deck at slow_cold read vint 53 mV below vcm with 121 mV
of ripple at 20.6 ns, where the whole-loop runs release. The master's gate, which carries every nmos mirror, reaches
its level only about 14 ns after the supply ramp, and the bias chain then charged the sink cascode's 80 um gate from
3.4 uA at slow_cold, so the gate was still rising at 20 ns and the output stage could not hold vint.

The chain now runs at 23 uA, one full finger of the master. The sink cascode's gate settles by about 18 ns, and the
deck reads 2.9 mV and 4.1 mV of ripple at slow_cold, against 2.7 mV and 5.2 mV with the old OTA.
