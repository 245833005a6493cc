# CI did not finish within its 120 minutes

The clean-clone CI run of commit c27f6d9 was stopped by CI's limit of 7200 s during `signoff run signoff/quorx.toml`, so nothing of it was recorded. The earlier lone run of commit 25859a1 had taken 96.9 minutes and 720.9 CPU-minutes; c27f6d9 added a longer powerup bench (6.8 us in place of 5 us at five corners), the READY logic in every run, the logic and flow benches and two faults.

Cause: the whole-circuit transients of the drawn core cost about 2.7 CPU-minutes a simulated microsecond (a drift run of 1.14 us took 185 s alone), and a CI run held about 310 us of them: trim 160 us (two sweeps of 16 us at each corner), drift 68 us, osc 49 us (35 runs), powerup 34 us. That is about 800 CPU-minutes, 100 minutes on 8 cores even when every core is busy. signoff dispatches the runs row by row: the trim bench at tt, drift at the five corners and the 30 osc samples come first, so the trim benches of the other four corners, the longest single runs, started only when drift had finished, about 45 minutes in.

Tried:

1. The simulator's relative tolerance. At 1e-3 in place of 1e-4, a drift run at tt (code 81, 125 C, 1.32 V) took 116 s in place of 185 s, and at three points (27 C and 1.2 V, 125 C and 1.32 V, -40 C and 1.08 V) every period read 0.14% short, the same at all three to 0.001%, so deviations and steps moved by less than 0.01%. But the first drift bench run at 1e-3 stopped with "Timestep too small" at 0.751 us (tt, code 65, 27 C, 1.32 V), every time it was run, with READY's d_cosim left out ("trouble with node vref") and with itl4=100. The same deck ran through with vntol=1e-5, abstol=1e-13, chgtol=1e-16, trtol=7, method=trap or reltol=3e-4, so, as before (doc/notes/simulator-timestep.md), one deck that passes says nothing of the next. At 3e-4 the runs took 142, 150 and 137 s in place of 180, 186 and 186 s at the three points and read 0.057, 0.064 and 0.016% short. ngspice already cuts trtol to 1 for every run that holds an XSPICE device, which every whole-circuit run does since the READY logic was added.
2. A bench that the trim sweep's code changes follow. The sweep's schedule had been fixed in time, so each code took 3.75 expected core periods (the period that the change cuts, one dropped, one measured, and a margin of 1.25 for a period up to 16% long at slow) and the run had to last for the slowest corner. The trim bench now drives the pins from a synchronous counter in XSPICE gates, clocked by the core node: the code changes right after a core edge once it has been held for two periods (three below code 32, doc/notes/trim-sweep-settle.md), the period that carries the change is dropped and the last is measured, and the run stops when the last code has been measured. A sweep takes about 10 us. A second d_cosim (Icarus) for the sequencer was tried first and cannot run beside READY's: libvvp holds one simulation a process, and ngspice stopped with a segmentation fault.
3. The model bench in CI on the committed tables. Writing a corner's table takes 12 transistor runs and its check 2 more, about 60 CPU-minutes a corner, which CI cannot hold (doc/design_review.rst row 30). CI now runs the check alone against the table in `model/tables/` (2 runs a corner), and `make model` writes the tables.

4. Drift's eight grid points run two at a time, so its twelve runs at each corner take the time of eight and the trim sweeps of the other corners can start sooner. The CPU time is the same.

Result: the clean-clone run of `.ci/run` on commit 4f06673 (items 2 to 4, relative tolerance 1e-4) met every row that it met before, with model_period now in CI (0.16 to 0.62%), caught its three faults and passed the three cell configurations, and took 128.0 minutes of wall time and 838.5 CPU-minutes, 117.8 minutes of it in signoff's spec check of quorx.toml and 6.7 in its faults. Its last 35 minutes shared the machine with reruns of 39 of its drift decks at 3e-4 and a trim check, which slowed it. Every trim sweep took about 58 minutes on the full machine, drift's 58 runs 4.7 minutes each and osc's 35 runs 5.7 minutes each.

Fix: items 2 to 4, and the relative tolerance at 3e-4 (item 1), which the 39 drift decks of that run (the five corners, search and grid points) ran through without a timestep failure. That is far short of the several hundred runs behind 1e-4, so a timestep failure in CI stays possible; signoff/pending keeps timestep_cause open. The run of the commit with 3e-4 was not run here.


## Again over 120 minutes

