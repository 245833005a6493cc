# The trim went backwards at the binary carries

A trim sweep showed the frequency rising instead of falling at the carries 3 to 4, 7 to 8, up to 63 to 64 (code 31 gave 19.53 MHz and code 32 gave 19.88 MHz), and the largest step was 2.9%.

Causes, found one after the other:
1. The binary P3 bits were scaled by width (8u down to 0.5u at L = 2u, then longer L). Narrow PMOS devices carry more current per width in this kit, and a DC run of the bank gave 3918, 2025, 1064, 570, 308, 161 and 82 nA for bits 6 to 0, so the six lower bits summed to 7 LSB more than bit 6.
2. With the bits split between two taps, a bit that moved from tap A to N1's source also changed how fast its current reached the source through the string and the 0.3 pF on it.
3. Each bit's drain swung from ground (dumped) to N1's source (injected) at every phase change. The small bits had switches and cascodes far wider than their currents, so they delivered their charge late and counted for less than their DC current.

Fixes:
1. Every source is built of 0.5u/4u fingers (bits 1 and 0 are two and four fingers in series). The DC run now gives 2572, 1286, 643, 322, 161, 81 and 41 nA, within 1 LSB at every carry.
2. All of P3 enters at N1's source. A fixed part of 120 LSB always goes there while charging, and each bit goes there or to a dump node, so the window follows 120 + code. Tap A is gone.
3. The dump node PD is a diode near 0.15 V, close to N1's source, and the bit switches and cascodes are scaled with the bits.

The core then fell by 0.8% from code 31 to 32 and by 0.6% from 63 to 64, and the trim sweeps of the CI run are monotonic at all five corners, with steps of 1.22 to 1.55% (schematic).
