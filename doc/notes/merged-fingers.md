# Merged fingers change the extracted cells, so the core keeps Magic's netlist

Magic extracts every finger of the drawn cells as an instance of its own, because each finger is placed as its own PCell with ng=1. `layout/merge_fingers.py` writes a cell's extracted netlist with the parallel fingers of each device merged into one instance, and `make merged` builds the three cells under `build/merged/` from Magic's netlist of each cell's own configuration. Fingers merge when they have the same model, gate and bulk, the same pair of drain and source nets in either order, the same l, finger width and other parameters. By default w and ng are summed, as are ad, as, pd and ps with drain and source kept on their nets. With `MERGE=--copies` the merged instance keeps one finger's w and ng with m set to the number of fingers and each junction parameter averaged. Capacitors, resistors and single devices pass through unchanged.

| Cell | MOS instances from Magic | merged |
|---|---|---|
| quorx_mirror | 110 | 54 |
| quorx_trig | 109 | 80 |
| quorx_tcap | 7 | 7 |

Both forms pass LVS against the schematics, and both hold all of Magic's wiring capacitance. `signoff run --only lvs,pex` passed on scratch copies of the three cell configurations that name the summed netlists as `extracted` ("Circuits match uniquely"). `signoff extract` accepted the m form of quorx_mirror and quorx_trig.

Neither form is wired into `signoff/quorx.toml`. The summed form moves the frequency by 2.9%. The m form keeps every osc figure, but it does not keep the mismatch of the fingers.

## Nominal figures

The osc bench ran at tt on commit 5aa6e2d through scratch copies of `signoff/quorx.toml`, with `signoff sim ... osc -j 1 --corner tt --samples 0`. The first four runs were started together. The last two were a second pair started together, on a more heavily loaded machine. The ngspice CPU time of the first four was read from /proc every second, and the second pair gives the CPU time of the whole `signoff sim` (about 4 s more than ngspice alone).

| Run | CPU time | freq_mhz | idd_ua | vbp_ripple_mv | startup_us | settle_us | first_period_pct | selfbias_start_us | duty_pct | bank_on_us |
|---|---|---|---|---|---|---|---|---|---|---|
| main | 160 s | 16.0903 | 77.1766 | 7.00674 | 0.631149 | 0.631041 | 99.8031 | 0.076401 | 49.975 | 0.0253497 |
| klu | 154 s | 16.0903 | 77.1782 | 7.00666 | 0.631151 | 0.631043 | 99.8028 | 0.076401 | 49.9767 | 0.0253497 |
| summed | 150 s | 16.5565 | 76.9224 | 6.96296 | 0.618767 | 0.618659 | 99.7589 | 0.0715903 | 49.9709 | 0.0253585 |
| summed and klu | 133 s | 16.5554 | 76.9176 | 6.96391 | 0.618758 | 0.61865 | 99.7383 | 0.0715903 | 49.9726 | 0.0253585 |
| main, second pair | 253 s | 16.0903 | 77.1766 | 7.00674 | 0.631149 | 0.631041 | 99.8031 | 0.076401 | 49.975 | 0.0253497 |
| m form, second pair | 221 s | 16.0896 | 77.1818 | 7.00596 | 0.631306 | 0.631198 | 99.8058 | 0.0764137 | 49.9777 | 0.0253605 |

Every run read swing_pct 100. KLU alone moved no figure by more than 0.004% and cut the CPU time by 4%. The m form moved no figure by more than 0.043% (bank_on_us) and cut the CPU time by 13%. The summed form moved the frequency by +2.9%, the start-up by -2.0% and the self-bias start by -6.3%.

The cause is the gate fringe. The kit's model cards set the outer fringe capacitance to `cfrw = '2e-16 / ng'` for the NMOS and `'1e-16 / ng'` for the PMOS (`sg13g2_moslv_parm.lib`), so an instance of ng fingers carries the fringe of one finger, where ng instances carry ng times as much. An AC run of single devices at tt (gate at 0.6 V, drain at 0.6 V from the source) gave the same drain current to 1e-6 in both forms, and the summed form's gate capacitance was low by the missing fringe, which matters most on the short devices of the trigger's phase buffers and second stage.

| Fingers | Cgg, fingers as instances | summed | change |
|---|---|---|---|
| 4 x nmos 0.5u/0.13u | 3.20 fF | 2.62 fF | -18.3% |
| 3 x nmos 1u/0.13u | 4.81 fF | 4.02 fF | -16.5% |
| 3 x pmos 2u/0.13u | 8.35 fF | 7.55 fF | -9.7% |
| 8 x nmos 1u/0.5u | 37.6 fF | 34.8 fF | -7.4% |
| 8 x nmos 10u/1u | 704 fF | 676 fF | -4.0% |
| 16 x pmos 0.5u/4u | 263 fF | 261 fF | -0.6% |

