# The trimmed frequency fell 10% from 27 to 125 C

The first complete CI run read a deviation of 12.3% at tt, 12.5% at slow and 12.6% at fs, worst at 125 C and 1.32 V. At tt the frequency was +6.5% at -40 C and -10.5% at 125 C (1.2 V).

Cause: the capacitor's swing is the static window plus the trigger's overshoot, about 37 mV of 155 mV at 27 C. The overshoot grows in proportion to absolute temperature (29, 37 and 45 mV at -40, 27 and 125 C on the core with an ideal bias), because the comparator's gm falls as 1/T and its internal swings grow as n kT/q. The rppd tc adds only about 1.2% at 125 C.

Attempts, each on the core with an ideal bias, codes 0, 64 and 127 and -40, 27 and 125 C:
1. The capacitor on N1's source at 0.3, 0.15 and 0.075 pF. Smaller values made the trim law more linear but slowed the trigger, and the temperature error stayed between -7% and -10% at 125 C.
2. The floor on V1 removed. No change in the temperature error.
3. Clamp and its copies twice as wide. No change.
4. An ideal PTAT current of 2 uA drawn from N1's source while charging, as a bench element. The frequency then moved -0.9% and -0.1% at -40 and 125 C.

Fix: attempt 4 as a circuit. A weak-inversion beta multiplier in quorx_trig (ratio 4, rppd R_P) sinks n Vt ln 4 / R_P out of N1's source while the capacitor charges and dumps it from VDD while it discharges. The window therefore shrinks in proportion to absolute temperature and cancels the growth of the overshoot. It has its own start-up (a weak pull-up on Y and a start device on the mirror gate) and stops with RUN. With 23 kOhm (2.2 uA) the drift command read 1.97% at tt, 2.23% at slow and 3.03% at fast. After P3 was moved to a single injection point the share overcompensated (tt +1.4% at 125 C and -2.2% at -40 C, fast +4.3% and -3.7%), so R_P is now 35 kOhm (about 1.4 uA), set between the tt, slow and fast tilts.

The supply sensitivity at 27 C (about -1.6% per 0.12 V) is not addressed by this share.

On the drawn core the share overcompensated again at cold. The first clean-clone CI run with the trigger, the capacitor and the mirror extracted read 4.37% at sf (at -40 C and 1.08 V, with -2.1% at -40 C and 1.2 V and +0.4% at 125 C and 1.2 V), 3.78% at tt and 3.02% at fast, because the trigger's overshoot had shrunk with the faster third stage. R_P is now 47 kOhm (about 1.05 uA).
