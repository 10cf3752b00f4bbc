# V-to-I step response

A 20 mV step of vtune at typical moved ictl with a time constant of about 1 ns, half a sample period of extra loop
delay. The slow nodes were the flip mirror (6/0.5 um pair) and the trim mirror (0.4/0.26 um units, 83 of them on the
diode's gate). The flip pair went to 3/0.26 um and the trim units to 0.2/0.13 um at the same W/L, which gives a time
constant of about 0.45 ns and a 10 to 90 % rise of about 1 ns. The shorter trim devices carry more mismatch and
output conductance, which the trim absorbs at 27 C.

The replica V-to-I keeps the flip pair at l = 0.26 um (8 um in 4 fingers) and trim units of 0.3/0.26 um; its step
response has not been measured yet.
