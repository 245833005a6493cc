# Trim bench on the carry steps

## Failure

The sequenced sweep of all 128 codes (two transients of about 10 us at every corner) was the
largest single cost of CI, about 45% of a clean-clone run, and its reading of a step rested on
the mean of an upward and a downward transient, which cancels the converter's lag only where
the steps on both sides of a code are equal. At a carry they are not.

## Fix

A step is largest where the code's weight changes most, at a carry, and within the steps of
one carry's class at its lowest or its highest code. CI's trim bench holds only the codes of
those steps, 24 codes: both codes of the carry into every bit at the low end (0 to 1, 1 to 2,
3 to 4, 7 to 8, 15 to 16, 31 to 32, 63 to 64) and at the high end (95 to 96, 111 to 112, 119 to
120, 123 to 124, 125 to 126, 126 to 127). They run as two transients side by side, codes up to
64 and codes above, each code held until it has settled and read from its last two core periods
before the next change. A code next to the one before is held 0.25 us, one reached by a jump of
n codes 0.25 (1 + ln(n) / 2) us, because the converter settles exponentially. A third
transient then holds the code that the step codes predict for 16 MHz, with two codes on each
side, and the nearest of them is the trimmed code. `make trim-sweep` still sweeps every code
at the five corners.

## Runs

`signoff sim trim --corner tt` on commit 0ec49fa (the converter before its compensation for the
bank): 15.992 MHz at code 65, untrimmed 16.080 MHz, 11.431 to 28.338 MHz over the range, and
the largest step 1.437% from code 15 to 16. The steps read 1.16% (0 to 1), 1.11% (1 to 2),
1.15% (3 to 4), 1.22% (7 to 8), 1.44% (15 to 16), 1.37% (31 to 32), 1.02% (63 to 64), 0.92%
(95 to 96) and under 0.8% above. The transients held 5.25, 4.32 and 2.10 us of simulated time,
11.7 us against 20 us for the two sequenced sweeps.

The sequenced sweep of commit 4f06673 read its largest step at tt as 1.10% from code 4 to 5, and
the mean of its two directions read 15 to 16 lower than the held codes do, because the lag that
the mean removes is not the same on both sides of a carry.

On that converter the period still rings after a jump (+0.8% and then -0.15% two periods later
after the jump to code 111), and after a one-code step the last periods before the change
converge to about 0.02% of each other. The search's first code (held from EN) and the same code
held after a one-code step agree within 0.07% (code 63, 16.255 and 16.245 MHz).

`make trim-sweep` on commit f43b0e0 (compensated converter) put the largest step of the full
sweep at 0 to 1 at tt, slow, sf and fs and at 31 to 32 at fast (1.21 to 1.34%), both among the
held steps (README).
