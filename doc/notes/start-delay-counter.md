# Start delay as a four-bit counter

The start delay of quorx_div was a shift of RUN through fifteen dynamic-master stages on TRIG. It held 180 MOS instances and about 31% of the cost of a whole-circuit transient, because every PSP instance is evaluated at every time point whether it switches or not. It is now a four-bit counter that holds CLK for the same sixteen core periods with 98 fewer MOS instances.

## Design

The counter counts rising TRIG edges from zero and is cleared while RUN is low. At fifteen its decode (`counted`) lets the synchroniser sample EN on the sixteenth rising edge, and CLK first rises on the seventeenth, as before.

- Bits 0 and 1 are master-slave flops on the gated TRIG clock, each built as the shift stage it replaces, with a clocked keeper on the master and an inverter for the toggle input. Bit 1 takes its own complement through a pass-gate select when bit 0 is set.
- Bits 2 and 3 are static toggle flops that ripple from bit 1 on its falling edge. Their clocks rest for two and four core periods while counting, so both of their latches have keepers.
- The decode is a NAND of the four bits, taken through a latch that is open while TRIG is low. The carries settle within a few ns of a rising edge, so the latch never passes a carry glitch, and `counted` rises half a period after the count is reached.
- Once counted, the clock of bits 0 and 1 stops low (NOR of phase_n and `counted`) with the masters open and the slaves kept. The ripple bits then rest with their clocks high, so every stored level is static.
- While RUN is low, TRIG is parked low. The masters of bits 0 and 1 are open and follow their toggle inputs, so only their slaves are cleared. The ripple bits rest with their clocks low, and both of their latches are cleared. Through a supply ramp with EN low, the long-stop clear holds RUN low, so the counter starts from zero without an initial condition.

The first TRIG pulse after RUN is short (7.4 ns against 15.7 ns settled at tt), and a short enough pulse can leave the slave of bit 0 unresolved. Bit 1 samples bit 0 only on the next rising edge, a core period later, so the first pulse can advance the count by one at most, as with the shift stages.

| Start delay | MOS in quorx_div | MOS in the osc netlist |
|---|---|---|
| Fifteen shift stages | 256 | 523 |
| Four-bit counter | 158 | 425 |

Both counts are of the osc deck's netlist at tt, with the drawn cells extracted.

## Ripple from bit 0

The first cut was a ripple counter of four static toggle flops on falling TRIG edges, with a NOR decode of the four complements (148 MOS in quorx_div). It passed the div bench at tt, slow and fast, the osc bench at the three corners and the powerup bench at tt and slow.

A copy of the div bench then ran twelve dividers side by side at tt, each with a first TRIG pulse of its own width and regular pulses from the next period on. It found a band of widths near 174.29 ps (at the pulse source, before two inverters) in which the first pulse advanced the count by two. Bit 0 was left unresolved for long enough that bit 1, clocked by bit 0's output, toggled before bit 0 fell back to zero.

Fix: bits 0 and 1 count on TRIG, so an unresolved bit 0 is sampled only a core period later, and the carries into bits 2 and 3 still ripple. The synchronous pair and the decode latch cost two MOS instances more than the ripple counter.

In the same scratch test at tt the counter then counted every first pulse from 2 ns down to about 130 ps once and every narrower one not at all, and no width advanced it by two. Near the threshold (from 120 to 150 ps in three refinements, and from 128.5 to 131.5 ps in two more, down to steps of 37 fs) the outcome moved by a fraction of a picosecond with the time steps of the run, but it was always one count or none. The same search was not run at slow or fast.

## Checks

Every run below is `signoff sim signoff/quorx.toml BENCH --corner C --samples 0` on the schematic of quorx_div, with the drawn cells extracted. The old figures come from an export of the commit before the change, built and run the same way.

| Figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| div last_pulse_pct | 99.936 | 99.933 | 99.923 | 99.920 | 99.952 | 99.952 |
| div duty_pct | 49.977 | 49.975 | 49.975 | 49.974 | 49.985 | 49.984 |
| div run_low_ns | 48.18 | 48.14 | 48.57 | 48.51 | 48.03 | 47.99 |
| osc freq_mhz | 16.09031 | 16.09078 | 14.38281 | 14.38279 | 17.97986 | 17.97990 |
| osc startup_us | 0.6311 | 0.6313 | 0.8255 | 0.8257 | 0.5215 | 0.5215 |
| osc first_period_pct | 99.80 | 99.81 | 99.96 | 99.96 | 98.40 | 98.40 |
| osc settle_us | 0.6310 | 0.6312 | 0.8254 | 0.8256 | 0.7414 | 0.7414 |

