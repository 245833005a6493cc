# The operating point failed at sf, -40 C and 1.08 V

With the `.ic` gone from the fixture, drift at the sf corner stopped at its -40 C, 1.08 V point: gmin stepping, source stepping and the transient operating point all failed, with "trouble with node vref", and later with the amplifier's bias node. The same deck passed at the other corners.

Cause: not found. The amplifier's megohm bias string and its 30 um input pair on the 10 kOhm reference are the nodes named, as in the first cut (operating-point.md, simulator-timestep.md).

Fix: rshunt=1e11 (from 1e12) in the simulator options of every configuration, which let the failing deck find its operating point. It puts 10 pA per volt on every node, against the 0.4 uA that discharges the slowest node (the divider's hold node).

## Again with the redrawn trigger

With the series steering pairs and the larger phase drivers drawn, drift at sf stopped at its 27 C, 1.08 V point in the same way (true gmin stepping, source stepping and the transient operating point failed, "trouble with node vref"), while the other four corners ran through. Operating-point-only runs of that deck (the same netlist, transient cut to 3 ns) converged with rshunt at 1e10 and at 1e12 but not at 1e11, and rshunt at 1e10 then failed on three code-search decks of fs, so the shunt value only moves the failure around. Adding gmin=1e-11, or .optran with a 200 ns ramp, did not help.

Fix: the option noopiter in signoff/quorx.toml, which skips the first plain Newton iteration of the operating point and goes straight to gmin stepping. With it, every one of 63 drift decks of the five corners (the deck that failed, the other code-search and grid decks of that run, and the nine grid points of sf) and the osc and trig decks converged with no stepping failure printed. The option changes how ngspice searches for the operating point, not the circuit equations that it solves; the operating points of the two routes were not compared node by node. The three analog configurations keep their options, which have not failed.
