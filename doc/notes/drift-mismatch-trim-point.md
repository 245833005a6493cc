# The mismatch run of drift trimmed at the corner's own point

`make drift-mismatch` on commit 8ff8858 ran drift at the fast corner with 10 mismatch samples. Its code searches ran at 125 C and 1.32 V, not at the 27 C and 1.2 V of the specification's trim, so the deviations that it printed (up to -4.23% at -40 C and 1.08 V) were measured from a trim at 125 C.

Cause: `signoff sim --samples N` runs each sample at the corner's own supply and temperature; the row's trim point applies only where `--at` names it, and the target did not.

Fix: the target passes `--at temp=27 --at vdd=1.2`. A two-sample start of the fixed command wrote headers at 27 C and 1.2 V and was stopped; the ten-sample run has not been repeated. The README gives the run's figures taken against each sample's own 27 C, 1.2 V grid point: 1.34 to 3.02%, against 1.74% without mismatch.
