// Real-number model of the Quorx oscillator, timed from the table of one corner.
`timescale 1ns / 1fs

module quorx #(parameter string TABLE = "model/tables/tt.tbl") (
  input  logic       en,
  input  logic [6:0] trim,
  input  real        vdd,     // volts
  input  real        temp,    // degrees C
  output logic       clk,
  output logic       ready
);

  localparam int SUPPLIES     = 3;
  localparam int TEMPERATURES = 3;
  localparam int POINTS       = SUPPLIES * TEMPERATURES;
  localparam int FIRST        = 3;    // periods after the first edge with a ratio of their own

  // table columns
  localparam int PERIOD  = 0;         // ns, code 64
  localparam int DUTY    = 1;         // %
  localparam int STARTUP = 2;         // ns, EN to the first CLK rising edge, code 64
  localparam int RATIO   = 3;         // first period over the settled one, then the next two
  localparam int COLUMNS = RATIO + FIRST;

  // trim columns
  localparam int TRIM_PERIOD  = 0;
  localparam int TRIM_STARTUP = 1;

  real grid [POINTS][COLUMNS];        // rows by temperature, then supply
  real supply [SUPPLIES];
  real temperature [TEMPERATURES];
  int  trim_codes;
  int  trim_code [128];
  real trim_ratio [128][2];           // period and start-up over their code-64 values, 1.2 V and 27 C
  real restart_ratio = 1.0;           // start-up after a stop over the start-up from power-up

  // TABLE
  task automatic read_table();
    int    file, line_number, count, points, code;
    string line, word, extra;
    real   values [2 + COLUMNS];

    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "quorx: cannot open the table %s", TABLE);

    while ($fgets(line, file)) begin
      line_number++;
      if (line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      count = $sscanf(line, "%s", word);
      if (count < 1 || word.substr(0, 0) == "#") continue;

      // The extra word catches anything after the last number.
      if (word == "point") begin
        count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %s", word, values[0], values[1], values[2],
                        values[3], values[4], values[5], values[6], values[7], extra);
        if (count != 3 + COLUMNS) $fatal(1, "quorx: %s line %0d cannot be read: %s", TABLE, line_number, line);
        if (points == POINTS) $fatal(1, "quorx: %s holds more than %0d points", TABLE, POINTS);
        if (points < SUPPLIES) supply[points] = values[0];
        if (points % SUPPLIES == 0) temperature[points / SUPPLIES] = values[1];
        if (values[0] != supply[points % SUPPLIES] || values[1] != temperature[points / SUPPLIES])
          $fatal(1, "quorx: %s line %0d is off the grid of the rows above it", TABLE, line_number);
        for (int column = 0; column < COLUMNS; column++) grid[points][column] = values[2 + column];
        points++;
      end else if (word == "restart") begin
        count = $sscanf(line, "%s %f %s", word, values[0], extra);
        if (count != 2) $fatal(1, "quorx: %s line %0d cannot be read: %s", TABLE, line_number, line);
        if (!(values[0] > 0.0)) $fatal(1, "quorx: %s line %0d: the restart ratio must be positive", TABLE, line_number);
        restart_ratio = values[0];
      end else if (word == "trim") begin
        count = $sscanf(line, "%s %d %f %f %s", word, code, values[0], values[1], extra);
        if (count != 4) $fatal(1, "quorx: %s line %0d cannot be read: %s", TABLE, line_number, line);
        if (code < 0 || code > 127 || (trim_codes > 0 && code <= trim_code[trim_codes - 1]))
          $fatal(1, "quorx: %s line %0d: trim codes must rise from 0 to 127", TABLE, line_number);
        if (!(values[0] > 0.0 && values[1] > 0.0))
          $fatal(1, "quorx: %s line %0d: the trim ratios must be positive", TABLE, line_number);
        trim_code[trim_codes] = code;
        trim_ratio[trim_codes][TRIM_PERIOD] = values[0];
        trim_ratio[trim_codes][TRIM_STARTUP] = values[1];
        trim_codes++;
      end else begin
        $fatal(1, "quorx: %s line %0d cannot be read: %s", TABLE, line_number, line);
      end
    end
    $fclose(file);

    // completeness and sense
    if (points != POINTS) $fatal(1, "quorx: %s holds %0d points, %0d needed", TABLE, points, POINTS);
    if (trim_codes < 2) $fatal(1, "quorx: %s holds %0d trim codes, 2 needed", TABLE, trim_codes);
    for (int index = 1; index < SUPPLIES; index++)
      if (!(supply[index] > supply[index - 1])) $fatal(1, "quorx: %s: supplies must rise", TABLE);
    for (int index = 1; index < TEMPERATURES; index++)
      if (!(temperature[index] > temperature[index - 1])) $fatal(1, "quorx: %s: temperatures must rise", TABLE);
    for (int point = 0; point < POINTS; point++) begin
      if (!(grid[point][PERIOD] > 0.0 && grid[point][STARTUP] > 0.0))
        $fatal(1, "quorx: %s point %0d: period and start-up must be positive", TABLE, point + 1);
      if (!(grid[point][DUTY] > 0.0 && grid[point][DUTY] < 100.0))
        $fatal(1, "quorx: %s point %0d: the duty cycle must lie between 0 and 100%%", TABLE, point + 1);
      for (int cycle = 0; cycle < FIRST; cycle++)
        if (!(grid[point][RATIO + cycle] > 0.0))
          $fatal(1, "quorx: %s point %0d: the first period ratios must be positive", TABLE, point + 1);
    end
  endtask

  // INTERPOLATION
  // Linear between the two nearest grid values, and beyond the ends along the end segment.
  function automatic real at_supply_and_temperature(input int column);
    int  v, t;
    real fraction_v, fraction_t, cool, hot;
    v = vdd > supply[1] ? 1 : 0;
    t = temp > temperature[1] ? 1 : 0;
    fraction_v = (vdd - supply[v]) / (supply[v + 1] - supply[v]);
    fraction_t = (temp - temperature[t]) / (temperature[t + 1] - temperature[t]);
    cool = grid[t * SUPPLIES + v][column] * (1 - fraction_v) + grid[t * SUPPLIES + v + 1][column] * fraction_v;
    hot  = grid[(t + 1) * SUPPLIES + v][column] * (1 - fraction_v) + grid[(t + 1) * SUPPLIES + v + 1][column] * fraction_v;
    return cool * (1 - fraction_t) + hot * fraction_t;
  endfunction

  function automatic real trim_law(input int column);
    int index;
    if ($isunknown(trim)) $fatal(1, "quorx: TRIM is unknown while the clock runs");
    index = 0;
    while (index < trim_codes - 2 && trim > trim_code[index + 1]) index++;
    return trim_ratio[index][column] + (trim_ratio[index + 1][column] - trim_ratio[index][column])
           * (int'(trim) - trim_code[index]) / (trim_code[index + 1] - trim_code[index]);
  endfunction

  function automatic real startup_ns(input bit restart);
    return at_supply_and_temperature(STARTUP) * trim_law(TRIM_STARTUP) * (restart ? restart_ratio : 1.0);
  endfunction

  function automatic real period_ns(input int cycle);
    real settled;
    settled = at_supply_and_temperature(PERIOD) * trim_law(TRIM_PERIOD);
    return cycle < FIRST ? settled * at_supply_and_temperature(RATIO + cycle) : settled;
  endfunction

  // CLOCK
  real period, high;
  int  cycle;
  bit  running;
  bit  restart;                       // RUN has been high since time zero

  // RUN is EN or the synchronised EN, the next CLK level or CLK. EN is sampled on the core edge
  // that ends each high phase, and where it is low there, RUN falls with CLK. The core then stops
  // and the start delay is cleared, so the next rise of EN takes a whole start-up, and from the
  // bank's state after running, not the parked one of power-up. EN low only between those edges
  // leaves RUN high and CLK as it was.
  initial begin
    clk = 1'b0;
    read_table();
    forever begin
      wait (en === 1'b1);
      if (vdd < supply[0] || vdd > supply[SUPPLIES - 1] || temp < temperature[0] || temp > temperature[TEMPERATURES - 1])
        $warning("quorx: EN rose at %.3f V and %.1f C, outside the table, so the clock is extrapolated", vdd, temp);

      fork : start_delay
        #(startup_ns(restart)) disable start_delay;
        @(negedge en) disable start_delay;
      join
      restart = 1'b1;
      running = en === 1'b1;
      cycle = 0;

      // A stop lets the high phase finish, and a stop during a low phase lets one more whole
      // period out.
      while (running) begin
        period = period_ns(cycle);
        high = period * at_supply_and_temperature(DUTY) / 100;
        clk = 1'b1;
        #(high);
        clk = 1'b0;
        running = en === 1'b1;
        if (running) #(period - high);
        if (cycle < FIRST) cycle++;
      end
    end
  end

  // READY
  quorx_ready ready_count (
    .clk,
    .en,
    .ready
  );

endmodule
