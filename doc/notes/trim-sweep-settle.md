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
