# Quorx

Quorx is a 16 MHz relaxation oscillator for IHP SG13G2 that clocks a chip's always-on domain (boot sequencer, watchdog, power controller) before any PLL locks. A 0.4 V reference across a trimmed rppd resistor sets a current that charges a MIM capacitor between the two thresholds of a current-controlled-hysteresis trigger. The hysteresis is a copy of the same current through a second rppd string, so the period is set by a resistor, a capacitor and mirror ratios, and to first order by no threshold voltage. The core runs at 32 MHz and a divider gives CLK with a 50% duty cycle.

```
 VREF ──►┌──────────┐ VBP  ┌────────────────┐ ICH, ISR ┌─────────────┐ VCAP ┌──────────────┐ TRIG ┌───────────┐
 TRIM ──►│ quorx_vi │─────►│ quorx_mirror   │─────────►│ quorx_tcap  │─────►│ quorx_trig   │─────►│ quorx_div │──► CLK
         │ OTA + R  │◄─────│ cascoded bank  │          │ C, steering │◄─────│ N1, R_S, P3  │      │ ÷2, EN    │
         └──────────┘  VR  └────────────────┘──IB, I2, I3, IF, IK6..0─────►└──────────────┘      └───────────┘
              ▲                    ▲                         ▲ RUN, RUNB                                 │
              └────────────────────┴─────────────────────────┴───────────────────────────────────────────┘
```

The period is T = 2 C dV / I_C + 2 t_d. The trim code sets the converter's resistor to 118 + code units, so I_C falls as the code rises and the period grows with it. The window current P3 is a fixed part of 120 steps plus the code in binary bits, all steered into N1's source, so dV = k I_B R_S keeps its value at every code while I_B follows the resistor. A PTAT current drawn from N1's source while charging shrinks the window as the trigger's overshoot grows with temperature.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| VREF | input | 0.4 V reference (bench: 10 kOhm, 1 pF) |
| EN | input | enable, active high, VDD level. It must stay low until VDD is in range. When EN falls, CLK finishes its high phase and then stays low. |
| TRIM6..TRIM0 | input | binary trim code, 64 gives the untrimmed frequency, higher codes are slower (bench: 1 kOhm each) |
| CLK | output | 16 MHz into the clock-tree root (bench: sg13g2_buf_8 input and 50 fF) |

READY is planned and not built yet.

## Blocks

| Cell | Contents |
|---|---|
| quorx_ota | two-stage Miller OTA, PMOS input pair, 36 kOhm rppd nulling resistor and 3 pF |
| quorx_vi | the OTA, R(code) of 118 + code rppd units with binary NMOS shorting switches, VBP held on the bias diode while stopped |
| quorx_mirror | cascoded PMOS bank on VBP: master, charge source, sink reference, I_B, second and third stage loads, floor replica, a fixed part and seven binary bits of P3 in matched fingers, cascode bias |
| quorx_tcap | 4 x 0.21 pF MIM, PMOS charge steering, long NMOS sink with steering, reset |
| quorx_trig | N1 current comparator with clamp and floor, current-defined second and third stages, P3 steering into N1's source or a dump diode, a 27-unit rppd string, a PTAT sink on N1's source while charging, phase buffers |
| quorx_div | EN synchroniser and toggle flop on TRIG, RUN logic, CLK driver |

Each cell is one hand-written subcircuit in `ip/`, and `ip/quorx.sp` holds only their instances. Estimated wire loads sit inside each leaf, and the kit computes junction areas.

## Results

All figures come from the schematic (no block is drawn yet). They are from the `signoff run signoff/quorx.toml` of `.ci/run` on a clean clone, whose tables are left in `build/signoff/quorx/`, except the loop figures, which come from `signoff sim signoff/quorx.toml loop` on the same circuits.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| oscillates_tt | 14.4 to 17.6 MHz | 15.38 MHz | tt | met |
| freq_trimmed | 15.76 to 16.24 MHz | 15.94 MHz at code 59 | tt | met |
| freq_deviation | within 4% | 1.49% tt, 2.41% slow, 3.22% fast, 1.73% sf, 1.25% fs | all five | met |
| freq_deviation_2pct (stretch) | within 2% | as above | all five | missed at slow and fast |
| freq_sigma | below 3% | 0.88% (30 fixed-seed samples) | tt | met |
| trim_reach_low, trim_reach_high | below and above 16 MHz | 9.99 to 12.14 MHz and 24.2 to 28.4 MHz | all five | met |
| trim_step | at most 2% | 1.22 to 1.55%, monotonic | all five | met |
| untrimmed_spread (stretch) | 15.2 to 16.8 MHz | 14.06 to 16.85 MHz | all five | missed at slow, sf and fast |
| full_swing | at least 90% | 100% | all five | met |
| duty_cycle | 45 to 55% | 49.94 to 49.98% | all five | met |
| startup | at most 2 us | 0.12 to 0.30 us | all five | met |
| supply_current | below 80 uA | 69.7 uA (59 to 85 uA over the corners) | tt | met |
| converter_pm | at least 55 deg | 67.0 to 83.2 deg | all five | met |
| last_pulse (own) | at least 95% | 99.87 to 99.95% | all five | met |
| rs_ratio_drift (own) | at most 0.2% | 0.03 to 0.41% | all five | missed at fast, pending |

