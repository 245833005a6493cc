# Via stacks of quorx_tcap failed the Metal3 and Metal4 area rules

The first drawing of quorx_tcap failed DRC with M3.d and M4.d (minimum area 0.144 um2) at the VSS stack from Metal2 to Metal5 and at the VCAP stack from Metal3 to TopMetal2, and with TV2.d at the top of the VCAP strap.

Cause: the kit's via_stack PCell draws each inner metal only as large as its vias need, so a stack leaves too little metal on the layers that it only passes through. The strap ended 0.49 um past its upper TopVia2, 10 nm short of TV2.d.

Fix: `layout/quorx_tcap.py` draws a 0.7 um square of Metal3 and Metal4 on every stack that passes through them, and the strap now ends 0.69 um past the via.
