# The bank's operating point failed at the fast corner

The first mirror bench read the currents from a DC operating point. At the fast corner (ff, 1.32 V, 125 C) dynamic gmin stepping, true gmin stepping and source stepping all failed on the extracted bank with quorx_vi, and ngspice went on with its transient operating point. Its figures agreed with the later run, but nothing in the deck could tell a converged point from the fallback.

Cause: not isolated. The point holds the converter's loop, its start park and the release detector at once, and none of ngspice's stepping methods found a path to it at this corner.

Fix: the bench ramps VDD, VREF and TRIM6 from zero in 1 us and raises RUN at 2 us. The currents are read at 10 and 12 us, and the figure is printed only if every current is positive, has moved less than 0.01% between the two reads, VIRUN is high and VR is within 10 mV of VREF. The operating point at time zero is the unpowered circuit, which converges at every corner. The drift between the two reads is below 3e-5% at the three corners (`signoff sim signoff/quorx_mirror.toml mirror` and `signoff run signoff/quorx_mirror.toml`, extracted).
