# Transients stopped with "timestep too small" on VREF

After the operating point was fixed, single runs of trim and drift still stopped at random points with "Timestep too small ... trouble with node vref" (trim at tt, sf and fast, drift at fast and sf in the first CI run). The same deck passed with any small change of the options (a 0.2 ns step, gmin, abstol, trtol, chgtol or vntol), and a change that passed one deck could fail another (gmin=1e-15 passed the five first failures and failed a new one at the fast corner).

Cause: not found. The node named is VREF, the gate of the OTA's 30 um input device behind 10 kOhm and 1 pF. The failures look like the step-size control losing its way, not like a circuit event.

Fix: trtol=1 (from the default 7) in the simulator options of signoff/quorx.toml, which tightens the truncation-error control for every run. It passed every failing deck found so far. It costs about 30% more CPU time.
