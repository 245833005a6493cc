# The low trip moved with the supply

The core frequency fell 1.9% from 1.08 to 1.32 V at tt (trig bench, real ramp, schematic with the first-cut ideal 4 uA bias: 30.53, 30.31 and 29.95 MHz at 1.08, 1.2 and 1.32 V). The low-trip delay grew from 3.84 to 4.12 ns over the same range, and the capacitor's undershoot below V_L grew with it, from 34.2 to 37.2 mV.

Cause: on the low trip, I3 is pulled up by its bank current into about 10 fF and read by the phase inverter at VDD/2. With 4 uA the rise to VDD/2 takes C VDD / (2 I), which moves 0.3 ns between 1.08 and 1.32 V. The PTAT share's output was also dumped to VDD while discharging, so its drain swung with the supply at every phase change.

Fix:
- I3 takes a second 4 uA unit of the bank, and the phase inverter on I3 is cut to 0.3u/0.5u, so the rise is about three times faster.
- The PTAT output is dumped into the P3 dump diode, near V(S), as P3 is.

The same bench then read 32.65 and 32.70 MHz at 1.08 and 1.32 V (+0.16%). A further current-defined stage after N3 was considered and not built: every stage loaded by a current source has one slow edge, so a further stage only moves that edge to the other trip.
