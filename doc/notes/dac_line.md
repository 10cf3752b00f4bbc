# DAC current against the code

The model's mean code needs the DAC's mean current as a function of the code. A first block deck drove the real
sampler, XORs and DAC into the integrator with two constant codes (4 and 11) and drew a line through them. The whole
modulator at typical, vin = 0.55 V, then settled at a mean code of 8.86 where that line predicted 8.41, a miss of
0.45 LSB against the 0.3 LSB agreement bound.

Three effects were found by driving the same deck with the loop's own code sequence (64 samples).

- The XOR's delay differs with the polarity of its inputs. Short stretches of a constant code flip the stages an
  uneven number of times each, so a stretch of five samples is biased. Stretches of 15 samples of an even code
  remove this, and the apparent double-flip term (0.65 uA a double flip) went to zero with them.
- Constant codes still read about 2 uA high against the loop's sequence at mid-scale. The deck now drives two
  stretches of the sequence that an ideal second-order loop gives at mean codes 4.37 and 10.63, as arcs of the ring.
- The integrator's summing node sat 6 to 8 mV low in that deck, and the DAC current moves by 0.15 uA a millivolt. The
  currents are now taken back to the summing voltage of the offset deck with the DAC's conductance, which a DC deck
  measures.

The line then predicts the deck driven by the loop's sequence to within 0.1 uA (0.01 LSB).
