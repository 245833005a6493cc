# RUN dipped when EN fell in a low phase

The first RUN gate took the toggle flop's master in place of the synchronised enable. The master still holds 0 while TRIG is high after CLK falls, so RUN glitched low about 0.4 ns after EN fell in a low phase, and the core could stop mid-ramp.

Fix: RUN is a four-input gate of EN, the synchronised enable, the toggle master and CLK. The div bench also prints the lowest RUN level while RUN must be high (run_min_pct) and the highest CLK level while stopped (clk_idle_pct), because its largest-stop figure alone had hidden the glitch, and it sets trtol=1 so the edge delays do not move with the time step.
