Trim procedure
==============

Each part is trimmed once, at 27 C and 1.2 V with VREF at 0.4 V, by writing a 7-bit code into the
chip's trim register, which drives TRIM6..TRIM0. After trim the frequency holds within 4% over
1.08 to 1.32 V and -40 to 125 C at every process corner, at a steady supply (row freq_deviation).

Trim law
--------

The code sets the converter's resistor to 118 + code units and the window current to 120 + code
steps, so by design the period would grow in proportion to 120 + code. The transistors give a
steeper law. At 1.2 V and 27 C the tables of ``make model`` read the period at codes 0, 32, 64 and
127 as 0.568, 0.779, 1 and 1.407 of its value at code 64 (tt), where 120 + code would give 0.652,
0.826, 1 and 1.342. The five corners' tables lie within 1.2% of the tt law, so the procedure
uses that one:

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 32
     - 64
     - 127
   * - Period over code 64's
     - 0.5677
     - 0.7794
     - 1
     - 1.4072

Between the tabulated codes the period is taken as linear in the code. Code 0 runs about 76%
above code 64 and code 127 about 29% below it, which covers the untrimmed spread at the five
process corners. The cause of the curvature is not known yet (design review row 36).

A step is largest at a carry, and among the steps of one carry's class at its lowest or its
highest code. The trim bench reads both codes of each such step after it has settled, and every
step was below 1.5% at the five corners (README).

Procedure
---------

We count CLK against the tester's reference clock. A gate of 1 ms holds 16,000 periods, so one
count is 63 ppm, far below a trim step.

1. Ramp VDD with EN low and TRIM at 64, then raise EN.
2. Wait for READY. It rises 34 CLK cycles after EN, about 2.6 us, when every period is already
   within 0.5% of the settled one (rows ready_count and ready_after_settle).
3. Measure f\ :sub:`64` over the gate.
4. Compute the period ratio r = f\ :sub:`64` / 16 MHz, find the code whose ratio in the table
   above is r, linearly between the two tabulated codes around it, and round it and clamp it to
   0 to 127. At every corner this first code lies within one of the code nearest 16 MHz
   (``tests/test_trim_law.py`` applies it to the five tables).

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
trim bench, ``benches/trim.py``, also judges the range and the step of the trim, so it holds the
codes of the carry steps and then the five codes around the one that they predict.

Expected error
--------------

The error after trim is the quantisation of the code, at most half the step at the chosen code,
plus the count resolution and the tester's reference.

.. list-table::
   :header-rows: 1

   * - Term
     - Bound
   * - Quantisation, half the measured step from code 64 to 65 at tt
     - 0.27%
   * - Quantisation, half the largest measured step (15 to 16 at tt)
     - 0.72%
   * - Count over 1 ms
     - 0.006%
   * - Reference of 100 ppm
     - 0.01%

The row freq_trimmed allows 1.5%. The trim bench chose code 65 at tt and read 15.99 MHz, with a
step of 0.53% from code 64 to 65 and its largest step of 1.44% from code 15 to 16 (``signoff sim
trim --corner tt`` on commit 0ec49fa, drawn core, before the converter's compensation).

Check
-----

After the code is written to the trim register, the part is powered down and up again, enabled at
the written code, and measured once more after READY at 27 C and 1.2 V. It passes when the
frequency is within 0.75% of 16 MHz, which is half the largest step plus the count and reference
terms. A part that reads outside that band is trimmed again from step 1.
