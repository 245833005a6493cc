# The model's clock gap after a stop

The divider samples EN on the core edge that ends each CLK high phase. Where EN is low at that edge, EN_S falls and CLK falls with it, the toggle master holds a low CLK, and RUN (EN or EN_S or the toggle master or CLK) falls about 0.14 ns after the CLK falling edge. RUN low clears the start delay, parks the bank and clears the timing capacitor, so the next rise of EN is followed by a whole start-up: the bank's start and sixteen core periods. EN low only between two such edges leaves RUN high and CLK as it was.

## What went wrong

The model stopped CLK at the right edge but then waited out the low phase, and only then waited for EN and counted its start-up. Its start-up was the table's, which is measured from the operating point with EN low, with the bank in its parked state of power-up.

`benches/restart.py` drops EN for 20, 50, 100 and 200 ns, starting 10 ns before the first CLK falling edge that comes 1 us after EN, and compares the gap from the last falling edge to the resumed clock's first rising edge. The falling edge is predicted from the model run with EN held high on the committed table, and each transistor run measures its own lead (9.5 ns at tt, 9.9 ns at slow, 8.3 ns at fast). On commit 2b4b747 (drawn core, the model of b98dafd) the model's gap was 3 to 37 ns short at tt, 29 to 82 ns long at slow, and from 7.5 ns long to 15 ns short at fast (model/README.md has the table).

We found two causes:

- Waiting out the low phase. With a 20 ns drop, EN rose again 10 ns after the stop, and the model began its start-up 21 ns later, at the end of the low phase.
- The start-up after running is not the start-up from power-up. At tt the transistors restarted 655 to 668 ns after EN, against 631 ns from the operating point, at slow 768 to 796 ns against 826 ns, and at fast 530 to 535 ns against 522 ns. A 1000 ns drop at tt, past the 0.4 us long-stop clear, gave 666 ns, so the clear does not bring back the state of power-up.

At tt a diagnostic run of the 20 ns drop (the same deck with VBP, VR, TRIG and the start-delay output saved) shows where the time goes. VBP, the gate of the bank, stood at 0.75 V when RUN rose again, against 0.705 V at the operating point, so the bank started with less current. The first TRIG edge came 157 ns after RUN rose again, against 101 ns after the first rise of RUN, while VR reached 0.4 V after 40 ns against 34 ns. In both starts the start delay counted 15 TRIG edges before its output rose, so the logic adds nothing, and the difference is the analog start from a bank that is not yet parked. We did not save VBP through the 1000 ns drop. At slow the restart is shorter than the start from power-up, so the effect changes sign across corners and must come from each corner's runs.

A hand reading of the netlist expected RUN to stay high for a 40 ns drop across the end of a high phase and CLK to resume after one low phase. The runs show that RUN falls to ground in every drop at all three corners (its lowest level within 0.5% of VDD of ground), because the toggle master and CLK are both low once that edge has passed. A 20 ns drop across a rising edge instead, ending 21 ns before the next falling edge, left RUN above 98% of VDD and CLK unchanged (bench run with `--edge rise` on commit 2fdf4cf at tt). So the condition for a restart is EN low at a falling edge, not the length of the drop.

## Fix

- The model leaves its clock loop at the falling edge where EN is low and counts the next start-up from the rise of EN.
- Every start after the first in a simulation takes the start-up of the table times a restart ratio, read from a new `restart` line of the table. `benches/restart.py` prints the ratio of the longest drop (restart_ratio), and the tables of tt, slow and fast carry it (1.0585, 0.9647 and 1.0221).

After the fix the worst gap error is 12.7 ns at tt (bench run on commit 2fdf4cf), 28.0 ns at slow and 3.5 ns at fast (the model of 2fdf4cf alone against the transistor waveforms of the runs above). What remains comes from the restart growing with the length of the stop, which a single ratio does not follow (at slow the 20 ns drop restarts 28 ns sooner than the 200 ns one).

## Open

- The sf and fs tables have no restart line, so the model restarts there with the start-up from power-up.
- `benches/model.py` does not write the restart line, so `make model` drops it until the model bench measures it.
- Stops longer than 1 us were not simulated, and the point at which the bank returns to the parked state of power-up is not known.
