# The stock power grid did not fit the READY logic's first floorplan

The first run of the flow on quorx_ready sized the core from CORE_UTILIZATION = 30. Synthesis gave 544 um2 of cells (eight flops and thirteen other cells), the core came out about 42 um wide, and the flow stopped in the grid step:

```
[ERROR PDN-0185] Insufficient width (42.24 um) to add straps on layer TopMetal1 in grid "grid" with total strap width 40.0 um and offset 13.6 um.
```

Cause: the platform's `pdn.tcl` places the TopMetal1 and TopMetal2 straps 13.6 um into the core and needs 40 um beyond that offset, so the core must be at least 53.6 um wide on both axes. A utilisation target cannot reach that for a block this small without falling to about 10%.

We ran the floorplan alone at square cores of 45, 50, 55, 60 and 65 um. The three smaller cores stopped with PDN-0185 (TopMetal1 at 45 and 50 um, TopMetal2 at 55 um) and the two larger ones passed.

Fix: `flow/config.mk` sets DIE_AREA to 95 x 95 um and CORE_AREA to a 60 um square inside the platform's 17.5 um margin, and keeps the stock grid. The routed core holds 602 um2 of cells in 3375 um2.
