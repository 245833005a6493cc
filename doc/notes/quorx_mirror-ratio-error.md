# Mirror outputs off their designed ratios

The mirror bench (`benches/quorx_mirror_ratio.sp`) compares every output of the bank with the master at code 64, with quorx_vi biasing VBP and each output held by its next stage. On the extracted layout (`signoff run signoff/quorx_mirror.toml`) the worst output was 32.7% high at tt, 27.3% at slow and 38.3% at fast, against the row's limit of 1%.

| Output | Designed ratio to the master | Error at tt | slow | fast |
|---|---|---|---|---|
| ICH, ISR | 1 | within 0.02% | within 0.03% | within 0.01% |
| IB, I2 | 1/2 | -1.9% | -2.5% to -2.6% | -1.5% to -1.6% |
| I3 | 1 | -1.9% | -2.5% | -1.6% |
| IF | 1/8 | +8.6% | +7.6% | +9.5% |
| IKF, IK6 to IK2 | 30/64, 16/64 down to 1/64 | +31.0% to +31.4% | +25.9% to +26.3% | +36.0% to +36.5% |
| IK1, IK0 | 0.5/64, 0.25/64 | +32.2%, +32.7% | +27.0%, +27.3% | +37.6%, +38.3% |

The ratios follow W/L. The master is two 8u/2u units, so one 0.5u/4u finger of P3 is 1/64 of it.

Causes:
- The P3 fingers are 0.5 um wide against the 8 um of the units, and in this kit a narrow PMOS carries more current per width. A finger gives about 1.31 times its W/L share at tt. Among themselves the P3 parts hold within 0.4%, except the series bits (bit 1 +1.0% and bit 0 +1.3% against the fixed part at tt).
- The floor replica is one 2u/2u device, narrow for the same reason.
- IB, I2 and I3 have 2u cascodes, which need 77 mV more V_SG at 4 uA than the 8u cascodes of the master. Their units are left with V_SD 0.18 V against 0.26 V (drains at 1.015 V and 0.938 V at tt), and the output resistance of the 2 um long units turns that into 1.9% less current.

Fix: not made, because each of these sizes sets a ratio. Schematic runs of the same bench on a copy of the cell (with the master's cascodes on VBC, which VBM copies) gave at tt:
- 8u cascodes on IB, I2 and I3: -0.02%.
- IF as four 8u/2u units in series: +0.54% (one 8u/8u device: +4.4%).

P3 cannot follow the master by W/L while its fingers are 0.5 um wide and the master's units are 8 um wide. Only the ratios of the P3 parts to each other are matched by construction.
