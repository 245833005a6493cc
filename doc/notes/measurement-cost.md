# A trim sweep on CLK periods needed 44 us of transient

The first trim command dropped one CLK period and measured two at each of the 128 codes, with a 30% margin, so one sweep was 44 us of whole-oscillator transient, about 30 CPU-minutes a corner.

Cause: the whole oscillator costs about 40 CPU-seconds a microsecond, and a CLK period is two core periods.

Fix: the trim and drift commands read the core node (xdut.trig, one rising edge a core period) and report CLK as half its frequency, which the divider makes exactly. Each code is measured over the first whole core period after the change, and the period that the change cuts is dropped. A sweep is now about 11 us. The first sweep on the core started 0.6 us after EN. On the earlier netlist, a single-code run at code 0 read 2.3% high after 0.5 us, because the converter had not settled at its highest current, and the same frequency after 1 us as after 2 us. The start is now 1 us. The whole oscillator still exceeds the 4 CPU-minute budget of the plan for trim and drift, which the README records.
