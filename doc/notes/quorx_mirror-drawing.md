# Drawing the mirror bank

The bank is drawn by `layout/quorx_mirror.py` in three parts: the row of 8u/2u units with their cascodes above it, the P3 array of 0.5u/4u fingers with its cascodes, and the cascode bias of VBC and VBM. The first drawing passed LVS and failed the kit's DRC on three rules.

- M1.d to M4.d (minimum area). The via pads were 0.29 um squares, 0.084 um2, against 0.09 um2 on Metal1 and 0.144 um2 above. Lone pads in via stacks, on the small strips of the narrow cascodes and on gate contacts failed. Every pad is now 0.36 um long on Metal1 and 0.30 by 0.50 um above.
- pSD.b (0.31 um pSD space). The P3 cascodes are stacked 0.5 to 0.8 um apart, and the PCells of the narrow ones draw pSD close around their active, so gaps under 0.31 um were left between implants. One pSD box now covers the whole cascode stack.
- M2.b (notch). Where a series bit crosses from one side of its gate to the other, the 0.2 um Metal2 line met the wider via pads and left notches of 0.155 um. The crossing is now drawn 0.3 um wide.

The longer pads then closed the space between the 0.2 um P3 drain tracks and between the M3 output tracks of the unit row, so the P3 tracks are 0.3 um wide at a pitch of 0.55 um and the unit row's M3 tracks are 0.7 um apart.

A later revision sized the bias rails from the device positions, and the contacts of the VDD tap fell off the 5 nm grid (cont_drw_Offgrid, 1064 contacts). The rail ends are now rounded to 0.1 um and every contact row is snapped to the grid.
