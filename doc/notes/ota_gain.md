# OTA DC gain below its 60 dB budget

The first gain figure of the ota_loop deck was -v(drive)/v(sum) at 1 kHz under voltage injection and read 72.5 dB. That ratio also holds the drop across the OTA's output resistance from the load current that the injection drives, so it was wrong by a factor of 28. The deck now takes the loaded gain as the loop gain over the feedback factor v(sum)/v(vint), which agrees with a separate DC sweep of the OTA into 25 kohm (150, 43.5 dB).

The OTA gives 40 to 45 dB over the corners. The input pair sits at vds 0.27 V, so its gds (0.1 mS at l 0.5 um) sets the first stage near 17, and the 25 kohm V-to-I input with the sink's gds holds the second stage near 9. Moving the NMOS mirrors to l 1 um bought only 0.7 dB. The remaining options are a cascoded sink (output floor near 0.3 V, above the 0.15 V aim but below the 0.42 V that the swing needs) or a longer pair, which costs phase at the virtual ground.
