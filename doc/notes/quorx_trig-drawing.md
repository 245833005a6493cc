# Drawing the trigger

The trigger is drawn by `layout/quorx_trig.py`:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/quorx_trig.py -rd out=build/layout/quorx_trig.gds
```

Every device is one SG13_dev PCell, and the script adds the gate contacts, the well ties and the wiring as plain shapes. The cell is 107.45 x 62.60 um (6726 um2).

## Floorplan

Row 0 spans the cell. It holds the R_S row of 27 rppd units with a shorted dummy at each end, N1 in its isolated p-well right after the top unit, and the clamp, its four copies, N3 and the stopped-state switches. Above it the PTAT share is stacked on the left and the steering and logic on the right, and the PTAT resistor lies along the top edge.

| Place | Contents |
|---|---|
| row 0 | R_S row, N1, clamp and copies, N3, stopped-state switches |
| left, first row | PTAT units and the dump diode |
| left, second row | start-up and stop devices, PTAT mirror |
| left, third row | the 40 um weak pull-up |
| right, first row | P3 dump and steering switches, PTAT output switches, follower |
| right, second row | floor replicas, trim complements, phase buffers |
| top | PTAT resistor, 68 um along x |

The clamp, its copies, N3 and the stopped-state switches are wired in place: their sources share a Metal3 strap to the tie strip, the copies' drains meet on a Metal2 strap that a Metal4 link takes to N3's gate, and a second link joins the clamp's drain to the gates of the clamp and the copies. I2 therefore never leaves the cluster, and IB and I3 leave it once each. Every switch into N1's source is grouped directly above N1.

Elsewhere a gate leaves its device downwards and a drain or source upwards, as Via1 and a Metal2 drop into a channel of Metal3 tracks below or above its row. A net in several channels is joined by a Metal4 trunk near its terminals, and a net used in both columns meets in the channel above row 0, which spans the cell. S, IB, I2 and I3 take the tracks next to their devices, each with an empty track beside it, and their trunks keep 1.5 um from any other trunk.

The 0.3 pF MIM lies over the top end of the R_S row. Its top plate (S) is brought out on TopMetal1 to a Metal5 island over the S trunk beside N1's source, and its bottom plate lands on a VSS trunk. N1's source, its p-well tie and the head of unit 27 are joined by a 5 um Metal2 strap.

## N1's isolated p-well

N1 and a p-well tie strip sit inside a 1.05 um NWell ring over nBuLay. The nBuLay overlaps the ring by 0.65 um and encloses N1's Activ by 1.3 um (nmosi.b asks for 1.24 um). The ring is tied to VDD by an ntap strip on its left side, and the p-well tie is strapped to N1's source on Metal1. Magic extracts the p-well inside nBuLay as a node of its own, so N1 comes out with its bulk on S:

```
X87 IB VCAP s s sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
```

The junction from the p-well to nBuLay and the ring is not extracted, so its capacitance and leakage on S are missing from the extracted netlist.

## Wiring on the fast nodes

Extracted wiring from `signoff extract signoff/quorx_trig.toml`, against the loads that the schematic estimated before the drawing:

| Net | Extracted | Estimated |
|---|---|---|
| S | 13.9 fF | 10 fF |
| IB | 6.8 fF | 5 fF |
| I2 | 2.9 fF | 3 fF |
| I3 | 5.9 fF | 3 fF |
| pa | 41.0 fF | 5 fF |
| pb | 27.2 fF | 5 fF |

Almost half of S is the fringe of the MIM's top plate to its bottom plate (6.3 fF to VSS). With one track per net at the plain pitch, S had 29.6 fF, most of it to the neighbouring tracks of the P3 bits, and I2 and I3 had 11.5 and 11.8 fF, mostly from their Metal2 drops beside the grounded source drops of the same small devices. The PTAT nodes pa and pb run the length of the PTAT row and out to the start-up and stop devices.

## Results

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | match |
| `layout/rules.py` | LU.b worst 10.9 um (at most 20 um), no wide-line spacing violation |

The window row (`window.dv_mv`, benches/quorx_trig_window.sp) on the schematic is from `signoff sim signoff/quorx_trig.toml window --schematic` at each corner, and on the extracted layout from `signoff run signoff/quorx_trig.toml`:

| Corner | Schematic | Extracted layout |
|---|---|---|
| tt | 103.3 mV | 101.1 mV |
| slow | 105.1 mV | 101.4 mV |
| fast | 89.3 mV | 86.7 mV |

The extracted window is 2 to 3.6% smaller. Coupling from I3 into IB pulls both trips early, and the 0.7 fF that remains accounts for part of the difference (see quorx_trig-window-coupling.md).
