# CLK pulsed while VDD ramped with EN low

With VDD ramped from 0 to 1.2 V in 2 us and EN held low, CLK rose near 0.6 V of supply and stayed high for 398 ns, and the core ran meanwhile. Every bench hid this behind an `.ic` on the divider's flops.

Cause: the synchroniser and toggle flops have no defined state at power-up, and RUN is high while either of them holds a 1. The synchronous stop then needs TRIG edges to clear them, so the core starts and CLK can pulse.

Fix: a long-stop clear in quorx_div. A hold node follows EN up within a few nanoseconds and down through a long NMOS into 0.3 pF, so CLR is asserted only once EN has been low for about 0.4 us, far longer than a stop takes (at most 1.5 CLK periods). By then the flops are cleared and the core is still, so CLR never races a TRIG edge. At power-up the hold node starts at ground, so CLR holds the flops cleared from the start. The `.ic` is gone from every bench, and the powerup bench ramps VDD with EN low and counts CLK edges.
