# Quorx real-number model

`quorx.sv` gives the CLK and READY outputs of the Quorx oscillator for a chip's logic simulations. The clock is timed from a table of one process corner, which the model bench (`benches/model.py`) writes from transistor runs of the whole oscillator with the drawn cells extracted. READY comes from the RTL of `rtl/quorx_ready.sv`, clocked by the modelled CLK, so the model and the silicon share the same READY logic.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| en | input | logic | enable, active high |
| trim | input | logic [6:0] | trim code, 64 gives the untrimmed frequency, higher codes are slower |
| vdd | input | real | supply in volts, 1.08 to 1.32 |
| temp | input | real | temperature in degrees C, -40 to 125 |
| clk | output | logic | 16 MHz clock, low while stopped |
| ready | output | logic | asserted on the 34th CLK rising edge after EN rises (two synchroniser flops and 32 counted cycles), cleared when EN falls |

The parameter TABLE names the corner's table, which is read at time zero. A relative path is taken from the simulator's working directory. `model/tables/` holds one table for each corner of the sign-off: tt, slow, fast, sf and fs.

## Timing

The settled CLK period is T = T64(vdd, temp) r(code). T64 is interpolated linearly in supply and in temperature between the nine points of the table at code 64, and r is the period ratio, interpolated linearly between the table's codes at 1.2 V and 27 C. Beyond the grid the end segments are extended, and the model warns when EN rises there.

- The first CLK rising edge follows EN by the start-up S64(vdd, temp) s(code), where s is the start-up ratio of the trim rows. About 190 ns of the start-up is the bias start and the rest is the sixteen core periods of the start delay (doc/notes/model-startup-trim.md), so s differs from r.
- The first three periods are T times their own ratios from the table. Every later period is T.
- The high time is the duty cycle from the table times the period.
- The inputs are read at every CLK rising edge, so a change of supply, temperature or code applies from the next period. The converter's lag after a code change (0.1 to 0.6% for a few periods, doc/notes/trim-sweep-settle.md) is not modelled.
- EN is sampled at every CLK falling edge, as the divider samples it on the core. When EN falls in a high phase, that phase finishes and CLK stays low. When EN falls in a low phase, one more whole period comes out. When EN falls before the first edge, no edge comes out.

With EN low, CLK and READY are low. An unknown TRIM while the clock runs stops the simulation, and so does a table that is missing, short or cannot be read.

## Table

The bench writes the table, and `#` starts a comment line.

| Line | Fields |
|---|---|
| point | supply (V), temperature (C), settled period (ns), duty cycle (%), start-up from EN to the first full-swing CLK edge (ns), first three periods over the settled one |
| trim | code, period over its code-64 value, start-up over its code-64 value |

There are nine point lines, ordered by temperature and then by supply, on a full grid (1.08, 1.2 and 1.32 V by -40, 27 and 125 C). There are at least two trim lines with rising codes (0, 32, 64 and 127 from the bench). The settled period is the mean of two CLK periods that begin 0.9 us after EN at code 64, or later in proportion to the expected period at other codes.

`make model` writes the tables of the five corners with the model bench in full (`benches/model.py`, 14 transistor runs a corner) and copies them to `model/tables/`. The tables there were written by it on commit a881dbd; the circuit has not changed since.

## Accuracy

The model bench simulates the transistors at two points that are off the table in supply, temperature and code (1.14 V, -7 C, code 96 and 1.26 V, 76 C, code 20), runs the model there from the table, and measures both settled periods in the same window. The row model_period allows 2%. In CI the bench takes the committed table of each corner (`benches/model.py --tables model/tables`), so it judges the tables that ship with the model against the circuit as it is, and a circuit change that moves the period fails the row until `make model` is run again. `make model` runs the same check on the table that it has just written. The figures below are from `make model` on commit a881dbd; the clean-clone CI runs give their own under the datasheet's results.

| Corner | Period error at 1.14 V, -7 C, code 96 | Period error at 1.26 V, 76 C, code 20 | Duty cycle error | Start-up error | First periods error |
|---|---|---|---|---|---|
| tt | -0.31% | +0.30% | 0.03 points | 0.73% | 0.44 points |
| slow | -0.08% | +0.16% | 0.02 points | 1.58% | 0.17 points |
| fast | -0.43% | -0.49% | 0.03 points | 2.69% | 0.93 points |
| sf | -0.22% | +0.62% | 0.03 points | 3.25% | 0.57 points |
| fs | -0.39% | -0.28% | 0.04 points | 0.32% | 0.66 points |

The worst period error is 0.62% (sf), and most of it is the curvature of the trim law between the tabulated codes (codes 0, 32, 64 and 127 read period ratios of 0.568, 0.779, 1 and 1.407 at tt). The start-up and first-period errors are printed by the bench and judged by no row. The tables are from runs without mismatch, and the untrimmed frequency has a sigma of 1.2% from mismatch (freq_sigma), which the model leaves out.

## Use

```
iverilog -g2012 -o sim.vvp model/quorx.sv rtl/quorx_ready.sv my_testbench.sv
```

The model sets its own timescale of 1 ns / 1 fs. Icarus Verilog 13 cannot set a string parameter from another parameter (it reports "Unable to bind variable"), so pass TABLE as a literal or through a macro, as `benches/model_tb.sv` does.

For datasheet curves, `model_periods(table, points, folder)` in `benches/model.py` runs the model alone at each (vdd, temp, code) of a list and returns the settled periods in seconds:

```
cd benches && python3 -c "import model; print(model.model_periods('../model/tables/tt.tbl', [(1.2, t, 64) for t in (-40, 27, 125)], '/tmp'))"
```

## Limits

- Supply ramps with EN high and the power-up clear are not modelled. EN must stay low until VDD is in range, as the README of the IP says.
- A restart soon after a stop takes the full start-up of the table, which was measured from a long stop. A restart from a short stop has not been compared with the transistors.
- The first three period ratios are taken at code 64 for every code. At code 0 the transistors' first periods are up to 2.4% short, against 0.2% at code 64 (tt, 1.2 V, 27 C).
