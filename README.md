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

The period is T = 2 C dV / I_C + 2 t_d. The trim code sets the converter's resistor to 118 + code units, so I_C falls as the code rises and the period grows with it. The window current P3 is a fixed part of 120 steps plus the code in binary bits, all steered into N1's source, so dV = k I_B R_S keeps its value at every code while I_B follows the resistor. By design the period would then follow 120 + code. The transistors give a steeper law (0.568 and 1.407 of code 64's period at codes 0 and 127), which the trim procedure uses (doc/trim.rst). A PTAT current drawn from N1's source while charging shrinks the window as the trigger's overshoot grows with temperature.

When EN rises, the bank comes up from its parked bias and CLK is held for sixteen core periods while the converter corrects it, so the first CLK period is a whole one. When EN falls, CLK finishes its high phase and stays low, and once EN has been low for about 0.4 us a clear holds the divider in its stopped state. The same clear holds CLK low while VDD ramps up with EN low.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |
| VREF | input | 0.4 V reference (bench: 10 kOhm, 1 pF) |
| EN | input | enable, active high, VDD level. It must stay low until VDD is in range. When EN falls in a high phase of CLK, the phase finishes, and in a low phase one more whole period comes out. CLK then stays low. |
| TRIM6..TRIM0 | input | binary trim code, 64 gives the untrimmed frequency, higher codes are slower (bench: 1 kOhm each) |
| CLK | output | 16 MHz into the clock-tree root (bench: sg13g2_buf_8 input and 50 fF) |
| READY | output | high from the 34th rising CLK edge after EN (two synchroniser edges and 32 counted cycles), low at once when EN falls (bench: 10 fF) |

## Blocks

| Cell | Contents | View in the sign-off |
|---|---|---|
| quorx_ota | two-stage Miller OTA, PMOS input pair of 10u/2u on a 0.6 uA tail, a short 0.5u/4u mirror load whose pole sits far above the crossover, 36 kOhm rppd nulling resistor on the bank's load pole and 3 pF, inner nodes parked on replicas while stopped | schematic |
| quorx_vi | the OTA, R(code) of 118 + code rppd units with binary NMOS shorting switches, VBP held on the bias diode while stopped | schematic |
| quorx_mirror | cascoded PMOS bank on VBP: master with its own cascode bias, charge source, sink reference, I_B, second and third stage loads, floor replica, a fixed part and seven binary bits of P3 in matched fingers, cascode bias, dummies | drawn, extracted |
| quorx_tcap | 4 x 0.21 pF MIM in a ring of 12 dummy units, PMOS charge steering, long NMOS sink with steering, reset | drawn, extracted |
| quorx_trig | N1 current comparator in an isolated p-well with its bulk on S, clamp and floor, current-defined second and third stages, P3 steering into N1's source (each bit through a phase switch and a code switch in series on one diffusion) or a dump diode, a 27-unit rppd string with end dummies, a PTAT sink on N1's source while charging, phase buffers sized for their wired load | drawn, extracted |
| quorx_div | EN synchroniser and toggle flop on TRIG, a sixteen-period start delay of a four-bit counter (bits 0 and 1 on TRIG, bits 2 and 3 rippling, a latched decode), a long-stop clear, RUN logic, CLK driver | schematic |
| quorx_ready | READY logic in SystemVerilog (`rtl/quorx_ready.sv`): EN clears every flop, its release passes two flops on CLK, then a 5-bit count of 32 cycles, after which the flops' clock is held high | RTL in Icarus inside the ngspice runs (d_cosim), its gates simulated apart for its current, routed by the stock OpenROAD flow |

Each cell is one hand-written subcircuit in `ip/` (quorx_div also holds its two counter flops, quorx_div_count_sync and quorx_div_count_ripple), and `ip/quorx.sp` holds only their instances. The schematics of the two undrawn cells carry estimated wire loads. The drawn cells have none, and every bench of `signoff/quorx.toml` simulates their extracted netlists (capacitance only).

## Views for integration

| View | Where |
|---|---|
| datasheet, with every row at every corner and its source | `doc/datasheet.rst` |
| trim procedure for test | `doc/trim.rst` |
| real-number SystemVerilog model and its tables, one a corner | `model/quorx.sv`, `model/tables/`, `model/README.md` |
| READY logic | `rtl/quorx_ready.sv`, routed by `flow/flow.py` |

## Layout

Each drawn cell is placed by one KLayout script under `layout/` from the kit's PCells, with its wiring drawn as plain shapes. `make layout` writes the GDS under `build/layout/`. Each cell has its own configuration of kind analog in `signoff/`, with the tt, slow and fast corners and one row on the cell alone.

| Cell | Size | Area | Row on the cell alone | Figure, extracted, tt / slow / fast |
|---|---|---|---|---|
| quorx_trig | 107.45 x 63.60 um | 6834 um2 | trig_window, static window at code 64, 75.9 to 120.9 mV | 108.8 / 109.3 / 96.9 mV |
| quorx_tcap | 59.40 x 67.20 um | 3992 um2 | timing_cap, C seen by the charge current, 0.74 to 0.97 pF | 0.866 / 0.947 / 0.786 pF |
| quorx_mirror | 73.80 x 41.30 um | 3048 um2 | mirror_carry, window step error at a P3 carry, at most 0.5 LSB | 0.036 / 0.029 / 0.046 LSB |

The figures come from `signoff run` (trig, tcap) and `signoff sim` (mirror) on each configuration; the trigger's are from `signoff run signoff/quorx_trig.toml` on the present drawing, with the series steering pairs and the larger phase drivers. The three cells add up to 13874 um2. The converter, the divider and the top-level wiring are not drawn.

N1's isolated p-well comes out of Magic's extraction as a node of its own with N1's bulk on S (`X99 IB VCAP s s sg13_lv_nmos ... w=4u l=1u`). The junction from that p-well to nBuLay and its ring is not extracted, which `signoff/pending` lists.

![quorx_trig](doc/quorx_trig.png) ![quorx_tcap](doc/quorx_tcap.png) ![quorx_mirror](doc/quorx_mirror.png)

The pictures are written by `layout/png.py`. `layout/rules.py` measures two of the kit's rules on each GDS (N+ within 20 um of a substrate tie, and the wide-line spacing rules), and the tests run it on the three cells.

## Results

Every figure in this table comes from the clean-clone run of `.ci/run` on commit ad56737 (the circuit that ships: the compensated converter, READY's clock gates, the held trim codes and the start delay's four-bit counter, with trapezoidal integration), with the trigger, the capacitor and the mirror extracted and the converter and the divider as schematics (the drawn core). signoff calls such a mixed run "on the schematic", because two cells are not drawn. Its verdicts and run time are under Run budgets.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| oscillates_tt | 14.4 to 17.6 MHz | 16.08 MHz | tt | met |
| freq_trimmed | 15.76 to 16.24 MHz | 15.99 MHz at code 65 | tt | met |
| freq_deviation | within 4% | 1.07% tt, 3.48% slow, 2.10% fast, 1.66% sf, 0.80% fs | all five | met, 0.52% of margin at slow |
| freq_deviation_2pct (stretch) | within 2% | as above | all five | missed at slow and fast |
| freq_sigma | below 3% | 1.45% (30 fixed-seed samples) | tt | met |
| trim_step | at most 2% | 1.22% tt, 1.03% slow, 1.44% fast, 1.18% sf, 1.25% fs (at 15 to 16, at slow 1 to 2) | all five | met |
| trim_reach_low, trim_reach_high | below and above 16 MHz | 10.27 to 12.61 MHz and 25.46 to 30.93 MHz | all five | met |
| untrimmed_spread (stretch) | 15.2 to 16.8 MHz | 14.62 MHz slow, 16.08 tt, 17.63 fast, 15.35 sf, 16.63 fs | all five | missed at slow and fast |
| full_swing | at least 90% | 100% | all five | met |
| duty_cycle | 45 to 55% | 49.95 to 50.00% | all five | met |
| startup | at most 2 us | 0.54 to 0.83 us | all five | met |
| first_period (own) | at least 96% | 99.73 to 100.00% | all five | met |
| settle (own) | at most 1 us | 0.54 to 0.83 us | all five | met |
| settle_fine (own) | at most 0.9 us | 0.65 us tt, 0.83 us slow, 0.76 us fast, 0.66 us sf, 0.64 us fs | all five | met |
| settle_fine_long, window_shift (own) | at most 0.9 us, within 0.05% | the same settling times against 3 us runs, the window within 0.007% of the end | all five | met |
| selfbias_startup | at most 1 us | 0.004 to 0.108 us | all five | met |
| supply_current | below 80 uA | 75.93 uA (75.92 uA of the analog blocks and the divider, 0.007 uA of READY's gates after READY) | tt | met, 4.07 uA of margin |
| supply_counting (own) | below 80 uA | 79.39 uA while READY counts | tt | met |
| converter_pm | at least 55 deg | 68.8 tt, 72.6 slow, 61.0 fast, 68.6 sf, 69.0 fs deg (worse of codes 0 and 127) | all five | met |
| model_period | at most 2% | 0.30% tt, 0.34% slow, 0.56% fast, 0.29% sf, 0.41% fs | all five | met |
| logic_checks, logic_failures | at least 10 checks, no failure | 33 checks, 0 failures (tt table) | no corner | met |
| logic_unknown | no unknown output | 0 | no corner | met |
| flow_setup, flow_hold | slack not negative | 13.69 ns setup (slow Liberty), 0.1235 ns hold (fast Liberty), 5% derate | the flow's slow and fast | met |
| flow_drc, flow_antenna | no violation | 0 and 0 | routed layout | met |
| clk_quiet_en_low (own) | 0 edges | 0 | all five | met |
| powerup_startup (own) | at most 2 us | 0.52 to 0.78 us | all five | met |
| en_low_current (own) | at most 10 uA | 0.79 to 8.42 uA, the most at fast (leakage at 125 C), READY's gates included | all five | met |
| ready_count (own) | 34 CLK edges | 34 | all five | met |
| ready_after_settle (own) | READY after settling | 1.62 to 2.30 us after, the least at fast | all five | met |
| ready_error (own) | at most 0.5% | 0.003 to 0.036% | all five | met |
| ready_quiet_en_low (own) | no READY edge with EN low | 0 | all five | met |
| last_pulse (own) | at least 95% | 99.90 to 99.97% | all five | met |
| rs_ratio_drift (own) | at most 0.2% | 1.32 to 2.86% | all five | missed, pending |

Against the clean-clone run of commit 164ebe6 (the same core with gear integration and the start delay's fifteen shift stages), every figure above is within 0.05 points, 0.05 MHz or 0.05 uA, except model_period (0.43 and 0.49% at slow and fast there, against tables written from gear runs), en_low_current at fast (8.68 uA there, as the counter has fewer devices to leak at 125 C) and ready_error (0.004 to 0.018% there). Against the clean-clone run of commit 4f06673 (the old converter, read inside its ring), freq_deviation moved from 1.14, 2.45, 1.74, 1.72 and 0.86% to 1.07, 3.48, 2.10, 1.66 and 0.80% at tt, slow, fast, sf and fs. The slow and fast corners were read low before, in the ring (Drift read after the clock has settled, below). model_period moved from 0.31, 0.16, 0.49, 0.62 and 0.39% (tables of commit a881dbd) to the figures above, on tables written by `make model` on commit 4c63d22. freq_sigma rose from 1.20 to 1.45%, as the OTA's smaller input pair raises its offset. The supply current of 4f06673 (77.16 uA) counted the clock-tree root and left READY's gates out (doc/notes/supply-current-own.md).

The model row checks the committed tables of `model/tables/` (written by `make model` on commit 4c63d22, the same circuit) against transistor runs at two points of each corner off the tables. Earlier clean-clone runs, before the converter's compensation, are recorded in the history of this file; the run of commit 3f0053a read the same figures as 4f06673 to the digits shown except trim_step, supply_current and freq_deviation at tt, slow and sf by up to 0.02 points.

The clean-clone run on commit b3a5ecf, the same circuit with the trim sweep read upwards only, gave the same figures, to the digits shown, for every row that does not come from the trim sweep (freq_sigma read 1.21% there) and read freq_trimmed 16.00 MHz, 0.4 to 0.6% above settled runs (doc/notes/trim-sweep-settle.md). The one before it (commit cd439d3, before the redraw) missed freq_deviation at slow (4.92%) and trim_step at every corner (3.29 to 8.25%); doc/notes/phase-buffer-supply.md and doc/notes/small-bit-steering.md give the causes and the runs behind the fixes.

Block figures, from `signoff sim signoff/quorx.toml BENCH --corner C --samples 0` runs:

| Figure | Value |
|---|---|
| static window dV (trig, slow ramp, slow corner) | 109.0 and 108.1 mV at 1.08 and 1.32 V, no chatter on the slow ramp (`signoff sim trig --corner slow --at vdd=1.08,1.32`, extracted trigger of commit b3a5ecf) |
| core frequency against supply (trig, real ramp, slow corner) | 28.76 MHz at 1.08 V and 29.50 MHz at 1.32 V, +2.6% (the same run) |
| first CLK period and settling after the supply ramp | 97.8% and 0.73 us at tt, 97.5% and 1.09 us at fast (powerup bench, R_P at 35 kOhm, before the redraw); 99.55% and 0.82 us at fast with the compensated converter (powerup bench on commit fe82123) |

### Crossings

The loop bench with the bank on both sides of the break ran at the ten crossings of `benches/crossings.py` on commit fe82123, the compensated converter: the phase margin was 61.0 to 69.1 deg (least at sf and fs, 125 C, 1.08 V, and 64.8 deg at ss, -40 C, 1.32 V with bcs passives), with the crossover at 0.80 to 4.18 MHz. The other benches of `make crossings` were not rerun on the compensated converter.

`make crossings` ran on commit b3a5ecf (the drawn core as above): trig, rs, div, loop and osc at each of ten crossings, fifty runs. Every block worked at every crossing: ramp_chatter 0, the window 89.6 to 121.8 mV, the converter's phase margin 64.7 to 80.4 deg on the first loop bench, which left the bank off the amplifier's side of the break, last_pulse at least 99.88%, and osc started in 0.56 to 0.70 us, settled within 0.93 us with a first period of at least 98.5%, and ran at 14.52 to 18.60 MHz at code 64. It reported 13 runs with a missed row:

| Crossing | Row | Figure | Note |
|---|---|---|---|
| all ten | rs_ratio_drift (own) | 1.37 to 3.07%, the most at ff, 125 C, 1.08 V | open at the corners too, pending |
| ss, -40 C, 1.32 V, bcs passives | oscillates_tt | 18.60 MHz untrimmed | the row holds at tt only; trim covers 10.3 to 31 MHz |
| ss, -40 C, 1.32 V, bcs passives | supply_current | 86.2 uA | the row holds at tt, 1.2 V and 27 C; listed in signoff/pending for the datasheet |
| sf, 125 C, 1.32 V | supply_current | 80.4 uA | as above |
| fs, 125 C, 1.32 V | supply_current | 80.8 uA | as above |

### Drift read after the clock has settled

The old converter rang after EN, and drift read its two core periods from 0.9 us, inside the ring. Drift at slow on the grid points 27 C and 125 C at 1.08 V and the trim point, the circuit of commit 4c63d22 with the old OTA put back (scratch copy), read -2.37% and -2.49% at 0.9 us but -2.04% and -3.44% from 2 us. With the compensated converter, which has settled by 0.82 us at slow, the same points read -2.08% and -3.49% at 0.9 us. So freq_deviation at slow was read about 1% low before. The clean-clone CI run of commit ad56737 reads it at 3.48% (0.52% of margin on the 4% row), and the five corners in the results above. The model's tables moved by less: `make model` on commit 4c63d22 read model_period 0.30% tt, 0.43% slow, 0.50% fast, 0.35% sf and 0.41% fs, against 0.31, 0.16, 0.49, 0.62 and 0.39% on the tables of commit a881dbd.

### Drift with mismatch

`make drift-mismatch CORNER=slow POINTS="-40,1.08 125,1.08"` ran on commit 413b6c0 (the compensated converter, with the start delay's fifteen shift stages in place of the counter that ships, which holds CLK for the same sixteen core periods and leaves the core alone): 10 fixed-seed samples, each trimmed at 27 C and 1.2 V (codes 45 to 53). The worst deviation of the ten samples was 2.96 to 3.87% (sigma 0.30%), against 3.47% without mismatch (clean-clone CI run of commit f7de2a7, the same core with the shift stages), so the worst sample is 0.13% inside the 4% row, short of the 1% aimed at. At 125 C, 1.08 V the samples read -2.96 to -3.87% (sigma 0.27%), at -40 C, 1.08 V -0.81 to -3.86% (sigma 0.87%). The devices that carry the spread are not yet named, and none is enlarged (`signoff/pending`).

Earlier, `make drift-mismatch` ran at fast on commit 758a41f (the old converter, read inside its ring): worst deviation 1.32 to 3.02% over 10 samples (sigma 0.45%), against 1.74% without mismatch, the samples spreading most at -40 C (sigma 0.58 to 0.66%) and at 125 C (0.38 to 0.51%). It was not rerun on the compensated converter.

### Trim: the full sweep and CI's held codes

`make trim-sweep` ran on commit f43b0e0 (the compensated converter and the start delay's counter; the OTA's replica switch that came after changes no period): all 128 codes at 27 C and 1.2 V, swept upwards and downwards on the core's edges and read as the mean of both directions.

| Corner | Chosen code | Frequency | Code 64 | Code 127 | Code 0 | Largest step | Next largest |
|---|---|---|---|---|---|---|---|
| tt | 65 | 15.989 MHz | 16.092 MHz | 11.431 MHz | 28.296 MHz | 1.25% (0 to 1) | 1.13% (63 to 64) |
| slow | 52 | 15.947 MHz | 14.620 MHz | 10.270 MHz | 25.491 MHz | 1.26% (0 to 1) | 1.15% (4 to 5) |
| fast | 80 | 15.971 MHz | 17.640 MHz | 12.612 MHz | 30.935 MHz | 1.34% (31 to 32) | 1.30% (63 to 64) |
| sf | 58 | 16.034 MHz | 15.363 MHz | 10.920 MHz | 27.099 MHz | 1.21% (0 to 1) | 1.11% (63 to 64) |
| fs | 70 | 15.999 MHz | 16.645 MHz | 11.810 MHz | 29.223 MHz | 1.21% (0 to 1) | 1.13% (63 to 64) |

At every corner the sweep's largest step is one that CI's trim bench holds (0 to 1 or 31 to 32), and no step went backwards. CI's bench holds both codes of the carry into every bit at the low and the high end of its class, each until settled (doc/notes/trim-steps.md). It reads carries larger than the sweep does, because the mean of the two directions cancels the converter's lag only where the steps on both sides of a code are equal: at tt on commit 0ec49fa (before the compensation) the held codes read 1.44% from 15 to 16, where the sweep of commit 4f06673 read 1.10% at most. CI's figures are in the results above.

The sequenced sweep itself was checked against settled single-code runs with `make trim-check` on the sweeps of the clean-clone CI run of commit 4f06673 (before the compensation): the chosen code and codes 32, 64 and 96 and both codes of the largest step were within 0.2% at every corner (worst 0.120% tt, 0.125% slow, 0.105% fast, 0.126% sf, 0.156% fs), where the upward transient alone read +0.47 to +0.73% and the downward one -0.26 to -0.47%. An earlier check of the fixed-time sweep on commit 2793aa0 read within 0.2% as well (doc/notes/trim-sweep-settle.md). `make trim-check` was not rerun on the sweep above.

## Use

Two commands, from a fresh clone on a machine with the kit under `$PDK_ROOT`, ngspice, KLayout, Magic, netgen and signoff:

```
make osc         # whole oscillator at tt: frequency, duty cycle, start-up and supply current
make test        # layouts, own tests, then signoff run on every configuration in signoff/
```

`bash .ci/run` installs pytest (and the klayout module where Python lacks it), runs `make test`, prints `signoff/pending` and the run's wall and CPU time against the budget.

`signoff` is the project's sign-off tool and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which holds every row not yet met (with its best figure) and every part not built yet.

Runs outside CI, whose results are recorded here when they have been run:

```
make crossings       # block benches and osc at ten crossings of process, supply and temperature
make trim-sweep      # all 128 codes at the five corners, swept upwards and downwards on the core's edges
make trim-check      # the full sweep against settled single-code runs, every corner
                     # (TABLES=build/trim_sweep/{corner}/spec/trim_sweep/*/trim.csv takes the sweeps of make trim-sweep)
make supply          # each block's supply current at the code trimmed at 27 C and 1.2 V, every corner
make drift-mismatch  # drift with 10 fixed-seed mismatch samples (CORNER=fast by default, POINTS="125,1.08 ..." limits the grid)
make restart         # the model against the transistors on EN drops of 20 to 200 ns
make merged          # extracted cells with their parallel fingers merged, for comparison runs only
make model           # the model bench in full at the five corners, writing the tables, copied to model/tables/
make plots BUILD=... COMMIT=...   # the datasheet's plots and results table from a run's build folder
```

## Benches

| Bench | Kind | Prints |
|---|---|---|
| osc | deck from EN at code 64, CLK read by `benches/osc_post.py`. The post simulates READY's gates (`build/rtl/quorx_ready_gates.spice`) on a copy of the run's CLK, its last period repeated past the run, and adds their current to the deck's own (the clock-tree root has its own source); mismatch samples leave this out | freq_mhz, duty_pct, swing_pct, startup_us, first_period_pct, settle_us, settle_fine_us, selfbias_start_us, idd_ua (after READY), idd_counting_ua (while READY counts), idd_core_ua, ready_idd_ua, ready_counting_idd_ua, vbp_ripple_mv |
| osc_long | the osc deck run to 3 us, once a corner | settle_fine_us against the end of the long run, final_mhz, window_shift_pct (the long run's final period against osc's window) |
| powerup | deck, VDD ramped from 0 in 2 us with EN low, EN raised 1 us later, run until READY has risen and 0.6 us of settled clock follows (3.8 us from EN), read by `benches/powerup_post.py`, which adds the leakage of READY's gates with EN low | clk_edges_en_low, clk_high_en_low_pct, idd_en_low_ua, ready_en_low_ua, powerup_startup_us, powerup_first_period_pct, powerup_settle_us, ready_us, ready_clk_edges, ready_margin_us, ready_error_pct, ready_edges_en_low, and osc_long's three figures after the ramp as powerup_settle_fine_us, powerup_final_mhz, powerup_window_shift_pct |
| trim | `benches/trim.py --search-corners tt`: both codes of the carry into every bit at the low and the high end of its class (24 codes) in two transients side by side, each code held until settled and read from its last two core periods, then, at tt alone, where freq_trimmed is read, a transient around the code that they predict for 16 MHz, two codes on each side (doc/notes/trim-steps.md) | freq_mhz and code (tt), untrimmed_mhz, lowest_mhz, highest_mhz, step_pct, step_code |
| trim sweep (outside CI, `make trim-sweep`) | `benches/trim.py --all`: all 128 codes upwards in one transient and downwards in another. A sequencer in XSPICE gates, clocked by the core node, changes the code right after a core edge, so each code holds for two core periods, three below code 32, and each code is read as the mean of its two last periods | freq_mhz, code, untrimmed_mhz, lowest_mhz, highest_mhz, step_pct |
| supply (outside CI, `make supply`) | `benches/supply.py`: drift's code search at 27 C and 1.2 V, then the osc fixture with each block on its own source, and READY's gates after READY | code, freq_mhz, idd_BLOCK_ua, idd_ready_ua, idd_ua |
| drift | `benches/drift.py`, code search at 1.2 V and 27 C from the trim law of the tables, then 1.08 to 1.32 V at -40, 27 and 125 C, each run measured from 0.9 us after EN, after settle_fine_us at every corner | deviation_pct and one figure per point |
| loop | loop gain of the converter by double injection at VBP at codes 0 and 127 (a series voltage and a shunt current injection in two copies each, so the bank loads both sides), combined by `benches/loop_post.py` | pm_deg, pm0_deg, pm127_deg, ugf0_mhz, ugf127_mhz, DC gains |
| trig (no row uses it, so `signoff run` leaves it out; `signoff sim` and `make crossings` run it) | trigger on a slow ramp and on the real capacitor ramp, each bank from its own converter | vh_mv, vl_mv, dv_mv, ramp_chatter (1 where PHI falls again on the rising slow ramp), delay_high_ns, delay_low_ns, P5 headroom |
| rs | R_S string and P3 steering at codes 0, 32, 64 and 127, -40 to 125 C, each trigger on its own converter and mirror | rs_kohm, ratios, rs_ratio_drift_pct |
| div | divider alone, RUN and RUNB loaded by the gates they drive in the other blocks, EN dropped in both CLK phases | duty, delays, last_pulse_pct, run_low_ns |
| model | `benches/model.py --tables model/tables`: the model in Icarus with the committed table of the corner against transistor runs at 1.14 V, -7 C, code 96 and 1.26 V, 76 C, code 20, off the table's grid and codes | period_error_pct, each point's error, duty, start-up and first-period errors |
| model in full (outside CI, `make model`) | `benches/model.py`: transistor runs at code 64 on a grid of 1.08, 1.2 and 1.32 V by -40, 27 and 125 C and at codes 0, 32 and 127 at 1.2 V and 27 C write the corner's table, then the same check as the model bench | as above, and the table's figures |
| logic | `benches/logic.py`: the self-checking bench `benches/quorx_ready_tb.sv` around the model with the tt table, and the reset test `benches/quorx_ready_reset_tb.sv` | checks, failures, unknown_outputs |
| flow | `flow/flow.py`: quorx_ready through the stock OpenROAD flow, slow and fast Liberty corners with a 5% derate | setup_slack_ns, hold_slack_ns, drc_violations, antenna_violations, areas |

The trim, drift and trim-check commands and the post scripts share `benches/oscmeas.py`. Their tests in `tests/` run them against a fake ngspice (`tests/cases/fake_ngspice.py`) with a clock of known frequency, which follows the trim sequencer's holds, with a converter lag that biases an upward and a downward sweep in opposite directions, and against missing, empty, garbled and failed simulator output. The sweep's reader has its own tests on sequenced waveforms of known periods, with the change's period stretched, and with a sequence cut short, without DONE or with a change that does not follow an edge. The start-up and first-period measures have their own tests with clocks of known periods.

The trig bench's delay is the time that the real ramp runs past the static threshold, from its overshoot and its slope, so it is negative where the comparator trips before VCAP reaches the static V_H.

## Run budgets

CI must finish within 120 minutes, against the project's budget of 30 minutes and 100 CPU-minutes on 8 cores, which `signoff/pending` lists as missed. Most of a whole-circuit run is the PSP model's evaluation, which every MOS instance costs at every Newton iteration, so a run costs in proportion to the instances that it holds (425 in the osc netlist with the start delay's four-bit counter, 523 with the fifteen shift stages that it replaced) times its iterations, which trapezoidal integration cuts by 18% against gear (doc/notes/ci-time-limit.md). A CI run holds about 210 simulated microseconds of them: osc 35 runs of 1.3 us (30 mismatch samples), osc_long 5 of 3 us, trim two held-code runs of about 5 us side by side at each corner and a search of about 2 us at tt, drift about 50 runs of about 1 us, powerup 5 of 6.8 us and the model bench 10 of about 1.1 us.

The clean-clone run of `.ci/run` on commit ad56737, the circuit that ships (HOME empty, CI=true, a copy of shared beside it, alone on a machine of 8 cores), took 70.1 minutes of wall time and 481.4 CPU-minutes. The 397 tests passed. Its spec check of `signoff/quorx.toml` took 62 minutes (3701 s): SIGNOFF OPEN with rs_ratio_drift alone failing (pending), the three faults caught. quorx_mirror, quorx_tcap and quorx_trig passed (SIGNOFF PASS), the trigger's window bench at fast among them. The clean-clone run of commit 164ebe6, with gear integration, the shift stages and the trim search at every corner, had taken 104.2 minutes and 739.4 CPU-minutes, and CI stopped its own run of that commit at 7200 s. A clean-clone run of commit 182ff12, which read the long-run rows from the powerup run, took 75.5 minutes and 505.7 CPU-minutes and missed settle_fine_long at fast (doc/notes/ci-time-limit.md).

The levers measured on the way are in `signoff/pending` (ci_budget) and doc/notes/ci-time-limit.md, doc/notes/start-delay-counter.md, doc/notes/merged-fingers.md and doc/notes/trim-steps.md. `.ci/run` prints the wall and CPU time of its run on its last line.

## Notes

Design failures met on the way, with cause and fix, are in `doc/notes/`. The reviews of the plan and of the circuits, and the runs that cover each finding, are in `doc/design_review.rst`.
