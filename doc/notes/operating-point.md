# The whole-oscillator operating point failed at the slow corner

With EN low at time zero, ngspice found no operating point at ss, 1.08 V, -40 C (gmin and source stepping and the transient operating point all failed), and one run at tt stopped with "timestep too small" on VREF.

Cause: the divider's flops have no defined DC state while TRIG is still, so the solver looked for a balanced latch, and the converter's megohm bias string ran its rppd units far outside their model range on the way. At tt the solver settled on such a balanced state, which only happened to start.

Fix: the testbench fixture sets the flops' power-up state with .ic (cleared, as the chip's power-on reset leaves EN low), and the simulator options add rshunt=1e12 (1 pA at 1.2 V on each node). The slow corner now starts in 0.29 us. A supply ramp with EN held low is still to be run.
