Quorx datasheet
===============

Quorx is a 16 MHz relaxation oscillator for IHP SG13G2 that clocks a chip's always-on domain
before any PLL locks. A 0.4 V reference across a trimmed rppd resistor sets a current that charges
a MIM capacitor between the two thresholds of a current-controlled-hysteresis trigger. The
hysteresis is a copy of the same current through a matched rppd string, so the period depends on a
resistor, a capacitor and mirror ratios, and to first order on no threshold voltage. The core runs
at 32 MHz and a divider gives CLK with a 50% duty cycle. READY tells the always-on domain when the
clock has settled.

After one trim at 27 C and 1.2 V (doc/trim.rst), CLK holds 16 MHz within 4% over 1.08 to 1.32 V
and -40 to 125 C at every process corner, at a steady supply. While VDD moves with EN high, CLK
leaves the 4% band until the converter has settled again.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.4 V from the chip's bandgap buffer (characterised through 10 kOhm and 1 pF)
   * - EN
     - input
     - enable, active high. EN must stay low until VDD is in range.
   * - TRIM6..TRIM0
     - input
     - binary trim code. 64 gives the untrimmed frequency, and higher codes are slower.
   * - CLK
     - output
     - 16 MHz into the clock-tree root (characterised with an sg13g2_buf_8 input and 50 fF)
   * - READY
     - output
     - high from the 34th rising CLK edge after EN, low as soon as EN falls

Operation
---------

With EN low the bank is parked, the capacitor is reset and CLK and READY are low. The stop current
is the row en_low_current below. When EN rises, the bias and the bank start within about 0.2 us,
the divider holds CLK for sixteen core periods while the converter settles, and the first CLK
edge follows (row startup). Every CLK period is within 0.5% of the settled one by the time given in
row settle, and within 0.05% of its final value by the time given in row settle_fine. When EN rises
only 1 us after the supply has ramped up, the bank starts further from its bias and the fine settling
takes longer: 0.75 to 0.79 us from EN at tt, slow, sf and fs, and 1.04 us at fast (powerup bench on
the drawn core, in the run that ``results.rst`` names; no row limits it). READY passes EN's release through two flops on CLK and rises after 32 more cycles, so it
rises 33 periods (about 2.1 us) after the first CLK edge, well after the clock has settled (rows
ready_after_settle and ready_error).

EN is sampled on the core, so CLK never gives a short pulse. When EN falls in a high phase of CLK, the phase finishes, and when it falls in a low phase, one more whole period comes out. CLK then stays low. READY falls at once. The part can be
enabled again at any time, and READY counts again from zero.

Characterisation
----------------

Every row of the specification and every own row of the project is judged by ``signoff run
signoff/quorx.toml`` at five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - rppd, MIM
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 125 C
     - bcs
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical

The transistor figures come from the drawn core: quorx_trig, quorx_tcap and quorx_mirror are
extracted from their layouts (capacitance only), and quorx_ota, quorx_vi and quorx_div are
schematics with estimated wire loads. signoff calls such a mixed run "on the schematic". The trim
and drift rows are taken at 27 C and 1.2 V, where the part is trimmed, and drift then runs 1.08 to
1.32 V at -40, 27 and 125 C. freq_sigma comes from 30 fixed-seed mismatch samples at tt. READY is
the RTL of ``rtl/quorx_ready.sv``, run in Icarus inside the ngspice runs, and its current comes from
its gates, synthesised to the kit's cells and simulated on a copy of each run's CLK. The logic and flow rows
come from Icarus and the OpenROAD flow. The model row compares the real-number model with the
transistors at two points of each corner off the model's tables. In CI its bench takes the
committed tables of ``model/tables/``, and ``make model`` writes them (Model section).

.. include:: results.rst

Rows that are not met are listed, with their best figures, in ``signoff/pending``. rs_ratio_drift
is a block row of the project, whose effect on the frequency is carried in full by
freq_deviation. The stretch rows gate nothing.

Supply current
--------------