Merging only the mirror's 0.5u/4u fingers (summed, quorx_trig and quorx_tcap as Magic's) kept the frequency within 0.016%, but moved vbp_ripple_mv by +0.055%.

## Mismatch

The kit's sg13_lv_nmos and sg13_lv_pmos (`sg13g2_moslv_mod_mismatch.lib`, parameters in `sg13g2_moslv_mismatch.lib`) draw four numbers for each instance:

- delvto with a sigma of A / sqrt(m l w), A = 3.9 mV um (NMOS) and 2.2 mV um (PMOS)
- factuo with a sigma of 0.005 (NMOS) and 0.0033 (PMOS) over sqrt(m l w)
- w with a sigma of 4 nm
- l with a sigma of 2 nm

Here w is the whole width over all ng fingers, so one instance of the summed width has exactly the threshold and mobility spread of its fingers drawn apart. The width and length terms are absolute, one draw an instance. For N fingers in one instance, the summed form's width term is sqrt(N) times too small and its length term sqrt(N) times too large. The m form's width term is sqrt(N) times too large, because all m copies share one draw.

The check ran in plain ngspice with the kit's section mos_tt_mismatch at 27 C, one `.option seed=N` a deck as signoff writes it. The devices were held at a fixed bias and the drain current was read from `op`:

- p16: 16 x pmos 0.5u/4u (bit 6 of P3), V_SG 0.495 V, V_SD 0.25 V, 2.67 uA
- n16: 16 x nmos 0.5u/4u, V_GS 0.33 V, V_DS 0.25 V, 5.16 uA
- n8: 8 x nmos 1u/0.5u (the trigger's floor diode), V_GS = V_DS = 0.3 V, 6.62 uA

The 30-sample run used seeds 1 to 30, one device a deck. The 1000-sample run used seeds 101 to 110 with 100 copies of each device in a deck. Sigma over mean of the drain current:

| Device | Samples | Fingers as instances | Summed | m form |
|---|---|---|---|---|
| p16 | 30 | 0.509% | 0.465% | 0.692% |
| n16 | 30 | 0.815% | 0.911% | 0.960% |
| n8 | 30 | 4.741% | 3.797% | 3.881% |
| p16 | 1000 | 0.457% | 0.433% | 0.779% |
| n16 | 1000 | 0.916% | 0.907% | 1.145% |
| n8 | 1000 | 4.246% | 4.164% | 4.181% |

Thirty samples cannot tell the forms apart, since the ratio of two sigmas from 30 samples each spans about 0.69 to 1.45 at 95%. The 1000 samples show the m form 1.25 to 1.7 times too wide on the narrow fingers. Runs with three of the four terms set to zero after the library (seeds 301 to 305, 500 samples) give each term alone:

| Term | p16 fingers | summed | m form | n8 fingers | summed | m form |
|---|---|---|---|---|---|---|
| delvto | 0.425% | 0.443% | 0.443% | 4.35% | 4.15% | 4.15% |
| factuo | 0.058% | 0.061% | 0.061% | 0.258% | 0.245% | 0.245% |
| w | 0.177% | 0.046% | 0.737% | 0.159% | 0.053% | 0.427% |
| l | 0.012% | 0.050% | 0.050% | 0.065% | 0.175% | 0.175% |

The width term of a 0.5u finger is about 0.7% of its current, close to its threshold term. The P3 bank is built of such fingers, so the m form would widen the spread of the window and of freq_sigma. The summed form narrows it slightly.

On the cell, the mirror bench ran with 30 samples at tt (`signoff sim ... mirror -j 1 --corner tt --samples 30`) on `signoff/quorx_mirror.toml` and on a scratch copy with the summed netlist. The sigma of each output's ratio error was 0.74 to 1.40 times that of Magic's netlist (error_pct_ikf 0.834 against 0.741, error_pct_ik6 0.845 against 0.772), within the spread of 30 samples. The worst carry error, carry_error_lsb, averaged 0.501 LSB over Magic's 30 samples (sigma 0.263), against 0.035 LSB without mismatch.

## KLU

`klu` is set in the [spice] options of `signoff/quorx.toml`. On the loop deck at tt every figure agreed with and without it within 0.008%: converter_pm 77.4778 and 77.4769 degrees, ugf127 2.57893 and 2.57903 MHz, dcgain0 87.7466 and 87.7535 dB. The other benches of quorx.toml were not run with KLU here, and the three cell configurations keep their options.
