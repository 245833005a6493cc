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
- A stop is a falling edge at which EN is low. RUN falls with CLK there, which clears the start delay and parks the bank, so the next rise of EN is followed by a whole start-up, counted from that rise. After a stop the start-up is S64(vdd, temp) s(code) times the table's restart ratio, because the bank then starts from its state after running rather than from the parked state of power-up. EN low only between two falling edges leaves RUN high and CLK as it was.

With EN low, CLK and READY are low. An unknown TRIM while the clock runs stops the simulation, and so does a table that is missing, short or cannot be read.

## Table

The bench writes the table, and `#` starts a comment line.

| Line | Fields |
|---|---|
| point | supply (V), temperature (C), settled period (ns), duty cycle (%), start-up from EN to the first full-swing CLK edge (ns), first three periods over the settled one |
| trim | code, period over its code-64 value, start-up over its code-64 value |
| restart | start-up after a stop over the start-up from power-up, at most one line |

There are nine point lines, ordered by temperature and then by supply, on a full grid (1.08, 1.2 and 1.32 V by -40, 27 and 125 C). There are at least two trim lines with rising codes (0, 32, 64 and 127 from the bench). Without a restart line the ratio is 1. The settled period is the mean of two CLK periods that begin 0.9 us after EN, after the clock's fine settling time at every corner (row settle_fine), or later in proportion to the expected period above code 64.

`make model` writes the tables of the five corners with the model bench in full (`benches/model.py`, 14 transistor runs a corner), copies them to `model/tables/`, and adds each table's restart line from the restart bench's 200 ns drop (`benches/restart.py --drops 200`). The tables there were written by it on commit 4c63d22, the compensated converter and the start delay's counter, which is the circuit that ships.

## Accuracy

The model bench simulates the transistors at two points that are off the table in supply, temperature and code (1.14 V, -7 C, code 96 and 1.26 V, 76 C, code 20), runs the model there from the table, and measures both settled periods in the same window. The row model_period allows 2%. In CI the bench takes the committed table of each corner (`benches/model.py --tables model/tables`), so it judges the tables that ship with the model against the circuit as it is, and a circuit change that moves the period fails the row until `make model` is run again. `make model` runs the same check on the table that it has just written. The figures below are from `make model` on commit 4c63d22; the clean-clone CI runs give their own under the datasheet's results.

| Corner | Period error at 1.14 V, -7 C, code 96 | Period error at 1.26 V, 76 C, code 20 | Duty cycle error | Start-up error | First periods error |
|---|---|---|---|---|---|
| tt | -0.30% | +0.15% | 0.01 points | 1.33% | 1.27 points |
| slow | -0.13% | +0.43% | 0.01 points | 1.09% | 1.39 points |
| fast | -0.45% | -0.50% | 0.01 points | 2.09% | 1.33 points |
| sf | -0.22% | +0.35% | 0.01 points | 2.80% | 1.39 points |
| fs | -0.41% | -0.21% | 0.01 points | 1.10% | 1.49 points |

The worst period error is 0.50% (fast), and most of it is the curvature of the trim law between the tabulated codes (codes 0, 32, 64 and 127 read period ratios of 0.568, 0.779, 1 and 1.407 at tt). The start-up and first-period errors are printed by the bench and judged by no row. The tables are from runs without mismatch, and the untrimmed frequency has a sigma of 1.2% from mismatch (freq_sigma), which the model leaves out.

### Restart

`benches/restart.py` drops EN for 20, 50, 100 and 200 ns, from 10 ns before the first CLK falling edge that comes 1 us after EN (code 64, at the corner's own supply and temperature), and measures the gap from the last CLK falling edge to the first rising edge after EN rises again, on the transistors and on the model with the committed table. The edge is predicted from the model's own clock, and the transistor runs found it 8.3 to 9.9 ns after EN fell. In every run RUN fell to ground at the stop. `make restart` runs the bench at the five corners.

The transistor runs are from the bench of commit 2b4b747 (drawn core). The model before is that of b98dafd. The model after is that of 2fdf4cf, in a bench run on that commit at tt, and at slow and fast run alone against the same transistor waveforms. Differences are the model less the transistors.

| Corner | Drop | Transistor gap | Model gap before | Difference before | Model gap after | Difference after |
|---|---|---|---|---|---|---|
| tt | 20 ns | 665.6 ns | 662.5 ns | -3.1 ns | 678.3 ns | +12.7 ns |
| tt | 50 ns | 701.7 ns | 671.4 ns | -30.3 ns | 708.3 ns | +6.6 ns |
| tt | 100 ns | 755.8 ns | 721.4 ns | -34.4 ns | 758.3 ns | +2.5 ns |
| tt | 200 ns | 858.8 ns | 821.4 ns | -37.4 ns | 858.3 ns | -0.5 ns |
| slow | 20 ns | 778.5 ns | 860.3 ns | +81.9 ns | 806.4 ns | +28.0 ns |
| slow | 50 ns | 817.1 ns | 865.6 ns | +48.5 ns | 836.4 ns | +19.4 ns |
| slow | 100 ns | 875.8 ns | 915.6 ns | +39.7 ns | 886.4 ns | +10.6 ns |
| slow | 200 ns | 986.6 ns | 1015.6 ns | +29.0 ns | 986.4 ns | -0.1 ns |
| fast | 20 ns | 542.1 ns | 549.6 ns | +7.5 ns | 543.3 ns | +1.1 ns |
| fast | 50 ns | 576.0 ns | 561.8 ns | -14.2 ns | 573.3 ns | -2.7 ns |
| fast | 100 ns | 626.8 ns | 611.8 ns | -15.0 ns | 623.3 ns | -3.5 ns |
| fast | 200 ns | 725.0 ns | 711.8 ns | -13.3 ns | 723.3 ns | -1.7 ns |

The worst difference fell from 37.4 to 12.7 ns at tt, from 81.9 to 28.0 ns at slow and from 15.0 to 3.5 ns at fast. The restart ratio is taken from the 200 ns drop, so the rest grows as the drop gets shorter: the transistors restart sooner after a short stop, by 13 ns at tt and 28 ns at slow for 20 ns against 200 ns. doc/notes/model-restart.md has the cause.

With `--edge rise` the drops span a rising edge instead. On commit 2fdf4cf at tt, a 20 ns drop that ends 21 ns before the next falling edge left RUN above 98% of VDD and the gap at one low phase (31.08 ns on the transistors, 31.10 ns on the model). A 50 ns drop, which lasts 9 ns past that falling edge, let the high phase out, and the clock then restarted 655.1 ns after EN (668.3 ns on the model).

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

- A change of supply with EN high takes effect in the model from the next period. The transistors leave the settled period much further, and for longer, which the model does not show.
- Supply ramps from zero with EN high and the power-up clear are not modelled. EN must stay low until VDD is in range, as the README of the IP says.
- The restart ratio is taken at the corner's own supply and temperature and code 64, and applied at every point and code. It was measured for drops of up to 200 ns, and at tt a 1000 ns drop restarted within 0.3% of it. The sf and fs tables have no restart line.
- A table written by `make model` has no restart line, because `benches/model.py` does not measure one.
- The first three period ratios are taken at code 64 for every code. At code 0 the transistors' first periods are up to 2.4% short, against 0.2% at code 64 (tt, 1.2 V, 27 C).
