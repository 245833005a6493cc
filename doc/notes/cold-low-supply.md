# The frequency falls at -40 C and 1.08 V on the drawn core

In the clean-clone CI run with the drawn core, the trimmed frequency at -40 C moved -4.0% and +3.2% at 1.08 and 1.32 V at the slow corner (ss), and -3.6% at 1.08 V at sf, against about -1.8% and +0.8% at 27 C and tt. The slope is steepest where the bank has least headroom.

Cause, not yet confirmed by a run: at ss and -40 C the cascode bias VBC sits near 0.38 V at 1.08 V, so the main devices of the bank keep only about 0.1 V of drain voltage, and the units with the narrow 2u cascodes (I_B, I2, I3) fall into triode first. Their currents, and so the trigger's delays, then follow the supply.

Not fixed yet. A VBC diode with more V_SD headroom, or 8u cascodes on I_B, I2 and I3 (which brought their ratio error from -1.9% to -0.02% in a schematic run of the mirror bench), are the candidates.
