# The OTA's mirror pole sat at the converter's crossover

With the bank loading VBP, the converter read 36 deg at fast and 43 deg at tt (code 127, doc/notes/converter-loop-load.md). The largest single lag came from the first stage's NMOS mirror. Its 1u/16u devices ran at 0.4 uA in strong inversion with gm of 3.7 uS, against about 0.25 pF of gate on node m, so the mirror's pole-zero doublet sat near 2.3 and 4.6 MHz, right at the 2 MHz crossover. The long L had been chosen to keep the load's offset small.

Shortening the load to 1u/4u alone raised the margin by 11 deg at every corner (tt 53.8, fast 46.9, slow 56.3, code 127, scratch runs of the loop deck). It also moved the mirror node down to 0.23 V at fast while X stays at the driver's V_GS, so the systematic offset rose to -1.5 mV. 0.5u/4u brings node m back within 50 mV of X and the offset within 0.81 mV at every corner and crossing, with the mirror pole near 13 MHz at tt.

The price is random offset. From the kit's A_VT, the 0.5u/4u load gives 2.8 mV of threshold sigma a device, which the load's gm over the pair's (about 0.5) refers to the input as 1.9 mV for the pair of loads. With the 10u/2u input pair (0.7 mV) the OTA's input sigma is about 2 mV, 0.5% of VREF on the bank current, against 0.6 mV before. A shift of the bank current moves the period by about half as much (a 1.8 mV change of systematic offset moved the settled period by 0.21% in the osc runs at fast), so this adds about 0.3% in quadrature to freq_sigma (1.20% at tt). The mismatch run of freq_sigma was not repeated.
