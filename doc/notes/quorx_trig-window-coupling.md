# The drawn window shrank at the slow corner

After I2 was wired inside the comparator cluster, the window row on the extracted layout fell from 103.9 to 98.7 mV at slow and from 86.8 to 83.8 mV at fast, while the schematic gave 105.1 and 89.3 mV. V_H dropped by 5.5 mV at slow and V_L rose by up to 2.3 mV, so both trips came early.

Cause: the new placement put the Metal4 trunks of I3 and IB next to each other (0.5 um pitch) and the trunk of I3 beside that of px. The extraction gave 1.5 fF from I3 to IB and 3.5 fF from I3 to px. I3 falls by a full supply at the high trip and rises at the low trip, and the coupling pushes IB the way that the comparator is already going, so the feedback fires each trip a few millivolts before the static threshold.

Fix: the trunks of S, IB, I2 and I3 keep three pitches (1.5 um) from every other trunk in `layout/quorx_trig.py`. I3 to IB fell to 0.7 fF and I3 to px to 1.1 fF, and the window on the extracted layout is 101.1 mV at tt, 101.4 mV at slow and 86.7 mV at fast (`signoff run signoff/quorx_trig.toml`), 2 to 3.6% below the schematic.
