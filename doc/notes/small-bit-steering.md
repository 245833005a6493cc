# The lowest trim bits acted backwards on the drawn trigger

The code searches of drift in the clean-clone CI run with the drawn core read, at tt, 16.63, 16.06 and 16.17 MHz at codes 63, 64 and 65, and at sf 16.44, 16.09 and 16.22 MHz at codes 59, 60 and 61. The order of each triple is that of the codes with bits 0 and 1 inverted (60, 67 and 66 at tt, 56, 63 and 62 at sf), so the carry from 63 to 64 was a step of 3.4% against the 2% of trim_step. The trim sweep of the same run at tt read a largest step of 4.92%, from code 63 to 64, and steps backwards of up to 3.2% (code 8 to 9). The mirror's carries are within 0.05 LSB in DC (mirror_carry), and the extracted trigger connected the bits as the schematic does.

Cause, from the extraction: every steering node k0 to k6 carried 8 to 11 fF of wiring in the drawn trigger, where the schematic had only the switches' junctions. The node of a set bit is joined to N1's source through its code switch in both phases, and the node of a cleared bit sits on the dump node PD. So every set bit added its 8 to 11 fF to the capacitance on S, and the period moves by about -50 ns per pF on S: from code 63 (six bits set) to code 64 (one bit set) about 50 fF left S, which lengthened the period by some 2.5 ns on top of the 0.55% step of the code. (An earlier reading of the same run put the effect on charge switched at each phase change; the node of a set bit does not swing between the phases, so that reading was wrong.)

The mechanism was checked with two pairs of single-code runs at tt (the drift deck from 0.1 to 1.25 us, core periods after 0.9 us), once on the extracted trigger and once with its 155 capacitances that touch k0 to k6 removed from the netlist. With them, codes 63 and 64 read 16.623 and 16.054 MHz (a step of 3.5%). Without them they read 16.007 and 15.836 MHz (1.1%).

A first redraw placed each bit's four switches side by side. That left 3.7 to 5 fF on each k node, mostly its coupling to PD and to the bit's own drain, still enough for a step of about 2% at the carry.

Fix: a bit now enters N1's source through two switches in series, the phase switch and then its code switch, and a cleared bit goes to PD from its own drain in both phases (xsa now sits between IK and PD). The series pair is drawn on one Activ strip, the code switch's drain over the phase switch's source, so k is a shared diffusion with its own contact and no wire: the extraction gives 0.07 to 0.24 fF on k0 to k6. Single-code runs of drift at tt on that extraction (`signoff sim` of a scratch copy of quorx.toml with a six-code bench, not a CI run) then read steps of -0.83% from code 8 to 9, -1.29% from 31 to 32 and -0.94% from 63 to 64, every one in the right direction and inside the 2% of trim_step. With the stronger phase drivers of doc/notes/phase-buffer-supply.md drawn as well, the same runs read -0.96%, -1.15% and -0.98%. The whole sweep at the five corners is the trim bench of CI.