The running current at 1.2 V, 27 C and code 64 is the row supply_current (typical). It is the IP's
own current with READY high: the analog blocks and the divider, whose CLK driver charges the
clock-tree root's input and its wire, and READY's gates, whose clock is held once READY is set. The
clock-tree root itself is not counted. While READY counts its 32 cycles after EN, the gates draw
about 3.5 uA more at tt (row supply_counting). A part trimmed to a low code draws more, because the
resistor-defined currents scale as 1 / (118 + code). The highest current seen over conditions was
86.2 uA, at ss, -40 C and 1.32 V with bcs passives (crossings run of commit b3a5ecf, before the
IP's own current was separated from the root's, which draws about 0.8 uA), so 90 uA is the maximum
over conditions at a steady supply. After a change of VDD with EN high the current rises well above
it for a while. The stop current with EN low is the row en_low_current, highest at fast (leakage at
125 C), and READY's gates add their leakage to it.

.. include:: supply.rst

Curves
------

.. image:: plots/freq_temp.png

CLK against temperature at 1.08, 1.2 and 1.32 V, each corner at its own trim code from drift's
search at 27 C and 1.2 V. The lines come from the model (``model/quorx.sv`` with the corner's
table), and the dots are the transistor runs of the drift bench. The grey band is 16 MHz within 4%.

.. image:: plots/trim_law.png

CLK against trim code at 27 C and 1.2 V, at the codes of the carry steps that the trim bench holds (transistors), at each of the five corners, from the run that ``results.rst`` names. The period follows the trim law of doc/trim.rst.

.. image:: plots/startup.png

Power-up at tt from the powerup bench (transistors with the READY logic): VDD ramps from 0 in 2 us
with EN low, EN rises at 3 us, CLK starts and READY rises on the 34th CLK edge.

The plots and ``results.rst`` are written by ``doc/plots.py`` from the build folder of the signoff
run that ``results.rst`` names.

Noise and jitter
----------------

Period jitter has not been simulated. ngspice has no periodic noise analysis and its devices are
silent in a transient, so any jitter figure would be an estimate from .noise, and none is given.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Source
   * - quorx_trig
     - 107.45 x 63.60 um
     - 6834 um2
     - drawn (layout/quorx_trig.py)
   * - quorx_tcap
     - 59.40 x 67.20 um
     - 3992 um2
     - drawn (layout/quorx_tcap.py)
   * - quorx_mirror
     - 73.80 x 41.30 um
     - 3048 um2
     - drawn (layout/quorx_mirror.py)
   * - quorx_ready
     - 95 x 95 um die, 60 x 60 um core
     - 3375 um2 of core, 602 um2 of cells
     - routed by the OpenROAD flow (flow/flow.py)

The three drawn cells add up to 13874 um2. The converter (quorx_ota, quorx_vi), the divider and the
top-level wiring are not drawn, so the area of the whole core is not known yet.

.. image:: quorx_trig.png
.. image:: quorx_tcap.png
.. image:: quorx_mirror.png
.. image:: quorx_ready.png

Model
-----

``model/quorx.sv`` is a real-number SystemVerilog model with the ports of the IP and the supply
and temperature as real inputs (model/README.md). It times CLK from a table of its corner in
``model/tables/``, which ``make model`` writes from transistor runs of the drawn core, and READY
comes from the same RTL as the silicon. The model bench compares it with the transistors at points
off the tables in supply, temperature and code (row model_period, at most 2%).

.. list-table::
   :header-rows: 1

   * - Corner
     - Period error at 1.14 V, -7 C, code 96
     - Period error at 1.26 V, 76 C, code 20
     - period_error_pct
   * - tt
     - -0.30%
     - +0.15%
     - 0.30
   * - slow
     - -0.13%
     - +0.43%
     - 0.43
   * - fast
     - -0.45%
     - -0.50%
     - 0.50
   * - sf
     - -0.22%
     - +0.35%
     - 0.35
   * - fs
     - -0.41%
     - -0.21%
     - 0.41

These come from ``make model`` on commit 4c63d22, which wrote the committed tables of
``model/tables/`` from the circuit that ships and checked them at the two points of each corner.
The clean-clone CI run checks the same tables (README). Transistors and model are compared on the
settled period, and the start-up is within 1.1 to 2.8% of the transistors at the same points. After
a stop the model restarts with the start-up of its table times the table's restart ratio
(model/README.md).
