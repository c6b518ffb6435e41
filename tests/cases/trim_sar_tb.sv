`timescale 1ns/1ps

// Unit bench of trim_sar around a behavioural pixel; +SCENARIO=name picks the case.

`ifndef GATED_CLOCK
  `define GATED_CLOCK dut.gated_clock
`endif

module trim_sar_tb;

  localparam real CLOCK_PERIOD = 25.0;

  // Trial timing of trim_sar in clock cycles: steps of four cycles
  localparam int  WAIT_CYCLES    = 2 * 4;
  localparam int  INJECT_CYCLES  = 2 * 4;
  localparam int  RECOVER_CYCLES = 7 * 4;
  localparam real TRIAL_TIME     = (WAIT_CYCLES + INJECT_CYCLES + RECOVER_CYCLES) * CLOCK_PERIOD;
  localparam real INJECT_TIME    = INJECT_CYCLES * CLOCK_PERIOD;
  localparam real SETTLE_TIME    = WAIT_CYCLES * CLOCK_PERIOD;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       TRIM_START = 1'b0;
  logic       TRIM_VOTES = 1'b0;
  logic       CFG_LOAD = 1'b0;
  logic [4:0] CFG_CODE = 5'd0;
  wire        HIT;
  wire        INJ;
  wire        TRIM_DONE;
  wire  [4:0] CODE;

  trim_sar dut (
    .CLK       (CLK),
    .RST_N     (RST_N),
    .TRIM_START(TRIM_START),
    .TRIM_VOTES(TRIM_VOTES),
    .CFG_LOAD  (CFG_LOAD),
    .CFG_CODE  (CFG_CODE),
    .HIT       (HIT),
    .INJ       (INJ),
    .TRIM_DONE (TRIM_DONE),
    .CODE      (CODE)
  );

  // Clock
  bit clock_running = 1'b1;

  always begin
    #(CLOCK_PERIOD / 2);
    if (clock_running) CLK = ~CLK;
  end

  // Behavioural pixel
  // The pixel fires on an injection when code >= fire_code, i.e. its threshold is below the test charge.
  // At code >= stuck_code the threshold is below the baseline and HIT stays high. At grey_code it fires on
  // the first grey_fires of every eight injections, and noise_sd (hundredths of an LSB) adds Gaussian noise.
  int      fire_code = 32;
  int      stuck_code = 32;
  int      grey_code = -1;
  int      grey_fires = 0;
  int      grey_count = 0;
  int      noise_sd = 0;
  int      seed = 1;
  realtime hit_delay = 30.0;
  realtime hit_width = 3.0;

  logic hit_pulse = 1'b0;
  logic hit_level;

  assign #2 hit_level = int'(CODE) >= stuck_code;
  assign HIT = hit_level | hit_pulse;

  function automatic bit pixel_fires(input int code);
    int margin;
    bit fires;

    if (code == grey_code) begin
      fires = grey_count % 8 < grey_fires;
      grey_count++;
      return fires;
    end

    margin = (code - fire_code) * 100 + 50;
    if (noise_sd > 0) margin += $dist_normal(seed, 0, noise_sd);
    return margin > 0;
  endfunction

  always @(posedge INJ)
    if (pixel_fires(int'(CODE))) begin
      #(hit_delay) hit_pulse = 1'b1;
      #(hit_width) hit_pulse = 1'b0;
    end

  // Injection monitor
  int      injections = 0;
  int      timing_errors = 0;
  realtime last_rise = 0.0;
  realtime code_change = 0.0;

  always @(CODE) code_change = $realtime;

  always @(posedge INJ) begin
    if ($realtime - code_change < SETTLE_TIME - 0.01) begin
      timing_errors++;
      $display("timing: INJ rose %0.1f ns after the code changed", $realtime - code_change);
    end
    if (injections > 0 && ($realtime - last_rise > TRIAL_TIME + 0.01 || $realtime - last_rise < TRIAL_TIME - 0.01)) begin
      timing_errors++;
      $display("timing: injections %0.1f ns apart", $realtime - last_rise);
    end
    injections++;
    last_rise = $realtime;
  end

  always @(negedge INJ)
    if (RST_N === 1'b1 && injections > 0 &&
        ($realtime - last_rise > INJECT_TIME + 0.01 || $realtime - last_rise < INJECT_TIME - 0.01)) begin
      timing_errors++;
      $display("timing: INJ high for %0.1f ns", $realtime - last_rise);
    end

  // Gated clock monitor
  int gated_edges = 0;

  // The space before the parenthesis ends an escaped name that GATED_CLOCK may carry in a gate netlist.
  always @(posedge `GATED_CLOCK ) gated_edges++;

  // Checks
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Icarus misreads $isunknown on a concatenation, so the reduction XOR carries any X or Z instead.
  function automatic bit outputs_known();
    return (^{INJ, TRIM_DONE, CODE}) !== 1'bx;
  endfunction

  // Stimulus steps
  task automatic apply_reset();
    RST_N = 1'b0;
    #100;
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(negedge CLK);
  endtask

  task automatic set_pixel(input int fire, input int stuck);
    fire_code  = fire;
    stuck_code = stuck;
    grey_code  = -1;
    grey_count = 0;
    noise_sd   = 0;
  endtask

  task automatic start_search(input bit votes);
    injections    = 0;
    timing_errors = 0;
    @(negedge CLK);
    TRIM_VOTES = votes;
    TRIM_START = 1'b1;
    repeat (5) @(negedge CLK);
    TRIM_START = 1'b0;
  endtask

  task automatic wait_done(input int timeout_cycles, output bit finished);
    int n;
    for (n = 0; n < timeout_cycles && TRIM_DONE !== 1'b1; n++) @(negedge CLK);
    finished = TRIM_DONE === 1'b1;
  endtask

  function automatic int expected_code(input int fire);
    if (fire <= 0) return 0;
    if (fire >= 32) return 31;
    return fire - 1;
  endfunction

  task automatic run_trim(input string name, input bit votes, input int expected, input int tolerance);
    bit      finished;
    realtime started;
    int      error;

    started = $realtime;
    start_search(votes);
    wait_done(votes ? 6000 : 800, finished);
    error = int'(CODE) - expected;

    check({name, " done"}, finished, $sformatf("TRIM_DONE still low after %0.1f us", ($realtime - started) / 1000.0));
    check({name, " code"}, finished && error <= tolerance && error >= -tolerance,
          $sformatf("code %0d, expected %0d", CODE, expected));
    check({name, " injections"}, injections == (votes ? 40 : 5), $sformatf("%0d injections", injections));
    check({name, " timing"}, timing_errors == 0, $sformatf("%0d timing errors", timing_errors));
    $display("%s: code %0d after %0.2f us", name, CODE, ($realtime - started) / 1000.0);
  endtask

  // Scenarios
  task automatic scenario_reset();
    bit finished;

    #5;
    check("reset outputs during reset", outputs_known() && CODE == 5'd16 && INJ == 1'b0 && TRIM_DONE == 1'b0,
          $sformatf("CODE %b INJ %b TRIM_DONE %b", CODE, INJ, TRIM_DONE));
    apply_reset();
    repeat (40) @(negedge CLK);
    check("reset outputs after release", outputs_known() && CODE == 5'd16 && INJ == 1'b0 && TRIM_DONE == 1'b0,
          $sformatf("CODE %b INJ %b TRIM_DONE %b", CODE, INJ, TRIM_DONE));

    set_pixel(5, 32);
    start_search(1'b0);
    #2000;
    RST_N = 1'b0;
    #5;
    check("reset during search", CODE == 5'd16 && INJ == 1'b0 && TRIM_DONE == 1'b0,
          $sformatf("CODE %0d INJ %b TRIM_DONE %b", CODE, INJ, TRIM_DONE));
    apply_reset();

    set_pixel(9, 32);
    start_search(1'b0);
    wait_done(800, finished);
    RST_N = 1'b0;
    #5;
    check("reset after search", CODE == 5'd16 && INJ == 1'b0 && TRIM_DONE == 1'b0,
          $sformatf("CODE %0d INJ %b TRIM_DONE %b", CODE, INJ, TRIM_DONE));
  endtask

  task automatic scenario_single();
    int fire_codes[8] = '{0, 1, 5, 16, 17, 23, 31, 32};

    apply_reset();
    foreach (fire_codes[i]) begin
      set_pixel(fire_codes[i], 32);
      run_trim($sformatf("single fire_code %0d", fire_codes[i]), 1'b0, expected_code(fire_codes[i]), 0);
    end

    // HIT 100 ns after INJ, two CLK cycles inside the last edge that the flag's synchroniser still passes
    set_pixel(12, 32);
    hit_delay = 100.0;
    run_trim("single slow pixel", 1'b0, 11, 0);
    hit_delay = 30.0;
  endtask

  task automatic scenario_stuck();
    apply_reset();

    set_pixel(5, 10);
    run_trim("stuck high at 16, fires from 5", 1'b0, 4, 0);

    set_pixel(9, 9);
    run_trim("stuck high from 9", 1'b0, 8, 0);

    set_pixel(0, 0);
    run_trim("stuck high at every code", 1'b0, 0, 0);

    set_pixel(3, 7);
    run_trim("stuck high with votes", 1'b1, 2, 0);
  endtask

  task automatic scenario_votes();
    apply_reset();

    set_pixel(21, 32);
    run_trim("votes clean pixel", 1'b1, 20, 0);

    set_pixel(17, 32);
    grey_code  = 16;
    grey_fires = 4;
    run_trim("votes four of eight fired keeps the bit", 1'b1, 16, 0);

    set_pixel(17, 32);
    grey_code  = 16;
    grey_fires = 5;
    run_trim("votes five of eight fired clears the bit", 1'b1, 15, 0);

    set_pixel(17, 32);
    grey_code  = 16;
    grey_fires = 1;
    run_trim("single injection decides alone", 1'b0, 15, 0);
  endtask

  task automatic scenario_noisy();
    int fire_codes[5] = '{3, 12, 16, 20, 29};

    apply_reset();
    seed = 11;
    foreach (fire_codes[i]) begin
      set_pixel(fire_codes[i], 32);
      noise_sd = 60;
      run_trim($sformatf("noisy pixel fire_code %0d", fire_codes[i]), 1'b1, expected_code(fire_codes[i]), 1);
    end
  endtask

  task automatic scenario_config();
    bit follows;
    int code;

    apply_reset();

    clock_running = 1'b0;
    follows = 1'b1;
    CFG_LOAD = 1'b1;
    for (code = 0; code < 32; code++) begin
      CFG_CODE = 5'(code);
      #5;
      if (CODE !== 5'(code)) follows = 1'b0;
    end
    check("config transparent with no clock", follows, $sformatf("CODE %0d for CFG_CODE %0d", CODE, CFG_CODE));
    CFG_LOAD = 1'b0;
    #5;
    check("config not stored with no clock", CODE == 5'd16, $sformatf("CODE %0d", CODE));
    clock_running = 1'b1;

    @(negedge CLK);
    CFG_CODE = 5'd7;
    CFG_LOAD = 1'b1;
    repeat (3) @(negedge CLK);
    #3;
    CFG_LOAD = 1'b0;
    #5;
    CFG_CODE = 5'd26;
    repeat (50) @(negedge CLK);
    check("config stored when CFG_LOAD falls", CODE == 5'd7, $sformatf("CODE %0d", CODE));

    set_pixel(23, 32);
    run_trim("search after config", 1'b0, 22, 0);

    @(negedge CLK);
    CFG_CODE = 5'd3;
    CFG_LOAD = 1'b1;
    repeat (2) @(negedge CLK);
    CFG_LOAD = 1'b0;
    repeat (10) @(negedge CLK);
    check("config overrides a trimmed code", CODE == 5'd3 && TRIM_DONE == 1'b1,
          $sformatf("CODE %0d TRIM_DONE %b", CODE, TRIM_DONE));

    set_pixel(12, 32);
    start_search(1'b0);
    #2000;
    @(negedge CLK);
    CFG_CODE = 5'd30;
    CFG_LOAD = 1'b1;
    repeat (2) @(negedge CLK);
    CFG_LOAD = 1'b0;
    repeat (400) @(negedge CLK);
    check("config aborts a search", CODE == 5'd30 && INJ == 1'b0 && TRIM_DONE == 1'b0,
          $sformatf("CODE %0d INJ %b TRIM_DONE %b", CODE, INJ, TRIM_DONE));
  endtask

  task automatic scenario_idle();
    logic [6:0] outputs;
    int         edges;
    bit         quiet;

    apply_reset();

    // Idle after reset, HIT toggling
    edges = gated_edges;
    outputs = {INJ, TRIM_DONE, CODE};
    quiet = 1'b1;
    repeat (10) begin
      repeat (17) @(negedge CLK);
      force HIT = 1'b1;
      #4;
      release HIT;
      if (dut.hit_flag !== 1'b0) quiet = 1'b0;
    end
    check("idle after reset, no clock", gated_edges == edges, $sformatf("%0d gated clock edges", gated_edges - edges));
    check("idle after reset, flag quiet", quiet, "hit flag set while idle");
    check("idle after reset, outputs steady", {INJ, TRIM_DONE, CODE} === outputs, "outputs changed");

    // Clock runs while searching
    set_pixel(14, 32);
    edges = gated_edges;
    run_trim("search between idle periods", 1'b0, 13, 0);
    check("clock runs while searching", gated_edges - edges > 210, $sformatf("%0d gated clock edges", gated_edges - edges));

    // Idle after a search
    repeat (2) @(negedge CLK);
    edges = gated_edges;
    outputs = {INJ, TRIM_DONE, CODE};
    repeat (200) @(negedge CLK);
    check("idle after search, no clock", gated_edges == edges, $sformatf("%0d gated clock edges", gated_edges - edges));
    check("idle after search, outputs steady", {INJ, TRIM_DONE, CODE} === outputs, "outputs changed");

    // Idle with TRIM_START held high
    set_pixel(27, 32);
    @(negedge CLK);
    TRIM_START = 1'b1;
    injections = 0;
    wait (TRIM_DONE === 1'b0);
    wait (TRIM_DONE === 1'b1);
    @(negedge CLK);
    check("start held high, search runs once", CODE == 5'd26 && injections == 5,
          $sformatf("code %0d after %0d injections", CODE, injections));
    repeat (2) @(negedge CLK);
    edges = gated_edges;
    repeat (200) @(negedge CLK);
    check("start held high, no clock after search", gated_edges == edges,
          $sformatf("%0d gated clock edges", gated_edges - edges));
    TRIM_START = 1'b0;
    repeat (5) @(negedge CLK);
    edges = gated_edges;
    repeat (200) @(negedge CLK);
    check("start released, no clock", gated_edges == edges, $sformatf("%0d gated clock edges", gated_edges - edges));
    check("start released, no new search", TRIM_DONE == 1'b1 && CODE == 5'd26,
          $sformatf("CODE %0d TRIM_DONE %b", CODE, TRIM_DONE));
  endtask

  // Main
  initial begin
    string scenario;

    RST_N = 1'b0;
    if (!$value$plusargs("SCENARIO=%s", scenario)) begin
      $display("FAIL no +SCENARIO given");
      $fatal(1);
    end

    if (scenario == "reset") scenario_reset();
    else if (scenario == "single") scenario_single();
    else if (scenario == "stuck") scenario_stuck();
    else if (scenario == "votes") scenario_votes();
    else if (scenario == "noisy") scenario_noisy();
    else if (scenario == "config") scenario_config();
    else if (scenario == "idle") scenario_idle();
    else begin
      $display("FAIL unknown scenario %s", scenario);
      $fatal(1);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #5ms;
    $display("FAIL watchdog");
    $fatal(1);
  end

endmodule
