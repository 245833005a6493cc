# Supply current of the IP alone

## Failure

The osc bench read 77.18 uA at tt (`signoff sim osc --corner tt` on commit 5aa6e2d), with 2.8 uA of
margin on the specification's 80 uA. Two errors hid in that figure, and they did not cancel:

- The clock-tree root cell (sg13g2_buf_8) hung on the same source as the IP, so its own switching
  current (0.78 uA) was counted as the IP's.
- READY runs inside the whole-circuit transient as RTL through d_cosim, which draws no current. Its
  gates were left out.

## Fix

- The root cell has its own source in `benches/fixture.inc` and `benches/powerup.sp`. CLK's driver
  still charges the root's input and the wire, as it does on the chip.
- `make rtl` synthesises `rtl/quorx_ready.sv` to the kit's typical cells with Yosys (no clock tree
  and no wiring) and `benches/ready_gates.py` types the netlist out as a subcircuit. After each
  nominal osc run, `benches/osc_post.py` simulates those gates at the same corner, clocked by a copy
  of that run's CLK (its own edge times and edge rate, its last period repeated past the run's end),
  and adds their current to the deck's. The powerup bench adds the gates' leakage with EN low.
- READY's flops hold once READY is high, so their clock is held high from then on by an OR gate
  with READY, and the release pair's clock is held the same way once its second flop is set. Each
  gating level rises just after a rising CLK edge, so the gate cannot cut a pulse, and clears while
  EN is low. The logic bench, the reset test and the flow pass with both gates.
- The OTA's replica branch, which parks its second stage's input while RUN is low, is switched off
  while the clock runs (0.3 uA).

## Figures

At tt on commit a66b085 (converter and divider as before):

| Part | Current |
|---|---|
| the IP's own source, 0.9 to 1.4 us after EN | 76.40 uA |
| READY's gates while counting, before the clock gate | 3.32 uA |
| READY's gates while counting, with the clock gate | 4.24 uA |
| READY's gates from two periods after READY, with the clock gate | 0.007 uA |

The counter gated by READY alone drew 0.9 uA more while it counted, because its eight clock pins
are charged by the gate from the IP's supply, where the copy of CLK had charged them from the
bench's source. With the release pair gated too it draws 3.70 uA while it counts (gates simulated
on the CLK of the tt run of commit f43b0e0, 0.9 to 1.4 us). The steady current after READY falls
from about 2 uA (a design review estimate) to 7 nA.

With the compensated converter and the start delay's counter (commit f43b0e0, osc at tt) the IP's
own source drew 75.96 uA, so the IP drew 75.96 uA after READY and 80.38 uA while READY counted
with the first clock gate. The replica switch and the second gate follow in the next commit, and
its figures are in the README.

The same run split by block (each block on its own source, a scratch copy of the top cell, not
committed):

| Block | Current |
|---|---|
| quorx_vi | 5.70 uA |
| quorx_mirror | 53.30 uA |
| quorx_tcap | 4.03 uA |
| quorx_trig | 10.24 uA |
| quorx_div | 3.13 uA |

The mirror carries the bank's branches: master 8, charge source 8, sink reference 8, I_B 4, the
second and third stage loads 4 and 8, the floor replica 1, P3 about 5.8 and the cascode bias 6 uA.
