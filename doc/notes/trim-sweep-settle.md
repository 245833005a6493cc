# The trim sweep read the small bits backwards after the redraw

With the steering pairs redrawn (doc/notes/small-bit-steering.md), the trim bench at tt (`signoff sim signoff/quorx.toml trim --corner tt`) still read a largest step of 2.47%, from code 3 to 4, with steps backwards from 1 to 2 and 2 to 3, and at slow 2.98% from 15 to 16 with a step backwards from 14 to 15. Settled single-code runs of drift at the same codes read steps of -1.07%, -1.02% and -1.11% from code 1 to 4 at tt, and -0.99% and -0.75% from 14 to 16 at slow: the circuit was monotonic and the sweep was not.

Cause: the sweep measured the first whole core period after each code change, and that period is disturbed by the change itself. A sweep over codes 0 to 8 at tt (a scratch copy of the trim bench, `signoff sim` at tt) read, against the single-code runs at codes 1 to 4:

| core periods dropped after a change | error at codes 1 to 4 | steps from code 0 to 4 |
|---|---|---|
| 0 (the bench as it was) | -0.34, +0.87, +2.13, +0.81% | -1.40, +0.13, +0.22, -2.39% |
| 1 | +0.36, +0.56, +0.46, +0.46% | -0.70, -0.88, -1.10, -1.11% |
| 2 | +0.33, +0.32, +0.22, +0.34% | -0.72, -1.09, -1.11, -0.99% |
| 4 | +0.19, +0.15, +0.11, +0.22% | -0.84, -1.12, -1.04, -1.00% |

The first period carries the kick of the code switches' gates into N1's source; what is left after it is a slow lag of 0.1 to 0.6% that shrinks with every period dropped, most likely the converter following its new resistor.

Fix: the sweep drops one core period after each change (settle 1), and its windows are sized with a margin of 1.25 in place of 1.35, since the longest core period of the drawn core's sweeps (CI run and these runs, five corners) is 1.16 times the expected one. A code then takes 3.75 expected core periods in place of 2.7, so the sweep costs about 1.4 times as much. Its absolute figures still read 0.4 to 0.6% above settled runs, more than the 0.2% that the trim agreement asks, which signoff/pending lists; dropping four periods would bring it near 0.2% at 2.2 times the cost.

## The lag is the converter's, and an upward and a downward sweep cancel it

A probe run at tt (a scratch bench, `signoff sim` on the drawn core, code 64 from the start, code 65 from 1.4 us) saved the core node with VR, VBP and VBC. After the change VR rose from 392.7 to 394.3 mV, since the master's current had not yet followed the larger resistor, came back through an undershoot to 392.4 mV and settled near 1.7 us, about 300 ns after the change; the converter's crossover is near 2 MHz. The core period followed it: of the 0.55% step, 0.16% was still missing in the first and second whole periods, 0.09% in the third, and the period undershot by 0.05% in the sixth to eighth. A second probe run saved VCAP: two whole periods after the change its peak-to-peak window was 0.12% above its settled value while VR, and so I_B, was 0.41% above, so the window followed I_B only in part and the period does not cancel the converter's lag. Which part of the window does not follow I_B was not run.

Holding each code until the converter has settled would take about ten core periods a code, three times the sweep's length. The sweep instead runs twice, upwards and downwards, in two transients side by side: after a change the lag pulls each reading towards the code before it, which lies below in one transient and above in the other, so the mean of the two periods cancels it to first order. A code at either end is the first of one transient and follows start-up, not a change, so it is read from that transient alone.

A scratch sweep of codes 0 to 8 at tt (both directions, one period dropped, against settled single-code runs of 16 periods after 1.5 us):

| code | upward | downward | mean of the periods |
|---|---|---|---|
| 2 | +0.556% | -0.413% | +0.069% |
| 4 | +0.597% | -0.389% | +0.101% |

The sweep costs twice the CPU time and the same wall time. `make trim-check` compares it with settled runs at every corner; its result is in the README.

## The code changes follow the core edges

To cut the cost of CI (doc/notes/ci-time-limit.md), the sweep's code changes are no longer fixed in time. A counter in XSPICE gates, clocked by the core node, changes the code right after a rising edge once the code has been held for its periods; the period that starts at the change carries the kick and is dropped, and the last period of the hold is measured. Before, the change fell anywhere in a period, that cut period and one whole period were dropped, and the windows carried a margin of 1.25; the measured period began between one and two periods after the change.

With every code held for two periods (one dropped), a sweep took 9.0 us at tt and 9.8 us at slow in place of 16 us, and each core period cost the simulator the same number of time points whether it carried a change or not (358 at tt). `make trim-check` on those sweeps (`TABLES` from `signoff sim trim` at the five corners, commit under test) read the chosen code and codes 32, 64 and 96 within 0.12% of the settled runs at every corner, but missed 0.2% at code 1, where the largest step lies at three corners: 0.212% at tt, 0.297% at slow and 0.229% at fs (0.164% at sf; fast's largest step, 31 to 32, was within 0.12%). The swept largest step read 0.2 to 0.27 points above the settled one there. At code 1 a core period is about 18 ns against the converter's lag of about 300 ns, and the step is the sweep's largest in relative terms, so one period is too short to settle; the mean of the two directions is left 0.1 to 0.3% off.

Fix: a code below 32 is held for three periods, two dropped, so its measured period begins two periods after the change, later than in the fixed-time sweep that met 0.2% (its worst was 0.186%). The codes from 32 keep two periods. A sweep is about 10 us, and its CPU time about 0.65 of the fixed-time sweep's. `make trim-check` on the sweeps of the CI run checks it; its result is in the README.
