# The operating point failed at sf, -40 C and 1.08 V

With the `.ic` gone from the fixture, drift at the sf corner stopped at its -40 C, 1.08 V point: gmin stepping, source stepping and the transient operating point all failed, with "trouble with node vref", and later with the amplifier's bias node. The same deck passed at the other corners.

Cause: not found. The amplifier's megohm bias string and its 30 um input pair on the 10 kOhm reference are the nodes named, as in the first cut (operating-point.md, simulator-timestep.md).

Fix: rshunt=1e11 (from 1e12) in the simulator options of every configuration, which let the failing deck find its operating point. It puts 10 pA per volt on every node, against the 0.4 uA that discharges the slowest node (the divider's hold node).
