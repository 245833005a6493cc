Trim procedure
==============

Each part is trimmed once, at 27 C and 1.2 V with VREF at 0.4 V, by writing a 7-bit code into the
chip's trim register, which drives TRIM6..TRIM0. After trim the frequency holds within 4% over
1.08 to 1.32 V and -40 to 125 C at every process corner (row freq_deviation).

Trim law
--------

The code sets the converter's resistor to 118 + code units. The charging current falls as the code
rises and the window keeps its value, so the period grows in proportion to 118 + code:

.. math::

   f(\mathrm{code}) = f_{64} \, \frac{118 + 64}{118 + \mathrm{code}}

Code 0 runs about 54% above code 64 and code 127 about 26% below it, which covers the untrimmed
spread of 14.62 to 17.65 MHz at the five process corners. By design a step is 1 / (118 + code) of
the frequency, 0.85% at code 0 and 0.41% at code 127. The binary bits do not match exactly, so a
step across a carry can be larger. The largest step measured by the trim bench was 1.12 to 1.25%
at the five corners, and no step went backwards (clean-clone CI run of commit 3f0053a, drawn core).

Procedure
---------

We count CLK against the tester's reference clock. A gate of 1 ms holds 16,000 periods, so one
count is 63 ppm, far below a trim step.

1. Ramp VDD with EN low and TRIM at 64, then raise EN.
2. Wait for READY. It rises 34 CLK cycles after EN, about 2.6 us, when every period is already
   within 0.5% of the settled one (rows ready_count and ready_after_settle).
3. Measure f\ :sub:`64` over the gate.
4. Compute the first code from the trim law and clamp it to 0 to 127::

      code = round((118 + 64) * f64 / 16 MHz - 118)

5. Apply the code with EN held high and wait 10 us. The converter settles within about 0.3 us of a
   code change (doc/notes/trim-sweep-settle.md). Measure again.
6. From then on, take the next code from the two measurements nearest 16 MHz, on a straight line
   through their periods. Stop once the best code has been measured together with its neighbour on
   the far side of 16 MHz, so that the two bracket the target, and keep the code nearest 16 MHz.
   At code 0 or 127 the neighbour inside the range is enough.

Most parts need three or four measurements: code 64, the predicted code and one or two neighbours.
The search is limited to seven measurements. A part that has not bracketed 16 MHz by then is
rejected, because its trim law is broken.

``benches/drift.py`` runs exactly this search on the transistors at each corner before it measures
the drift over supply and temperature, and prints the number of runs that it took (``runs``). The
trim bench, ``benches/trim.py``, sweeps all 128 codes instead, because it judges the range and the
step of the trim as well as the chosen code.

Expected error
--------------

The error after trim is the quantisation of the code, at most half the step at the chosen code,
plus the count resolution and the tester's reference.

.. list-table::
   :header-rows: 1

   * - Term
     - Bound
   * - Quantisation, by design near code 64
     - 0.27%
   * - Quantisation, largest measured step
     - 0.63%
   * - Count over 1 ms
     - 0.006%
   * - Reference of 100 ppm
     - 0.01%

The row freq_trimmed allows 1.5%. The trim bench chose code 65 at tt and read 15.99 MHz (clean-clone
CI run of commit 3f0053a, drawn core).

Check
-----

After the code is written to the trim register, the part is powered down and up again, enabled at
the written code, and measured once more after READY at 27 C and 1.2 V. It passes when the
frequency is within 0.7% of 16 MHz, which is half the largest step plus the count and reference
terms. A part that reads outside that band is trimmed again from step 1.
