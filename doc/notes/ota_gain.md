# OTA DC gain below its 60 dB budget

The first gain figure of the ota_loop deck was -v(drive)/v(sum) at 1 kHz under voltage injection and read 72.5 dB. That ratio also holds the drop across the OTA's output resistance from the load current that the injection drives, so it was wrong by a factor of 28. The deck now takes the loaded gain as the loop gain over the feedback factor v(sum)/v(vint), which agrees with a separate DC sweep of the OTA into 25 kohm (150, 43.5 dB).

The OTA gives 40 to 45 dB over the corners. The input pair sits at vds 0.27 V, so its gds (0.1 mS at l 0.5 um) sets the first stage near 17, and the 25 kohm V-to-I input with the sink's gds holds the second stage near 9. Moving the NMOS mirrors to l 1 um bought only 0.7 dB. The remaining options are a cascoded sink (output floor near 0.3 V, above the 0.15 V aim but below the 0.42 V that the swing needs) or a longer pair, which costs phase at the virtual ground.

A cascoded first stage reaches the gain at typical but not yet at every corner. NMOS cascodes of 24/0.26 um sit on the pair, and their gate comes from a replica diode whose source rides on the tail node through a 14 kohm rppd. That holds the pair's vds to a resistor drop over process and input level. With the pair cut to 40/0.5 um, the PMOS loads widened to 46/1 um, the drive at 80/0.26 um and Cc at 0.34 pF, the loop reads 61.0 dB, 262 MHz and 62 degrees at typical, and 58.6 dB, 226 MHz and 62 degrees at fast_hot.

Three things stand in the way. The pair sits at vds 0.14 to 0.17 V against a vdsat of 0.13 to 0.17 V, and near triode its gate charge moves to the drain, which a cascode holds still. That adds capacitance at the virtual ground, and it cost 12 degrees with the pair at 60 um. The mirror node sits one load vsg below vdd, so with the 24/1 um loads the mirror-side cascode and the pair left saturation at fast_hot. The 46/1 um loads lower that vsg by about 0.1 V, and every device then passes the saturation check at typical and fast_hot. Finally, at slow_cold the operating point fails through gmin and source stepping with the cascode bias in place, while the uncascoded OTA converges. The tail-referred replica loop needs a start-up path or a bias from a current source before the cascode can go into the cell.

The sink's gds (0.28 mS of the 0.44 mS at the output) limits the second stage, and a 1 um sink lowered it by only a few percent at the same current.