The frequency moved by +0.003%, -0.0001% and +0.0002% at tt, slow and fast. It was read from each run's CLK waveform with the osc post script's own functions, to more digits than the script prints.

A copy of the osc deck that also writes TRIG and RUN was run at tt for both circuits. In both, RUN rises at 0.101 us, CLK first rises at 0.731 us, and that is the seventeenth rising TRIG edge after RUN.

The powerup bench, run with the counter only:

| powerup figure | tt | slow | fast |
|---|---|---|---|
| clk_edges_en_low | 0 | 0 | 0 |
| ready_clk_edges | 34 | 34 | 34 |
| ready_edges_en_low | 0 | 0 | 0 |
| powerup_startup_us | 0.498 | 0.791 | 0.657 |
| idd_en_low_ua | 1.33 | 0.77 | 7.74 |

## Cost

The osc deck at tt was run for the old and the new circuit at the same time, on a machine shared with other runs (load average near 6 on 8 cores). The CPU time of each ngspice process was read from /proc until it ended, and `/usr/bin/time` was put round each `signoff sim`, which adds the extraction of the drawn cells.

| osc at tt | Shift stages | Counter | Change |
|---|---|---|---|
| MOS instances in the netlist | 523 | 417 | -20% |
| ngspice CPU time | 162 s | 131 s | -19% |
| signoff sim user time | 165.6 s | 135.2 s | -18% |

The saving follows the MOS count, as expected when every instance costs the same at every time point.


## Master keepers

The clean-clone CI run of commit 9c8cfc7 stopped in the trigger's own configuration: its window
bench (`benches/quorx_trig_window.sp`, the trigger on a slow VCAP ramp, with the divider as TRIG's
load) ended at fast with "Timestep too small" on RUNB at 2.93 us. The shift stages went back into
`ip/quorx_div.sp` until the cause was found.

Cause: the masters of bits 0 and 1 were dynamic, as in the shift stage. On the slow ramp TRIG stays
high for about 1 us, and at fast (125 C) bit 0's master, shut and storing a low level, leaked up to
0.68 V within 0.35 us. The open slave followed it to mid-rail, and its slow regeneration is where
the run stopped (a copy of the bench at fast that saves every node; with trapezoidal integration it
stopped at 2.40 us, "trouble with node vref"). In the oscillator TRIG changes every 16 ns, so the
masters are refreshed long before they leak, but a flop whose stored level depends on its clock rate
is a hazard all the same.

A weak keeper (0.15u/1u, as on the ripple bits' masters) held the level, but at slow it fought the
write: bit 1's master is written through two pass gates in series (the toggle select and the
master's own), and at ss, -40 C and 1.08 V it stopped at 0.39 V against the keeper, so bit 1 never
counted and the div bench found no CLK.

Fix: each master of bits 0 and 1 has a clocked keeper, as the synchroniser's and the toggle flop's
have. It holds the master only while the master's pass gate is shut, so it never fights a write.
This costs four MOS a bit (quorx_div 158 MOS, the osc netlist 425). The decode latch's output is still a dynamic node. It is refreshed on every low phase of TRIG, which runs whenever RUN is high, and it held through the window bench at fast.

The checks and the cost above are of the counter without these keepers. With them, in the clean-clone CI run of commit ad56737 (trapezoidal integration in the quorx configuration, gear in the trigger's):

| Figure | tt | slow | fast |
|---|---|---|---|
| quorx_trig window dv_mv | 108.59 | 109.27 | 96.41 |
| div last_pulse_pct | 99.936 | 99.917 | 99.952 |
| osc freq_mhz | 16.0808 | 14.3859 | 17.9523 |
| osc startup_us | 0.6467 | 0.8253 | 0.5384 |
| powerup ready_clk_edges | 34 | 34 | 34 |

The weak-keeper cut ran the window bench at fast through (96.41 mV, gear), before the div bench at slow showed its fight. The scratch test of first TRIG pulses of every width was not rerun with the keepers, which hold the master only while TRIG is high and leave the slave as it was.

