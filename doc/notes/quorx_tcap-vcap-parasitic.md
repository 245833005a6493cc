# VCAP parasitic of the drawn timing capacitor

The four timing units sit in the middle of a 4 x 4 array of 11.7 um cap_cmim units at a 13.5 um pitch, and the twelve ring units are dummies with both plates on VSS. The bottom plates are one Metal5 sheet on VSS. VCAP leaves the array on a single TopMetal2 strap over one dummy and drops to Metal2 beside the device row.

Magic's extraction (`signoff extract signoff/quorx_tcap.toml`) gives 18.9 fF of wiring on VCAP, 17.8 fF of it to VSS. Almost all of it is the fringe from the top plates' edges and from TopMetal1 over the gaps down to the Metal5 bottom plate. The strap, the via stack and the Metal2 track add about 1 fF.

The four timing plates and the gaps between them are covered by one TopMetal1 sheet. We also tried leaving the plates apart in TopMetal1 and joining them with a TopMetal2 H, so that less TopMetal1 lies over the gaps. VCAP to VSS rose from 17.8 to 19.1 fF, because four separate plate outlines have more edge than one sheet, and the single sheet was kept.

The tcap bench compares C with four units of the same model on an ideal ramp. The extracted figure is from `signoff run signoff/quorx_tcap.toml`, the schematic one from `signoff sim signoff/quorx_tcap.toml tcap --corner tt --schematic`:

| Netlist | C at tt | Above the drawn 0.829 pF |
|---|---|---|
| schematic (no wiring) | 0.848 pF | 2.3% |
| extracted layout | 0.866 pF | 4.5% |

The schematic share is the load of the devices on VCAP and on ICH, which moves with VCAP during the ramp (the steering switches, the reset switch, N1's gate and the bank's cascode drains). The wiring adds 2.2%, in line with the extracted 18.9 fF.