The clean-clone runs of commits f7de2a7 and 164ebe6 took 112 and 104 minutes on 8 cores (794 and 739 CPU-minutes), and CI stopped its run of 164ebe6 at 7200 s. The run folders of the clean-clone run of 164ebe6 give each bench's run times, summed over its corners: trim 195 minutes, osc 177 (35 runs, 30 of them mismatch samples), drift 161, powerup 76, osc_long 53, model 39, div 18. trim and drift run two transients side by side, so their CPU time is higher than that. A profile of the osc deck at tt (perf over 0.25 us of it) put 55% of the time in the PSP model's evaluation and 13% in the maths library under it, and ngspice's own counters put 253 of its 290 s in loading the matrix. The cost follows the MOS instances times the Newton iterations.

The osc deck at tt, one change at a time (ngspice's rusage, beside up to five other runs):

| Deck | Newton iterations | Time points | freq_mhz |
|---|---|---|---|
| as in CI (gear, reltol 3e-4, steps up to 300 ps) | 42154 | 12592 | 16.0824 |
| without READY's d_cosim | 42154 | 12592 | 16.0824 |
| trapezoidal | 34407 | 9966 | 16.0812 |
| trapezoidal, steps up to 600 ps | 30771 | 8386 | 16.0619 |
| trapezoidal, steps up to 1 ns | 30900 | 7984 | 16.0609 |
| trapezoidal, reltol 1e-3 | 26922 | 7652 | 16.0927 |
| without the d_cosim, trtol 7 | 31255 | 7985 | 16.1257 |
| trapezoidal, without the d_cosim, trtol 7 | 23922 | 6265 | none: the last periods scatter by more than 0.05% |
| trapezoidal, reltol 1e-4, steps up to 100 ps (reference) | 59164 | 20461 | 16.0783 |

ngspice holds trtol at 1 in a run with an XSPICE device, so trtol 7 only takes effect without READY's d_cosim, and there it moves the period by 0.27%. Every other figure of the osc bench (startup, settle, settle_fine, duty, first period) moved by less than 0.001 us or 0.02 points with trapezoidal integration. `signoff sim osc` at fast and slow with trapezoidal integration (the shift stages still in) read 17.952 and 14.385 MHz, against 17.962 and 14.381 MHz in the clean-clone run of 164ebe6.

Fix:

1. Trapezoidal integration in `signoff/quorx.toml` (the cell configurations keep gear).
2. The start delay as the four-bit counter again, with clocked keepers on the masters of its two synchronous bits, which also ends the window bench's timestep failure at fast (doc/notes/start-delay-counter.md). The osc netlist holds 425 MOS instances in place of 523.
3. The trim bench searches for the code at tt alone, where freq_trimmed is read. The other corners run the two held-code transients, which give every other trim row.

The clean-clone run of commit 182ff12 also read settle_fine_long and window_shift from the powerup run, which lasts 3.8 us from EN, in place of the osc_long bench's five runs of 3 us. It took 75.5 minutes and 505.7 CPU-minutes, and every row held as before except settle_fine_long, which read 1.04 us at fast against 0.9 us. After the supply ramp with EN low for 1 us, the converter starts further from its settled bias than with a steady supply (doc/notes/first-cycles.md), so the powerup run settles to 0.05% later: 0.76, 0.78, 1.04, 0.79 and 0.75 us at tt, slow, fast, sf and fs, against 0.65, 0.83, 0.76, 0.66 and 0.64 us in the osc bench. That is another start from the one that the osc bench's window reads, so osc_long is back, and the powerup bench prints its own figures (powerup_settle_fine_us and powerup_window_shift_pct) under no row.

Result: the clean-clone run of commit ad56737 (items 1 to 3, osc_long as before) took 70.1 minutes and 481.4 CPU-minutes on 8 cores, against 104.2 minutes and 739.4 CPU-minutes for commit 164ebe6. It was SIGNOFF OPEN with rs_ratio_drift alone failing (pending), caught the three faults, passed the three cell configurations, and read every row within 0.05 points of the run of 164ebe6 except model_period, en_low_current at fast and ready_error (README). That is still far over the 200 CPU-minutes that 2 cores can give in 120 minutes, so ci_budget stays in `signoff/pending`.

Not kept: steps up to 600 ps or 1 ns (every period 0.1% short, for 10% fewer iterations), reltol 1e-3 (the timestep failure of item 1 of the first section), trtol 7 without READY's d_cosim (0.27% off, and periods that scatter by more than settle_fine's 0.05%).
