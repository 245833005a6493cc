# pSD slivers between PMOS devices and beside the R_S row

The first drawing of quorx_trig also had 45 errors of pSD.b (pSD space at least 0.31 um). They sat between neighbouring PMOS devices of the inverter row and between the heads of the R_S units and the substrate tie strip below them.

Cause: every PMOS PCell carries its own pSD 0.18 um beyond its Activ, so two devices placed 0.6 um apart leave a 0.24 um gap. The rppd PCell's pSD ends 0.61 um below the body, 0.29 um above the pSD of the tie strip.

Fix: one pSD rectangle now covers each group of PMOS devices from its first to its last device, and another fills the strip between the R_S heads and the tie, so the gaps are merged instead of widened.
