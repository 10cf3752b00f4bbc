# Ring power

The ring's PMOS bias master took twice ictl from an NMOS mirror of twice a stage's width, for a faster vbp. With the
new V-to-I's centre current the ring drew 154 uW at typical against 150 uW, untrimmed at 143 MHz. The mirror now
copies ictl 1:1 into a master the size of a stage's starving PMOS. Fast_hot still reads 152 uW, untrimmed at 163 MHz
and trim code 16, so the figure that counts is the one at the trimmed 125 MHz.
