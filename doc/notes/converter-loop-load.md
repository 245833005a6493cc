# Converter loop gain with the bank on both sides of the break

The converter's loop runs from VBP through the master of quorx_mirror into R(code) at VR, and back through the OTA to VBP. VBP carries the gate of every source in the bank, about 2.3 pF at every corner (read as the bank's input admittance between 1 kHz and 10 MHz), against a Miller capacitor of 3 pF. The old loop bench broke the loop at VBP with a 1 GH inductor and a 1 F capacitor and put the bank on the injected side only, so the OTA drove no load and the bank's pole was missing from the loop gain.

## Bench

benches/loop.sp now measures the loop by Middlebrook's double injection at VBP. Each code (0 and 127) has two copies of quorx_vi and quorx_mirror, terminated alike, in the same deck:

- a voltage source in series between the OTA output and the bank, which gives Tv = -v(OTA)/v(bank);
- a current source into the joined node between two 0 V sensing sources, which gives Ti = -i(out of the OTA)/i(into the bank).

Both sources are zero at DC, so the four copies sit at the closed loop's own operating point. The deck writes Tv and Ti (complex) with wrdata, and benches/loop_post.py forms T = (Tv Ti - 1)/(Tv + Ti + 2), the first unity crossing of |T| and the phase margin there, with pm_deg the worse of the two codes. The post fails on a missing or garbled file, on a loop gain that never falls to 1 and on a DC loop gain that is not a negative feedback above 1. tests/test_loop.py recovers the closed-form margin of two-pole and three-pole loops from Tv and Ti built with source-to-load ratios of 100, 0.01 and a capacitive one.

## What it read on the old circuit

Commit ce9fb05 (new bench, OTA as before), `signoff sim signoff/quorx.toml loop --samples 0`, schematic OTA and converter with the extracted bank:

| corner | pm0_deg | pm127_deg | ugf0_mhz | ugf127_mhz |
|---|---|---|---|---|
| tt | 54.1 | 42.9 | 1.75 | 2.18 |
| slow | 58.2 | 46.2 | 1.82 | 2.31 |
| fast | 46.4 | 36.0 | 1.52 | 1.85 |
| sf | 54.0 | 42.4 | 1.81 | 2.25 |
| fs | 54.3 | 43.3 | 1.70 | 2.11 |

The old bench had reported 77.5 deg at tt. The design review's figures with a copy of the bank on the amplifier side (42.3 deg at tt, 45.6 at slow, 35.4 at fast code 127 and 45.6 at fast code 0) agree with these within 1 deg. As a second check, a scratch deck of the old break with a replica bank on the OTA output (its VR held at 0.4 V) read the loop phase within 0.6 deg of the double injection at tt and fast from 0.1 to 10 MHz. The residue is the replica's VR, which is held by a source where the real master sees R(code).

## Why the margin was low

Splitting the loop at tt (bank driven from an ideal VBP, OTA loaded by a replica bank) showed three lags at the 2 MHz crossover beyond the Miller integrator:

- the first stage's mirror node, two 1u/16u NMOS gates at 3.7 uS, put a pole-zero doublet near 2.3 and 4.6 MHz (about 17 deg);
- the bank's 2.3 pF load pole near 3 MHz, only partly cancelled by the nulling zero;
- the VR pole, R(code) against the 30u/2u input gate, 10 deg at code 127.

Code 127 is the worse code everywhere, because its larger R raises both the master's gain and the VR pole's lag. doc/notes/converter-mirror-pole.md and doc/notes/converter-nulling-zero.md give the fix.
