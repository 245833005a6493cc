`timescale 1ns / 1ps

// Icarus 13 refuses a parameter as the value of the model's string parameter, so the table
// path comes in as a macro (iverilog -DQUORX_TABLE=...).
`ifndef QUORX_TABLE
`define QUORX_TABLE "model/tables/tt.tbl"
`endif

module quorx_ready_tb;

  localparam int      READY_EDGE       = 34;      // two synchroniser edges, then 32 counted cycles
  localparam realtime FALL_LIMIT       = 2.0;     // ns from EN falling to READY low
  localparam real     PERIOD_TOLERANCE = 0.005;
  localparam realtime SETTLE_TIME      = 1090.0;  // ns, the slowest settling after EN on the transistors (powerup bench, fast)
  localparam int      SETTLED_EDGE     = 160;     // the last 8 periods up to this edge give the settled period
  localparam int      EDGE_LIMIT       = 64;      // edges waited for READY
  localparam realtime NOMINAL_PERIOD   = 62.5;
  localparam realtime LONGEST_PERIOD   = 2 * NOMINAL_PERIOD;
  localparam realtime EN_LOW_TIME      = 1000.0;
  localparam realtime SHORT_PULSE      = 20.0;    // EN low for less than the shortest period
  localparam realtime SAMPLE_DELAY     = 1.0;     // after a CLK edge, past READY's flop
  localparam realtime TICK             = 5.0;
  localparam realtime RUN_LIMIT        = 200000.0;

  logic       en;
  logic [6:0] trim;
  real        vdd;
  real        temp;
  logic       clk;
  logic       ready;

  quorx #(.TABLE(`QUORX_TABLE)) dut (.en(en), .trim(trim), .vdd(vdd), .temp(temp), .clk(clk), .ready(ready));

  // TALLY
  int checks;
  int failures;

  task automatic check(input bit pass, input string expected, input string seen);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f ns: expected %s, seen %s", $realtime, expected, seen);
    end
  endtask

  // A watch runs through the whole run and counts as one check, with its first violation.
  task automatic conclude(input int count, input realtime first, input string expected);
    checks++;
    if (count > 0) begin
      failures++;
      $display("FAIL at %0.3f ns: expected %s, violated %0d times from then", first, expected, count);
    end
  endtask

  task automatic summary;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endtask

  // EDGES SINCE EN ROSE
  int      edges;
  realtime edge_time [0:SETTLED_EDGE];
  realtime last_edge;
  realtime last_period = LONGEST_PERIOD;
  realtime en_rise;
  realtime en_fall;
  int      ready_edge;       // edge count when READY rose
  realtime ready_rise;       // kept from an earlier enable until READY rises again
  int      first_high_edge;  // first edge sampled with READY high
  int      low_again_edge;   // first later edge sampled with READY low and EN high
  logic    fall_phase;       // CLK when EN fell
  int      stop_edges;       // rising CLK edges since EN fell
  bit      stopping;
  realtime stop_limit;

  // Called where EN rises, so that no wait can see the last enable's count.
  function automatic void raise_en;
    en              = 1'b1;
    edges           = 0;
    last_period     = LONGEST_PERIOD;
    ready_edge      = 0;
    first_high_edge = 0;
    low_again_edge  = 0;
    en_rise         = $realtime;
  endfunction

  // STOP
  // The divider samples EN where a high phase ends, so CLK finishes the high phase in progress
  // when EN falls, and a stop in a low phase lets one more whole period out (quorx_div).
  always @(negedge en) begin
    en_fall    = $realtime;
    fall_phase = clk;
    stop_edges = 0;
    stopping   = 1'b1;
    stop_limit = 1.5 * last_period;
  end

  always @(negedge clk)
    if (en !== 1'b1 && (fall_phase === 1'b1 || stop_edges > 0)) stopping = 1'b0;

  // WATCHES
  int      ready_en_low_count;
  realtime ready_en_low_first;
  int      clk_en_low_count;
  realtime clk_en_low_first;
  int      ready_held_count;
  realtime ready_held_first;

  function automatic void note_ready_en_low;
    if (ready_en_low_count++ == 0) ready_en_low_first = $realtime;
  endfunction

  function automatic void note_clk_en_low;
    if (clk_en_low_count++ == 0) clk_en_low_first = $realtime;
  endfunction

  always @(posedge clk) begin
    if (en !== 1'b1) begin
      stop_edges++;
      if (fall_phase === 1'b1 || stop_edges > 1 || $realtime - en_fall > stop_limit) note_clk_en_low();
    end else begin
      edges++;
      if (edges > 1) last_period = $realtime - last_edge;
      last_edge = $realtime;
      if (edges <= SETTLED_EDGE) edge_time[edges] = $realtime;
      #(SAMPLE_DELAY);
      if (en === 1'b1) begin
        if (first_high_edge == 0 && ready !== 1'b0) first_high_edge = edges;
        else if (first_high_edge != 0 && low_again_edge == 0 && ready !== 1'b1) low_again_edge = edges;
      end
    end
  end

  always @(posedge ready) begin
    if (en !== 1'b1) note_ready_en_low();
    else begin
      ready_edge = edges;
      ready_rise = $realtime;
    end
  end

  always @(negedge ready)
    if (en === 1'b1 && ready_held_count++ == 0) ready_held_first = $realtime;

  always #(TICK) begin
    if (en === 1'b0) begin
      if ($realtime - en_fall > FALL_LIMIT && ready !== 1'b0) note_ready_en_low();
      if (clk !== 1'b0 && !(stopping && $realtime - en_fall <= stop_limit)) note_clk_en_low();
    end
  end

  // STEPS
  task automatic wait_edges(input int count);
    int target;
    if (count <= 0) return;
    target = edges + count;
    fork
      wait (edges >= target);
      #(count * LONGEST_PERIOD);
    join_any
    disable fork;
  endtask

  task automatic wait_for_ready;
    fork
      wait (ready === 1'b1 || edges >= EDGE_LIMIT);
      #(EDGE_LIMIT * LONGEST_PERIOD);
    join_any
    disable fork;
    wait_edges(1);
  endtask

  task automatic enable;
    #(EN_LOW_TIME);
    raise_en();
  endtask

  task automatic expect_ready_edge(input string label);
    check(first_high_edge == READY_EDGE && ready_edge == READY_EDGE && low_again_edge == 0,
          $sformatf("READY low at rising CLK edges 1 to %0d after EN and high from edge %0d (%s)",
                    READY_EDGE - 1, READY_EDGE, label),
          $sformatf("READY rose at edge %0d, first sampled high at edge %0d, low again at edge %0d of %0d",
                    ready_edge, first_high_edge, low_again_edge, edges));
  endtask

  task automatic expect_settled(input string label);
    realtime settled;
    real     worst;
    int      worst_edge;

    wait_edges(SETTLED_EDGE - edges);
    settled = (edge_time[SETTLED_EDGE] - edge_time[SETTLED_EDGE - 8]) / 8;
    worst = 0;
    worst_edge = 0;
    for (int edge_index = READY_EDGE + 1; edge_index <= SETTLED_EDGE; edge_index++) begin
      real error;
      error = (edge_time[edge_index] - edge_time[edge_index - 1]) / settled - 1;
      if (error < 0) error = -error;
      if (error > worst) begin
        worst = error;
        worst_edge = edge_index;
      end
    end
    if (ready_edge == 0)
      check(1'b0, $sformatf("READY before rising CLK edge %0d (%s)", SETTLED_EDGE, label),
            $sformatf("no rise of READY in %0d edges", edges));
    else if (edges < SETTLED_EDGE)
      check(1'b0, $sformatf("%0d rising CLK edges after EN (%s)", SETTLED_EDGE, label),
            $sformatf("%0d edges", edges));
    else
      check(worst <= PERIOD_TOLERANCE,
            $sformatf("every CLK period from READY on within %0.1f%% of the settled %0.3f ns (%s)",
                      100 * PERIOD_TOLERANCE, settled, label),
            $sformatf("%0.3f%% in the period ending at edge %0d, READY at edge %0d",
                      100 * worst, worst_edge, ready_edge));
    check(ready_edge > 0 && ready_rise - en_rise >= SETTLE_TIME,
          $sformatf("READY at least %0.0f ns after EN (%s)", SETTLE_TIME, label),
          $sformatf("%0.1f ns from EN to the last rise of READY", ready_rise - en_rise));
  endtask

  // EN falls a quarter period into the chosen CLK phase.
  task automatic drop(input logic phase, input string label);
    if (phase) @(posedge clk);
    else       @(negedge clk);
    #(NOMINAL_PERIOD / 4);
    en = 1'b0;
    #(FALL_LIMIT);
    check(ready === 1'b0, $sformatf("READY low %0.1f ns after EN falls (%s)", FALL_LIMIT, label),
          $sformatf("READY %b", ready));
  endtask

  task automatic short_pulse(input string label);
    @(negedge clk);
    #(NOMINAL_PERIOD / 8);
    en = 1'b0;
    #(FALL_LIMIT);
    check(ready === 1'b0, $sformatf("READY low %0.1f ns after EN falls (%s)", FALL_LIMIT, label),
          $sformatf("READY %b", ready));
    #(SHORT_PULSE - FALL_LIMIT);
    raise_en();
    wait_for_ready;
    expect_ready_edge(label);
  endtask

  task automatic run_condition(input logic [6:0] code, input real supply, input real temperature);
    string label;
    label = $sformatf("code %0d, %0.2f V, %0.0f C", code, supply, temperature);
    trim = code;
    vdd  = supply;
    temp = temperature;
    enable;
    wait_for_ready;
    expect_ready_edge(label);
    expect_settled(label);
    drop(1'b1, {label, ", READY high, CLK high"});
  endtask

  // SEQUENCE
  initial begin
    en   = 1'b0;
    trim = 7'd64;
    vdd  = 1.2;
    temp = 27.0;

    // first and second enable
    enable;
    wait_for_ready;
    expect_ready_edge("first enable");
    expect_settled("first enable");
    drop(1'b1, "READY high, CLK high");

    enable;
    wait_for_ready;
    expect_ready_edge("second enable");
    drop(1'b0, "READY high, CLK low");

    // count stopped part way
    enable;
    wait_edges(19);
    drop(1'b1, "edge 20 of the count, CLK high");
    enable;
    wait_for_ready;
    expect_ready_edge("enable after a count stopped at edge 20");

    // short EN pulses
    short_pulse("short EN pulse with READY high");
    drop(1'b0, "READY high, CLK low, after a short pulse");
    enable;
    wait_edges(20);
    short_pulse("short EN pulse at edge 20 of the count");
    drop(1'b0, "READY high, CLK low, after a short pulse in the count");

    // other trims, supplies and temperatures
    run_condition(7'd0, 1.32, -40.0);
    run_condition(7'd127, 1.08, 125.0);
    run_condition(7'd32, 1.08, -40.0);
    run_condition(7'd96, 1.32, 125.0);
    #(EN_LOW_TIME);

    conclude(ready_en_low_count, ready_en_low_first, "READY low while EN is low");
    conclude(clk_en_low_count, clk_en_low_first,
             "CLK low while EN is low, once the stop has let out the last high phase");
    conclude(ready_held_count, ready_held_first, "READY held high until EN falls");
    summary;
    $finish;
  end

  // The sequence takes about 80 us, so the limit is only reached when CLK has stopped.
  initial begin
    #(RUN_LIMIT);
    check(1'b0, $sformatf("the sequence finished within %0.0f ns", RUN_LIMIT), "still running");
    summary;
    $finish;
  end

endmodule
