// READY flag of the Quorx oscillator, raised a fixed count of CLK cycles after EN.
module quorx_ready #(
  parameter int CYCLES = 32
) (
  input  logic clk,
  input  logic en,
  output logic ready
);

  localparam int WIDTH = $clog2(CYCLES);

  logic             clear_n;
  logic [1:0]       sync;
  logic [WIDTH-1:0] count;

  // CLEAR
  // The flops clear on a copy of EN. always_comb runs once at time zero, so a simulation that
  // holds EN low from the start still sees the clear's falling edge and leaves no flop unknown.
  always_comb clear_n = en;

  // CLOCK GATES
  // A flop that holds is clocked no more: the release pair once its second flop is set, the
  // counter and READY once READY is set. Either gating level rises just after a rising CLK edge
  // and clears while EN is low, so an OR gate cannot cut a pulse.
  logic sync_clk;
  logic gated_clk;

  assign sync_clk  = clk | sync[1];
  assign gated_clk = clk | ready;

  // RESET RELEASE
  // EN's rise reaches the counter through two flops on CLK.
  always_ff @(posedge sync_clk or negedge clear_n)
    if (!clear_n) sync <= '0;
    else          sync <= {sync[0], 1'b1};

  // CYCLE COUNT
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (sync[1] && !ready) begin
      count <= count + 1'b1;
      ready <= (count == WIDTH'(CYCLES - 1));
    end

endmodule
