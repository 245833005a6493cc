# The frequency rose with the supply at slow: the phase chain's wiring

In the clean-clone CI run with the drawn core (R_P 47 kOhm), drift at the slow corner read -4.1% and +2.4% at 1.08 and 1.32 V at 27 C and -4.9% at 125 C and 1.08 V, so freq_deviation was missed (4.92%). The supply slope grew as the NMOS devices got slower (tt -1.8% and +0.8%, sf -2.3% and +1.0%, fast -0.6% and 0.0%).

## Runs

Each run below is the trig bench's real-ramp copy alone (the bank from its own converter and mirror, the drawn trigger, capacitor and mirror as extracted for that run, 3 us), run by hand with ngspice at ss, wcs passives and -40 C, at 1.08 and 1.32 V. The figure is the change of the core frequency from 1.08 to 1.32 V. Variants were made by editing the extracted netlist.

| variant | core MHz at 1.08 V | change to 1.32 V |
|---|---|---|
| drawn core of the CI run | 28.36 | +5.92% |
| charge source's cascodes removed (headroom at ICH) | 28.53 | +6.32% |
| wiring on phi_n and phib_n removed | 30.46 | +3.96% |
| wiring on phi_n, phib_n, PHI and PHIB removed | 30.27 | +1.11% |
| phi_n and phib_n wiring removed, xi1 twice, xi2 and xi3 three times as wide | 29.99 | +1.96% |
| the same with xi2 and xi3 five times as wide | 29.76 | +1.57% |
| the same as the third-last row with xi0 twice as wide | 30.06 | +1.79% |
| redrawn: series steering pairs, larger phase drivers, chain drawn as a mirror | 28.61 | +3.09% |
| redrawn, with phi_n, phib_n, PHI and PHIB kept two tracks from their neighbours | 28.76 | +2.57% |
| the last, with one I3 unit in place of two | 26.19 | +1.89% |

A run of the same deck that saved every node of the phase chain (0.02 ns steps) timed the chain from I3 at half supply to PHI at half supply: 0.82 ns at 1.08 V and 0.53 ns at 1.32 V on the high trip, 1.33 and 0.91 ns on the low trip.

## Cause

The headroom of the charge source was the first suspect (its cascode keeps 0.03 to 0.2 V at 1.08 V at ss), but removing that cascode did not lower the slope. The slope is the delay of the CMOS phase chain from I3 to PHI, which adds to every trip: the capacitor runs past the threshold for that time, and back. In the drawn trigger the chain's nets carried 11 to 15 fF (phi_n, phib_n) and 31 to 35 fF (PHI, PHIB, with 7.6 fF between the two, which swing in opposite directions) of wiring, against drivers of 0.5u to 2u. At ss and -40 C a gate's delay falls by about a third from 1.08 to 1.32 V, and the chain held about 1 ns of each trip.

## Fix

- xi1 1u/2u, xi2 and xi3 3u/6u in three fingers (PHI and PHIB drive about 60 fF each).
- The chain is drawn as a mirror about the gap between its PMOS and NMOS segments, with xi0 innermost and nearest N3; the floor's replica moved into the steering row to make room.
- phi_n, phib_n, PHI and PHIB get the spacing of the fast nodes in the trigger's channels.

On the redrawn trigger the nets carry 6.1 (phi_n), 7.7 (phib_n), 29.3 (PHI) and 29.7 fF (PHIB), and the slope of the bench above fell from 5.9% to 2.6%. A single I3 unit would have lowered it further, by trading the CMOS delay against the current-limited rise of I3, which grows with the supply, but it made the core 9% slower with a longer current-limited delay, and was not taken.

The trig bench on the drawing before this fix, at slow and 1.32 V, printed V_L above V_H: PHI had fallen again 2.5 ns after its rise on the 0.4 mV/ns slow ramp, and the bench had taken that fall for the low trip. The bench now takes V_L on the falling ramp only and prints ramp_chatter, 1 where PHI falls again on the rising ramp. On the redrawn trigger it prints 0 at slow at both 1.08 and 1.32 V (`signoff sim signoff/quorx.toml trig --corner slow --at vdd=1.08,1.32`), with a window of 109.0 and 108.1 mV and a core of 28.76 and 29.50 MHz.
