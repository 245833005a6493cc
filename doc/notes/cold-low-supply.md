# The frequency falls at -40 C and 1.08 V on the drawn core

In the clean-clone CI run with the drawn core and R_P at 47 kOhm, drift at the slow corner (ss, wcs passives, trimmed at 27 C and 1.2 V) read -4.1% and +2.4% at 1.08 and 1.32 V at 27 C, -3.9% and +3.2% at -40 C, and -4.9% at 125 C and 1.08 V, so freq_deviation is missed there (4.92%). The same supply points read -1.8% and +0.8% at tt, -2.3% and +1.0% at sf, -1.8% and +0.6% at fs and -0.6% and 0.0% at fast. The slope grows as the NMOS devices get slower.

Cause, not yet confirmed by a run. The phase buffers that drive PHI and PHIB are plain inverters, and their delay adds to the trip delay at every trip. Their NMOS devices are slowest at ss and sf and at 1.08 V, where the smaller inverter on I3 (0.3u) is slowest of all. Also, at ss and -40 C the cascode bias VBC sits near 0.38 V at 1.08 V, so the main devices of the bank keep only about 0.1 V of drain voltage, and the units with the narrow 2u cascodes (I_B, I2, I3) fall into triode first. Their currents, and so the trigger's delays, then follow the supply.

Not fixed yet. A VBC diode with more V_SD headroom, or 8u cascodes on I_B, I2 and I3 (which brought their ratio error from -1.9% to -0.02% in a schematic run of the mirror bench), are the candidates.

Found later by runs (doc/notes/phase-buffer-supply.md): the charge source's headroom is not the cause (removing its cascode left the slope where it was); the slope is the delay of the phase chain from I3 to PHI, slowed by the wiring on its nets in the drawn trigger. The larger phase drivers and the redrawn chain are the fix.