Block benches, from `signoff sim signoff/quorx.toml BENCH` at the five corners (schematic):

| Figure | Value |
|---|---|
| static window dV with the PTAT share (trig, slow ramp) | 93 mV at tt, 76 to 108 mV |
| trigger delay, high and low trip (trig, real ramp) | 0.8 to 2.5 ns and 3.1 to 5.0 ns |
| R_S (rs, 27 C) | 14.5 kOhm at tt, 13.2 to 15.9 kOhm |
| last CLK pulse when EN falls (div) | 99.87 to 99.95% of nominal |

The trimmed codes at 1.2 V and 27 C are 59 (tt), 46 (slow), 72 (fast), 53 (sf) and 63 (fs). The drift figures are the worst of 1.08, 1.2 and 1.32 V at -40, 27 and 125 C, with the code found at 27 C and 1.2 V.

## Use

Two commands, from a fresh clone on a machine with the kit under `$PDK_ROOT`, ngspice and signoff:

```
make osc         # whole oscillator at tt: frequency, duty cycle, start-up and supply current
make test        # own tests, then signoff run on every configuration in signoff/
```

`bash .ci/run` installs pytest, runs `make test` and prints `signoff/pending`.

`signoff` is the project's sign-off tool and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which holds every row not yet met (with its best figure) and every part not built yet.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| osc | deck from EN at code 64, CLK read by `benches/osc_post.py` | freq_mhz, duty_pct, swing_pct, startup_us, idd_ua, vbp_ripple_mv, bank_on_us |
| trim | `benches/trim.py`, all 128 codes in one transient on the core node | freq_mhz, code, untrimmed_mhz, lowest_mhz, highest_mhz, step_pct |
| drift | `benches/drift.py`, code search at 1.2 V and 27 C, then 1.08 to 1.32 V at -40, 27 and 125 C | deviation_pct and one figure per point |
| loop | AC loop gain of the converter broken at VBP, codes 0 and 127 | pm_deg, pm0_deg, pm127_deg, ugf |
| trig | trigger on a slow ramp and on the real capacitor ramp | vh_mv, vl_mv, dv_mv, delay_high_ns, delay_low_ns, P5 headroom |
| rs | R_S string and P3 steering at codes 0, 32, 64 and 127, -40 to 125 C | rs_kohm, ratios, rs_ratio_drift_pct |
| div | divider alone, EN dropped in both CLK phases | duty, delays, last_pulse_pct, run_low_ns |

The trim and drift commands and the osc post script share `benches/oscmeas.py`. Their tests in `tests/` run them against a fake ngspice (`tests/cases/fake_ngspice.py`) with a clock of known frequency, and against missing, empty, garbled and failed simulator output.

## Run budgets

Measured in one `.ci/run` on a clean clone on the 8-core machine of CI, one ngspice thread a run, with every run of the sign-off in parallel, so each run is slower than it would be alone:

| Run | Budget | Measured |
|---|---|---|
| osc, one corner | 40 s | 61 to 74 s |
| trim, one corner | 4 CPU-min | 13 to 15 min (11 us of transient) |
| drift, one corner | 4 CPU-min | 9 to 10 min (17 short runs) |
| whole CI | 30 min on 8 cores, 100 CPU-min | 29 min wall, 158 CPU-min |

trim, drift and the whole CI exceed their CPU budgets, because one microsecond of the whole oscillator costs about 40 CPU-s and the simulator runs with trtol=1 (see `doc/notes/simulator-timestep.md`). A 2-core machine would need about 80 minutes.

## Notes

Design failures met on the way, with cause and fix, are in `doc/notes/`. The review of the plan and the runs that cover each finding are in `doc/design_review.rst`.
