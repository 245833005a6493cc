# The window testbench could not see a failed operating point

The first version of benches/quorx_trig_window.sp ran `op` in its control block and stopped when the current plot was still `const`, meaning that no operating point had been found. A small deck with two conflicting voltage sources showed that this test never fires: ngspice creates the plot `op1` even when every method fails, and when gmin and source stepping fail it falls back to a transient operating point, reports "Transient op finished successfully" as a note and carries on.

Cause: ngspice gives a control block no flag for the way its operating point was found, and the transient fallback cannot be turned off from a deck (the `optran` command only changes its step and length).

Fix: the testbench holds the enable low for the first 20 ns and measures the peak-to-peak drift of VBP, VR, IB, PHI, N1's source and the PTAT diode over that time. A DC solution stays put, so a drift above 1 mV fails the run with `window_error`. On the schematic the largest drift is 0.6 nV at tt. The transient is also checked to reach its end. Every drift measure starts at 1 V and both trip measures at -1, so a measure that fails cannot leave a stale value from the line before and fails the run instead.
