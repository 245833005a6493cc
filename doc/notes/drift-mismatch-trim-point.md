# The mismatch run of drift trimmed at the corner's own point

`make drift-mismatch` on commit 8ff8858 ran drift at the fast corner with 10 mismatch samples. Its code searches ran at 125 C and 1.32 V, not at the 27 C and 1.2 V of the specification's trim, so the deviations that it printed (up to -4.23% at -40 C and 1.08 V) were measured from a trim at 125 C.

Cause: `signoff sim --samples N` runs each sample at the corner's own supply and temperature; the row's trim point applies only where `--at` names it, and the target did not.

Fix: the target passes `--at temp=27 --at vdd=1.2`. Taken against each sample's own 27 C, 1.2 V grid point, the first run read 1.34 to 3.02%, against 1.74% without mismatch. The fixed target, run in full on commit 758a41f, trimmed the samples at codes 76 to 81 and read 1.32 to 3.02% (README), so re-referencing had given nearly the same spread.
