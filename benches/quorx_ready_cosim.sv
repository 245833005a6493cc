// Timescale wrapper of quorx_ready for the mixed-signal runs in ngspice.
`timescale 1ns / 1ps
module quorx_ready_cosim (
  input  wire clk,
  input  wire en,
  output wire ready
);

  quorx_ready ready_logic (
    .clk   (clk),
    .en    (en),
    .ready (ready)
  );

endmodule
