`timescale 1ns / 1ps

// Icarus 13 refuses a parameter as the value of the model's string parameter, so the table
// path comes in as a macro (iverilog -DQUORX_TABLE=...).
`ifndef QUORX_TABLE
`define QUORX_TABLE "model/tables/tt.tbl"
`endif

module quorx_ready_reset_watch #(
  parameter string   NAME     = "",
  parameter realtime ARMED_AT = 0.0   // ns, once EN has been low for a CLK period
) (
  input logic en,
  input logic clk,
  input logic ready
);

  localparam realtime TICK         = 5.0;
  localparam realtime SAMPLE_DELAY = 1.0;

  int      samples;
  int      unknowns;
  realtime first_unknown;
  int      edges;           // rising CLK edges with EN high

  function automatic void sample;
    int count;
    count = $isunknown(ready) + $isunknown(clk);
    samples++;
    if (count > 0 && unknowns == 0) first_unknown = $realtime;
    unknowns += count;
  endfunction

  // SAMPLES
  always @(clk) begin
    if (clk === 1'b1 && en === 1'b1) edges++;
    #(SAMPLE_DELAY);
    if ($realtime >= ARMED_AT) sample();
  end

  always #(TICK)
    if ($realtime >= ARMED_AT) sample();

  task automatic report;
    if (unknowns > 0)
      $display("EN %s: %0d unknown outputs in %0d samples, the first at %0.3f ns, %0d rising CLK edges with EN high",
               NAME, unknowns, samples, first_unknown, edges);
    else
      $display("EN %s: no unknown output in %0d samples, %0d rising CLK edges with EN high",
               NAME, samples, edges);
  endtask

endmodule

module quorx_ready_reset_tb;

  localparam realtime LONGEST_PERIOD = 125.0;
  localparam realtime UNKNOWN_TIME   = 100.0;   // EN stays unknown this long in the third case
  localparam realtime HOLD           = 1000.0;  // EN low for 16 CLK periods
  localparam int      RUN_EDGES      = 64;      // past READY at edge 34
  localparam realtime TAIL           = 500.0;

  logic [6:0] trim = 7'd64;
  real        vdd  = 1.2;
  real        temp = 27.0;

  // THREE WAYS INTO RESET
  // EN declared low has no event at time zero, so only a clear that does not wait for an
  // edge of EN brings the flops out of X.
  logic en_declared = 1'b0;
  logic en_driven;
  logic en_unknown;

  logic clk_declared, clk_driven, clk_unknown;
  logic ready_declared, ready_driven, ready_unknown;

  quorx #(.TABLE(`QUORX_TABLE)) declared (
    .en(en_declared), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk_declared), .ready(ready_declared));
  quorx #(.TABLE(`QUORX_TABLE)) driven (
    .en(en_driven), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk_driven), .ready(ready_driven));
  quorx #(.TABLE(`QUORX_TABLE)) unknown (
    .en(en_unknown), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk_unknown), .ready(ready_unknown));

  quorx_ready_reset_watch #(.NAME("declared low"), .ARMED_AT(LONGEST_PERIOD)) declared_watch (
    .en(en_declared), .clk(clk_declared), .ready(ready_declared));
  quorx_ready_reset_watch #(.NAME("driven low at time zero"), .ARMED_AT(LONGEST_PERIOD)) driven_watch (
    .en(en_driven), .clk(clk_driven), .ready(ready_driven));
  quorx_ready_reset_watch #(.NAME("unknown, then low"), .ARMED_AT(UNKNOWN_TIME + LONGEST_PERIOD)) unknown_watch (
    .en(en_unknown), .clk(clk_unknown), .ready(ready_unknown));

  initial en_driven = 1'b0;

  // SEQUENCE
  initial begin
    en_unknown = 1'bx;
    #(UNKNOWN_TIME);
    en_unknown = 1'b0;
    #(HOLD - UNKNOWN_TIME);
    en_declared = 1'b1;
    en_driven   = 1'b1;
    #(UNKNOWN_TIME);
    en_unknown = 1'b1;
    #(RUN_EDGES * LONGEST_PERIOD);

    en_declared = 1'b0;
    en_driven   = 1'b0;
    en_unknown  = 1'b0;
    #(TAIL);

    declared_watch.report();
    driven_watch.report();
    unknown_watch.report();
    $display("clock_edges = %0d", min3(declared_watch.edges, driven_watch.edges, unknown_watch.edges));
    $display("unknown_outputs = %0d", declared_watch.unknowns + driven_watch.unknowns + unknown_watch.unknowns);
    $finish;
  end

  function automatic int min3(input int first, input int second, input int third);
    int least;
    least = first < second ? first : second;
    return least < third ? least : third;
  endfunction

endmodule
