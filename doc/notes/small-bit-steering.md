# The lowest trim bits act backwards on the drawn trigger

The code searches of drift in the clean-clone CI run with the drawn core read, at tt, 16.63, 16.06 and 16.17 MHz at codes 63, 64 and 65, and at sf 16.44, 16.09 and 16.22 MHz at codes 59, 60 and 61. The order of each triple is that of the codes with bits 0 and 1 inverted (60, 67 and 66 at tt, 56, 63 and 62 at sf), so the carry from 63 to 64 is a step of 3.4% against the 2% of trim_step. The mirror's carries are within 0.05 LSB in DC (mirror_carry), and the extracted trigger connects the bits as the schematic does.

Cause, from the extraction: every steering node k0 to k6 carries 8 to 11 fF of wiring in the drawn trigger, where the schematic had only the switches' junctions. A bit that is on swings its node between N1's source (0.05 to 0.13 V) and the dump diode (about 0.2 V) at every phase change, which moves about 1 fC, while bit 0 delivers 0.6 fC in a half period (42 nA). The switched charge then outweighs the current of the two lowest bits.

The trim sweep of the same run at tt then read a largest step of 4.92%, from code 63 to 64, and steps backwards of up to 3.2% (code 8 to 9), against the 2% of trim_step.

The mechanism was checked with two pairs of single-code runs at tt (the drift deck from 0.1 to 1.25 us, core periods after 0.9 us), once on the extracted trigger and once with its 155 capacitances that touch k0 to k6 removed from the netlist. With them, codes 63 and 64 read 16.623 and 16.054 MHz (a step of 3.5%). Without them they read 16.007 and 15.836 MHz (1.1%).

Not fixed yet. The steering nodes of the small bits must be kept short, or the dump node held near the mean of V(S) so that the swing shrinks, and the trim sweep rerun on the drawn core.
