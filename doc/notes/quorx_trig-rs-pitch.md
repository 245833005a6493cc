# R_S units too close for the salicide block

The first drawing of quorx_trig placed the 29 rppd units of the R_S row (27 units and two dummies) at a 2.8 um pitch. The kit's DRC deck reported 28 errors of Sal.b (SalBlock space at least 0.42 um) between neighbouring units.

Cause: the rppd PCell draws its SalBlock 0.2 um beyond each side of the 2 um body, so a 2.8 um pitch leaves only 0.4 um between the blocks.

Fix: the units are placed at a 2.9 um pitch in `layout/quorx_trig.py`, which leaves 0.5 um. The row is 2.9 um longer and nothing else moved.
