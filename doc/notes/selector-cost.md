# The 1-of-128 tap selector made every transient five times slower

A binary tree of 254 NMOS switches steering P3's whole current into one of 128 taps was built first. One microsecond of the core took 4.5 CPU-minutes with a 20 ps step, and about five times the cost of the core without the tree at any step.

Cause: every PSP device is evaluated at every time point whether it conducts or not, and the tree more than doubled the device count of the oscillator.

Fix: P3 is now seven binary-weighted cascoded sources in the mirror bank (62.5 nA to 4 uA, summing to k I_B). Each bit is steered to tap A (13 units up) or tap B (27 units, N1's source) while charging and to ground while discharging. dV follows 13 + 14 code/127 units exactly as the tap law did, and the switches still carry only cascoded source currents, so their resistance drops out. The rs bench shows the ratios 0.648 and 1.346 against code 64, and a ratio drift of 0.16% from -40 to 125 C at tt.

The price is the matching of the binary sources at the carries. That first version went backwards at the carries, and P3 now enters at one node only (see trim-carry.md).
