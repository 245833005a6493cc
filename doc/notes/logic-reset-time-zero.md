# READY stayed unknown with EN low from time zero

The reset test runs three models side by side, with EN declared low, driven low by an initial block at time zero, and unknown for 100 ns before it goes low. With EN declared low (`logic en = 1'b0;`, or a net tied low by `assign`), READY read X from the start and stayed X after EN rose, through 121 rising CLK edges. The reset test counted 2037 unknown outputs with the model at tt (model/tables/tt.tbl), and 0 in the other two cases.

Cause: every flop of quorx_ready clears on `negedge en`. A variable declared low, or a net tied low, has no event at time zero, so the clear never runs in simulation and the flops keep their initial X. After EN rises, the count advances only while `!ready` is true, so an unknown READY holds the count and itself at X for good. In silicon the clear is a level and the flops come up cleared, so only simulation is affected. A chip testbench that ties EN low at power-up hits this.

Fix: the flops of quorx_ready clear on a copy of EN made by `always_comb`, which runs once at time zero after every `always` procedure has started and so gives the flops an edge from X to 0.

```systemverilog
logic clear_n;

always_comb clear_n = en;

always_ff @(posedge clk or negedge clear_n)
  if (!clear_n) ...
```

Yosys (`synth`) maps it to the same cells as before, eight flops with asynchronous clear (`$_DFF_PN0_` and `$_DFFE_PN0P_`) and ten gates. With the fix, the reset test reads 0 unknown outputs in all three cases, and the logic bench still reads 33 checks and 0 failures.
