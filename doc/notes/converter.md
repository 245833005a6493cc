# Converter offset, restart kick and gain margin

- At the fast corner the OTA's offset reached 14 mV. A wide driver in weak inversion put the second-stage input at 0.13 V at 125 C, which pushed the first stage's mirror load into triode. The driver is now long (w=4.2u l=4u, ng=7), so its gate follows the mirror node, and the systematic offset is at most 0.7 mV.
- After RUN rose, VBP jumped 60 mV because the parked second-stage input sat on a narrow replica that did not match the driver. The replica is now one finger of the driver.
- The largest nulling resistors put the zero below crossover and left the loop gain near 0.5 up to 30 MHz, with under 7 dB of gain margin. 36 kOhm keeps the zero near crossover, with at least 67 degrees and 8.8 dB at every corner and both end codes on the first loop bench, which left the bank off the amplifier's side of the break. With the bank on both sides that margin was 36 to 46 degrees, and doc/notes/converter-loop-load.md gives the bench and the fix.
