# A cascoded OTA that cost SNDR through the summing node

A cascoded first stage (an NMOS cascode on the output side over degenerated PMOS mirror loads, a 120/0.5 um input
pair at about 200 uA a side, and a cascoded sink, commit 6e82c61) met the OTA's own budget lines on the schematic
with the ring VCO extracted: 64.8 to 70.2 dB of DC gain into the V-to-I over vint 0.42 to 0.86 V at the three
corners, an input-referred share of 24.5 uV at typical (29.3 uV at fast_hot against 25 uV), 0.96 mW, and phase
margins of 65.1 to 67.1 degrees. The larger pair and its margin brought the integrator loop's crossing down from
330 to 252 MHz at typical.

In the clean CI run of commit 55011df, which carried it, every row that was met stayed met, but the model's SNDR fell
from 45.85 to 42.55 dB at typical and from 47.37 to 43.75 dB at fast_hot (42.03 to 42.49 dB in the mismatch samples),
with the second harmonic at -42.8 dBc. With the double flips' term taken out the model read 56.60 dB, against 56.85
before, so the loss sits in that term alone.

## Cause

The edge deck fits the charge of each sample to the codes and the double flips. A glitch should remove the charge of
a fall and a rise, and the deviation from that is the term that sets the harmonic. Three runs of the edge deck at
typical (`python3 noovar/edges.py`, schematic) separate it: the held node and the cascoded OTA at commit 55011df,
which carried that OTA, and the OTA of record at commit 1f8d8fa, whose OTA is the product's:

| Summing node | Double flip's deviation | Fit residual |
|---|---|---|
| held at vcm by an ideal source (SUMMING_HELD=1) | 0.249 fC | 1.12 fC |
| the OTA of record, crossing 330 MHz | 0.236 fC | 1.39 fC |
| the cascoded OTA, crossing 252 MHz | 0.347 fC | 2.06 fC |

The XOR's own asymmetry gives about 0.24 fC. The slower OTA lets the summing node move further at each edge, and the
current that this takes from the active elements scales with the code, so the charge of an edge pattern is no
longer linear in the codes. The excursion adds about 0.1 fC to the double flip's term.

## Fix

The cascoded OTA is not in the product. An OTA with the same gain and noise must keep the integrator loop's crossing
at 330 MHz or more, as the plan's 400 MHz asks, for example with the larger pair's capacitance paid for by more
first-stage current. Its edge deck must show a double flip's deviation no larger than with the summing node held.
The XOR drivers that remove the XOR's own term will leave the OTA's share of it, so this holds for them too.
