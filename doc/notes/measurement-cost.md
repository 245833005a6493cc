# A trim sweep on CLK periods needed 44 us of transient

The first trim command dropped one CLK period and measured two at each of the 128 codes, with a 30% margin, so one sweep was 44 us of whole-oscillator transient, about 30 CPU-minutes a corner.

Cause: the whole oscillator costs about 40 CPU-seconds a microsecond, and a CLK period is two core periods.

Fix: the trim and drift commands read the core node (xdut.trig, one rising edge a core period) and report CLK as half its frequency, which the divider makes exactly. Each code is measured over the first whole core period after the change, and the period that the change cuts is dropped. A sweep is now about 11 us. The first sweep on the core started at 0.6 us after EN, which read code 0 about 2% high because the converter had not settled at the highest current. The start is now 1 us. On the earlier netlist, single-code runs at code 0 read the same frequency with a 1 us and a 2 us start. The whole oscillator still exceeds the 4 CPU-minute budget of the plan for trim and drift, which the README records.
