# Quorx

Quorx is a 16 MHz relaxation oscillator for IHP SG13G2 that clocks a chip's always-on domain (boot sequencer, watchdog, power controller) before any PLL locks. A 0.4 V reference across a trimmed rppd resistor sets a current that charges a MIM capacitor between the two thresholds of a current-controlled-hysteresis trigger. The hysteresis is a copy of the same current through a second rppd string, so the period is set by a resistor, a capacitor and mirror ratios, and to first order by no threshold voltage. The core runs at 32 MHz and a divider gives CLK with a 50% duty cycle.

```
 VREF ──►┌──────────┐ VBP  ┌────────────────┐ ICH, ISR ┌─────────────┐ VCAP ┌──────────────┐ TRIG ┌───────────┐
 TRIM ──►│ quorx_vi │─────►│ quorx_mirror   │─────────►│ quorx_tcap  │─────►│ quorx_trig   │─────►│ quorx_div │──► CLK
         │ OTA + R  │◄─────│ cascoded bank  │          │ C, steering │◄─────│ N1, R_S taps │      │ ÷2, EN    │
         └──────────┘  VR  └────────────────┘──IB, I2, I3, IF, IK6..0─────►└──────────────┘      └───────────┘
              ▲                    ▲                         ▲ RUN, RUNB                                 │
              └────────────────────┴─────────────────────────┴───────────────────────────────────────────┘
```

The period is T = 2 (k/p) C R_S(code) + 2 t_d, with k near 2.5 and p = 2. A PTAT current drawn from N1's source while charging shrinks the window as the trigger's overshoot grows with temperature. The trim code moves R_S from 0.65 to 1.35 of its code-64 value in 127 equal steps. The converter's resistor follows the same law, so the window on the capacitor stays about the same at every code.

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
| quorx_mirror | cascoded PMOS bank on VBP: master, charge source, sink reference, I_B, second and third stage loads, floor replica, seven binary-weighted P3 bits, cascode bias |
| quorx_tcap | 4 x 0.21 pF MIM, PMOS charge steering, long NMOS sink with steering, reset |
| quorx_trig | N1 current comparator with clamp and floor, current-defined second and third stages, P3 bit steering into taps A and B of a 27-unit rppd string, a PTAT sink on N1's source while charging, phase buffers |
| quorx_div | EN synchroniser and toggle flop on TRIG, RUN logic, CLK driver |

Each cell is one hand-written subcircuit in `ip/`, and `ip/quorx.sp` holds only their instances. Estimated wire loads sit inside each leaf, and the kit computes junction areas.

## Results

All figures come from the schematic (no block is drawn yet). "CI" is the `signoff run signoff/quorx.toml` of `.ci/run` on the commit that adds this table; its tables are left in `build/signoff/quorx/`.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| oscillates_tt | 14.4 to 17.6 MHz | 16.07 MHz | tt | met |
| untrimmed frequency, code 64 | (trim covers it) | 15.45 to 16.14 MHz | all five | osc bench |
| full_swing | at least 90% | 100% | all five | met |
| duty_cycle | 45 to 55% | 49.94 to 49.98% | all five | met |
| startup | at most 2 us | 0.11 to 0.29 us | all five | met |
| supply_current | below 80 uA | 63.2 uA at tt (55.5 to 73.5 uA over the corners) | tt | met |
| freq_sigma | below 3% | 1.31% (30 fixed-seed samples) | tt | met |
| converter_pm | at least 55 deg | 67.0 to 83.2 deg | all five | met |
| freq_deviation | within 4% | 12.3 to 12.6%, worst at 125 C and 1.32 V | tt, slow, fs | missed, pending |
| trim rows | see the specification | the sweep stopped on a simulator time-step failure | tt, sf, fast | pending |

The figures above are from the CI `signoff run` of the first complete configuration (schematic). The drift search trimmed tt to 16.06 MHz at code 64, slow to 15.92 MHz at code 50 and fs to 15.99 MHz at code 65, all at 1.2 V and 27 C.

Block benches, from `signoff sim signoff/quorx.toml BENCH` at the five corners (schematic):

| Figure | Value |
|---|---|
| trigger window dV (trig, slow ramp) | 113 to 119 mV |
| trigger delay, high and low trip (trig, real ramp) | 0.14 to 0.98 ns and 3.1 to 4.6 ns |
| R_S at code 64 (rs, 27 C) | 13.4 kOhm at tt, 12.1 to 14.7 over the corners |
| R_S ratios to code 64 (rs) | 0.648 and 1.346 |
| last CLK pulse when EN falls (div) | 99.87 to 99.95% of nominal |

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
| rs | R_S string at codes 0, 32, 64 and 127, -40 to 125 C | rs*_kohm, ratios, rs_ratio_drift_pct |
| div | divider alone, EN dropped in both CLK phases | duty, delays, last_pulse_pct, run_low_ns |

The trim and drift commands and the osc post script share `benches/oscmeas.py`. Their tests in `tests/` run them against a fake ngspice (`tests/cases/fake_ngspice.py`) with a clock of known frequency, and against missing, empty, garbled and failed simulator output.

## Run budgets

Measured on the 8-core machine of CI, one ngspice thread a run, with CI's other runs in parallel:

| Run | Budget | Measured |
|---|---|---|
| osc, one corner | 40 s | 45 to 60 CPU-s |
| trim, one corner | 4 CPU-min | about 7 CPU-min (11 us of transient) |
| drift, one corner | 4 CPU-min | 6 to 9 CPU-min (17 runs) |
| whole CI | 30 min on 8 cores, 100 CPU-min | not yet measured to the end |

trim and drift exceed their budgets, because one microsecond of the whole oscillator costs about 40 CPU-s.

## Notes

Design failures met on the way, with cause and fix, are in `doc/notes/`. The review of the plan and the runs that cover each finding are in `doc/design_review.rst`.
