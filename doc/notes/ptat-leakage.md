# The stopped PTAT share leaked 60% of its current at 125 C

At the fast corner (ff, 1.32 V, 125 C) the PTAT node across R_P sat at 48 mV while EN was low, 60% of its running value, so the start-up figure of the share read zero.

Cause: the eight 10u/1u units of the beta multiplier stay connected between the mirror gate (held at VDD while stopped) and R_P. With their gates at ground they still leak about 1.4 uA at ff and 125 C.

Fix: an NMOS holds the top of R_P at ground while RUN is low, so the leakage goes to ground without crossing R_P, and the share starts from zero at every corner. The leakage itself is still part of the EN-low supply current at the fast corner.
