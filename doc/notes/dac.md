# DAC: element current dip and the duty

The element's own distributed rc (about 108 kohm and 20 fF) has a time constant near 0.4 ns, longer than the 0.14 ns
dip that the rank skew puts into an element whose stage flips in two samples. The current at the summing node
therefore never crosses its 50 % level during a glitch, and a duty read there fails. The duty is read at the xor
output instead. The rc filter keeps the charge that the dip removes, so the fixed element that cancels it is sized
from that duty.
