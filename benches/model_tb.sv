// Testbench that runs the Quorx model at one supply, temperature and code and prints its edges.
`timescale 1ns / 1fs

// Icarus cannot pass a parameter on into a string parameter, so the table comes in as a macro.
`ifndef QUORX_TABLE
`define QUORX_TABLE "model/tables/tt.tbl"
`endif

module model_tb;

  real  vdd, temp;
  real  en_rise_ns, en_fall_ns, en_again_ns, stop_ns;
  int   code;
  logic en;
  logic clk, ready;

  quorx #(.TABLE(`QUORX_TABLE)) dut (
    .en,
    .trim (code[6:0]),
    .vdd,
    .temp,
    .clk,
    .ready
  );

  // STIMULUS
  initial begin
    if (!($value$plusargs("vdd=%f", vdd) && $value$plusargs("temp=%f", temp) && $value$plusargs("code=%d", code)
          && $value$plusargs("stop_ns=%f", stop_ns)))
      $fatal(1, "model_tb: +vdd, +temp, +code and +stop_ns are needed");
    if (code < 0 || code > 127) $fatal(1, "model_tb: code %0d is not a trim code", code);
    if (!$value$plusargs("en_rise_ns=%f", en_rise_ns)) en_rise_ns = 100;
    if (!$value$plusargs("en_fall_ns=%f", en_fall_ns)) en_fall_ns = stop_ns + 1;
    if (!$value$plusargs("en_again_ns=%f", en_again_ns)) en_again_ns = stop_ns + 1;

    en = 1'b0;
    fork
      begin
        #(en_rise_ns) en = 1'b1;
        if (en_fall_ns < stop_ns) begin
          #(en_fall_ns - en_rise_ns) en = 1'b0;
          if (en_again_ns < stop_ns) #(en_again_ns - en_fall_ns) en = 1'b1;
        end
      end
      begin
        #(stop_ns);
        $display("done %.6f", $realtime);
        $finish(0);
      end
    join
  end

  // EDGES
  always @(posedge clk) $display("rise %.6f", $realtime);
  always @(negedge clk) $display("fall %.6f", $realtime);
  always @(posedge ready) $display("ready_rise %.6f", $realtime);
  always @(negedge ready) $display("ready_fall %.6f", $realtime);

endmodule
