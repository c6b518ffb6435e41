`timescale 1ns/1ps

// Reset test of pixel_tdc and col_foot over seeded input histories, each ended by a reset with the inputs at
// defined levels

module column_reset_tb;

  localparam real CLOCK_PERIOD = 25.0;
  localparam real RING_PERIOD  = 1.5625;
  localparam real SAMPLE_STEP  = 2.5;
  localparam int  PIXEL_OUTPUTS = 25;
  localparam int  FOOT_OUTPUTS  = 48;
  localparam int  OUTPUTS       = PIXEL_OUTPUTS + FOOT_OUTPUTS;

  // The gate models give each flop one unit delay, so the reset needs a few of them to reach the outputs.
  localparam real SETTLE_TIME = 5.0;

  logic        CLK;
  logic        RST_N;

  // pixel inputs
  logic        HIT;
  logic        RING;
  logic [11:0] TS_IN;
  logic        SEL_IN;
  logic        CLEAR_IN;
  logic        READ_CODES_IN;
  logic [4:0]  CODE;

  // foot inputs
  logic        READ_CODES;
  logic [3:0]  CFG_ADDR;
  logic        CFG_LOAD;
  logic [15:0] FLAG_IN;
  logic [22:0] DATA_IN;

  wire         RUN;
  wire         FLAG;
  tri   [22:0] DATA;
  wire  [11:0] TS;
  wire  [15:0] SEL;
  wire         CLEAR;
  wire         PIXEL_READ_CODES;
  wire  [15:0] PIXEL_CFG_LOAD;
  wire         SOUT;
  wire         DVALID;

  pixel_tdc pixel (
    .CLK       (CLK),
    .RST_N     (RST_N),
    .HIT       (HIT),
    .RING      (RING),
    .TS        (TS_IN),
    .SEL       (SEL_IN),
    .CLEAR     (CLEAR_IN),
    .READ_CODES(READ_CODES_IN),
    .CODE      (CODE),
    .RUN       (RUN),
    .FLAG      (FLAG),
    .DATA      (DATA)
  );

  col_foot foot (
    .CLK             (CLK),
    .RST_N           (RST_N),
    .READ_CODES      (READ_CODES),
    .CFG_ADDR        (CFG_ADDR),
    .CFG_LOAD        (CFG_LOAD),
    .FLAG            (FLAG_IN),
    .DATA            (DATA_IN),
    .TS              (TS),
    .SEL             (SEL),
    .CLEAR           (CLEAR),
    .PIXEL_READ_CODES(PIXEL_READ_CODES),
    .PIXEL_CFG_LOAD  (PIXEL_CFG_LOAD),
    .SOUT            (SOUT),
    .DVALID          (DVALID)
  );

  // Clock
  bit clock_running = 1'b0;

  always begin
    #(CLOCK_PERIOD / 2);
    if (clock_running) CLK = CLK === 1'b1 ? 1'b0 : 1'b1;
  end

  // Ring, behavioural, run by RUN unless a history drives RING itself
  bit ring_free = 1'b0;

  always begin
    #(RING_PERIOD / 2);
    if (!ring_free) RING = RUN === 1'b1 && RING !== 1'b1;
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

  task automatic defined_inputs();
    TS_IN         = 12'(pick(4096));
    SEL_IN        = defined_level();
    CLEAR_IN      = pick(4) == 0;
    READ_CODES_IN = defined_level();
    CODE          = 5'(pick(32));
    READ_CODES    = pick(4) == 0;
    CFG_ADDR      = 4'(pick(16));
    CFG_LOAD      = pick(4) == 0;
    FLAG_IN       = pick(2) == 0 ? '0 : 16'(1) << pick(16);
    DATA_IN       = 23'($random(seed));
  endtask

  // Checks
  string   history;
  string   phase;
  int      case_index;
  int      checks = 0;
  int      unknown_outputs = 0;
  bit      unknown_seen [OUTPUTS];
  realtime reset_time;

  function automatic string output_name(input int i);
    if (i == 0)  return "RUN";
    if (i == 1)  return "FLAG";
    if (i < 25)  return $sformatf("DATA[%0d]", i - 2);
    if (i < 37)  return $sformatf("TS[%0d]", i - 25);
    if (i < 53)  return $sformatf("SEL[%0d]", i - 37);
    if (i == 53) return "CLEAR";
    if (i == 54) return "PIXEL_READ_CODES";
    if (i < 71)  return $sformatf("PIXEL_CFG_LOAD[%0d]", i - 55);
    if (i == 71) return "SOUT";
    return "DVALID";
  endfunction

  // Each output counts once per case, at the first sample that finds it X or Z. DATA is driven only while SEL
  // is high, so it is sampled then and must be high impedance otherwise.
  task automatic sample();
    logic [OUTPUTS-1:0] levels;
    bit                 bus_floats;

    levels = {DVALID, SOUT, PIXEL_CFG_LOAD, PIXEL_READ_CODES, CLEAR, SEL, TS, DATA, FLAG, RUN};
    bus_floats = SEL_IN !== 1'b1;
    checks++;
    for (int i = 0; i < OUTPUTS; i++) begin
      bit bad;
      if (i >= 2 && i < 25 && bus_floats)
        bad = levels[i] !== 1'bz;
      else
        bad = levels[i] !== 1'b0 && levels[i] !== 1'b1;
      if (bad && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        unknown_outputs++;
        $display("FAIL case %0d (%s): %s is %b %s with SEL %b, %0.1f ns after RST_N fell", case_index, history,
                 output_name(i), levels[i], phase, SEL_IN, $realtime - reset_time);
      end
    end
  endtask

  // Histories
  task automatic wander(input int steps);
    ring_free = 1'b1;
    repeat (steps) begin
      #(1 + pick(40));
      case (pick(12))
        0:       CLK = any_level();
        1:       RST_N = any_level();
        2:       HIT = any_level();
        3:       RING = any_level();
        4:       SEL_IN = any_level();
        5:       CLEAR_IN = any_level();
        6:       {READ_CODES_IN, READ_CODES} = {any_level(), any_level()};
        7:       {CODE[pick(5)], CFG_ADDR[pick(4)], CFG_LOAD} = {any_level(), any_level(), any_level()};
        8:       FLAG_IN[pick(16)] = any_level();
        9:       DATA_IN[pick(23)] = any_level();
        10:      TS_IN[pick(12)] = any_level();
        default: clock_running = pick(2) == 1;
      endcase
    end
    ring_free = 1'b0;
  endtask

  // Hits with the ring running, and the foot reading random flags, from a clean start
  task automatic hits(input int cycles);
    clock_running = 1'b0;
    CLK = 1'b0;
    HIT = 1'b0;
    defined_inputs();
    SEL_IN = 1'b0;
    CLEAR_IN = 1'b0;
    RST_N = 1'b0;
    #30;
    RST_N = 1'b1;
    clock_running = 1'b1;

    repeat (cycles) begin
      @(negedge CLK);
      TS_IN = TS;
      if (pick(10) == 0) FLAG_IN[pick(16)] = ~FLAG_IN[pick(16)];
      if (pick(4) == 0) DATA_IN = 23'($random(seed));
      if (pick(40) == 0) READ_CODES = ~READ_CODES;
      if (pick(30) == 0) {SEL_IN, CLEAR_IN} = {defined_level(), defined_level()};
      if (pick(200) == 0) HIT = any_level();
      #(pick(25000) * 0.001);
      if (pick(8) == 0) HIT = ~HIT;
    end
  endtask

  task automatic make_history();
    case (pick(4))
      0: begin
        history = "inputs wandering through X and Z";
        wander(10 + pick(100));
      end
      1: begin
        history = "hits and readout in progress";
        hits(pick(300));
      end
      2: begin
        history = "HIT toggling with the ring free";
        ring_free = 1'b1;
        clock_running = pick(2) == 1;
        repeat (10 + pick(200)) begin
          #(0.3 + pick(6000) * 0.001);
          if (pick(2) == 0) HIT = pick(4) == 0 ? any_level() : ~HIT;
          else RING = pick(4) == 0 ? any_level() : ~RING;
        end
        ring_free = 1'b0;
      end
      default: begin
        history = "hits, then inputs wandering";
        hits(pick(120));
        wander(5 + pick(40));
      end
    endcase
  endtask

  // Reset
  // RST_N rises between clock edges with the inputs at defined levels.
  task automatic reset_and_run();
    int clock_mode;

    foreach (unknown_seen[i]) unknown_seen[i] = 1'b0;
    defined_inputs();
    HIT = defined_level();
    clock_mode = pick(3);
    clock_running = clock_mode == 0;
    CLK = clock_mode == 2;
    RST_N = 1'b0;
    reset_time = $realtime;
    phase = "during reset";

    #(SETTLE_TIME);
    repeat (4 + pick(40)) begin
      sample();
      if (pick(3) == 0) HIT = defined_level();
      if (pick(4) == 0) defined_inputs();
      #(SAMPLE_STEP);
    end

    clock_running = 1'b1;
    repeat (2) begin
      @(negedge CLK);
      sample();
    end
    #(CLOCK_PERIOD / 4);
    RST_N = 1'b1;
    phase = "after release";

    repeat (40 + pick(260)) begin
      @(negedge CLK);
      sample();
      TS_IN = TS;
      if (pick(10) == 0) FLAG_IN[pick(16)] = ~FLAG_IN[pick(16)];
      if (pick(4) == 0) DATA_IN = 23'($random(seed));
      if (pick(60) == 0) READ_CODES = ~READ_CODES;
      if (pick(20) == 0) {SEL_IN, CLEAR_IN} = {defined_level(), pick(4) == 0};
      if (pick(20) == 0) {CFG_ADDR, CFG_LOAD} = {4'(pick(16)), defined_level()};
      #(pick(25000) * 0.001);
      if (pick(6) == 0) HIT = ~HIT;
    end
  endtask

  // Main
  // Case 0 is the power-up, with no clock edge and every input X until the reset.
  initial begin
    int cases;

    if (!$value$plusargs("CASES=%d", cases)) cases = 40;
    if (!$value$plusargs("SEED=%d", seed)) seed = 1;

    #1;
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
