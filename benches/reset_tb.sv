`timescale 1ns/1ps

// Reset test of trim_sar over seeded input histories, each ended by a reset with the inputs at defined levels

module reset_tb;

  localparam real CLOCK_PERIOD = 25.0;
  localparam real SAMPLE_STEP  = 2.5;
  localparam int  OUTPUTS      = 7;

  // The gate models give each cell one unit delay, so the reset needs a few of them to reach the outputs.
  localparam real SETTLE_TIME = 5.0;

  logic       CLK;
  logic       RST_N;
  logic       TRIM_START;
  logic       TRIM_VOTES;
  logic       CFG_LOAD;
  logic [4:0] CFG_CODE;
  logic       HIT;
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
  bit clock_running = 1'b0;

  always begin
    #(CLOCK_PERIOD / 2);
    if (clock_running) CLK = CLK === 1'b1 ? 1'b0 : 1'b1;
  end

  // Random levels
  integer seed = 1;

  function automatic int pick(input int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  function automatic logic any_level();
    case (pick(4))
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic defined_level();
    return pick(2) == 1;
  endfunction

  // Checks
  string   history;
  string   phase;
  int      case_index;
  int      checks = 0;
  int      unknown_outputs = 0;
  bit      unknown_seen[OUTPUTS];
  realtime reset_time;

  string output_names[OUTPUTS] = '{"CODE[0]", "CODE[1]", "CODE[2]", "CODE[3]", "CODE[4]", "TRIM_DONE", "INJ"};

  // Each output counts once per case, at the first sample that finds it X or Z.
  task automatic sample();
    logic [OUTPUTS-1:0] levels;

    levels = {INJ, TRIM_DONE, CODE};
    checks++;
    for (int i = 0; i < OUTPUTS; i++)
      if (levels[i] !== 1'b0 && levels[i] !== 1'b1 && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        unknown_outputs++;
        $display("FAIL case %0d (%s): %s is %b %s, %0.1f ns after RST_N fell", case_index, history,
                 output_names[i], levels[i], phase, $realtime - reset_time);
      end
  endtask

  // Histories
  task automatic wander(input int steps);
    repeat (steps) begin
      #(1 + pick(40));
      case (pick(8))
        0:       CLK = any_level();
        1:       RST_N = any_level();
        2:       TRIM_START = any_level();
        3:       TRIM_VOTES = any_level();
        4:       CFG_LOAD = any_level();
        5:       CFG_CODE[pick(5)] = any_level();
        6:       HIT = any_level();
        default: clock_running = pick(2) == 1;
      endcase
    end
  endtask

  // A search from a clean start, cut after a random number of cycles, with an X or Z now and then
  task automatic search(input int cycles);
    clock_running = 1'b0;
    CLK = 1'b0;
    {TRIM_START, CFG_LOAD, CFG_CODE, HIT} = '0;
    TRIM_VOTES = defined_level();
    RST_N = 1'b0;
    #30;
    RST_N = 1'b1;
    clock_running = 1'b1;
    @(negedge CLK);
    TRIM_START = 1'b1;

    repeat (cycles) begin
      @(negedge CLK);
      if (pick(8) == 0) TRIM_START = 1'b0;
      #(pick(12));
      HIT = pick(6) == 0;
      if (pick(40) == 0) HIT = any_level();
      if (pick(80) == 0) CFG_CODE[pick(5)] = any_level();
      if (pick(120) == 0) TRIM_START = any_level();
    end
  endtask

  task automatic config_load(input int steps);
    clock_running = pick(2) == 1;
    CFG_LOAD = 1'b1;
    repeat (steps) begin
      #(1 + pick(20));
      CFG_CODE[pick(5)] = pick(3) == 0 ? any_level() : defined_level();
      if (pick(10) == 0) TRIM_START = any_level();
      if (pick(20) == 0) CFG_LOAD = any_level();
    end
  endtask

  task automatic toggle_hit(input int steps);
    clock_running = pick(2) == 1;
    repeat (steps) begin
      #(1 + pick(6));
      HIT = pick(4) == 0 ? any_level() : ~HIT;
    end
  endtask

  task automatic make_history();
    case (pick(5))
      0: begin
        history = "inputs wandering through X and Z";
        wander(10 + pick(100));
      end
      1: begin
        history = "search in progress";
        search(pick(260));
      end
      2: begin
        history = "CFG_LOAD high";
        config_load(5 + pick(60));
      end
      3: begin
        history = "HIT toggling";
        toggle_hit(10 + pick(200));
      end
      default: begin
        history = "search, then inputs wandering";
        search(pick(120));
        wander(5 + pick(40));
      end
    endcase
  endtask

  // Reset
  // RST_N rises on a falling clock edge with TRIM_START and CFG_LOAD low, as trim_sar asks of its user.
  task automatic reset_and_run();
    int clock_mode;

    foreach (unknown_seen[i]) unknown_seen[i] = 1'b0;
    TRIM_START = defined_level();
    TRIM_VOTES = defined_level();
    CFG_LOAD   = defined_level();
    CFG_CODE   = 5'(pick(32));
    HIT        = defined_level();
    clock_mode = pick(3);
    clock_running = clock_mode == 0;
    CLK = clock_mode == 2;
    RST_N = 1'b0;
    reset_time = $realtime;
    phase = "during reset";

    #(SETTLE_TIME);
    repeat (4 + pick(40)) begin
      sample();
      #(SAMPLE_STEP);
      if (pick(3) == 0) HIT = defined_level();
      if (pick(8) == 0) CFG_LOAD = defined_level();
      if (pick(8) == 0) CFG_CODE = 5'(pick(32));
      if (pick(8) == 0) TRIM_START = defined_level();
    end

    TRIM_START = 1'b0;
    CFG_LOAD = 1'b0;
    clock_running = 1'b1;
    repeat (2) begin
      @(negedge CLK);
      sample();
    end
    RST_N = 1'b1;
    phase = "after release";

    repeat (40 + pick(260)) begin
      @(negedge CLK);
      sample();
      if (pick(30) == 0) TRIM_START = ~TRIM_START;
      if (pick(60) == 0) TRIM_VOTES = defined_level();
      if (pick(80) == 0) CFG_CODE = 5'(pick(32));
      if (pick(100) == 0) CFG_LOAD = ~CFG_LOAD;
      #(pick(12));
      HIT = pick(6) == 0;
    end
  endtask

  // Main
  // Case 0 is the power-up, with no clock edge and every input X until the reset.
  initial begin
    int cases;

    if (!$value$plusargs("CASES=%d", cases)) cases = 40;
    if (!$value$plusargs("SEED=%d", seed)) seed = 1;

    for (case_index = 0; case_index < cases; case_index++) begin
      history = "power-up";
      if (case_index > 0) make_history();
      reset_and_run();
    end

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
