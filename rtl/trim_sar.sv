`timescale 1ns/1ps

// Successive-approximation threshold trim of one pixel. Starting at code 16, each bit from 4 down is tried
// with one test injection (or a vote of eight) and kept when the pixel stays quiet, i.e. the threshold is
// still above the test charge. HIT sets a flag asynchronously, and both the flag and the HIT level reach
// the clock domain through two-flop synchronisers. The search steps once every four CLK cycles, since its
// trials last hundreds of nanoseconds, while the synchronisers and the start detector see every CLK edge.
// The clock is gated off while idle, and CFG_LOAD writes the code through a transparent path so the DAC
// can be set with no flip-flop in the way.

module trim_sar (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TRIM_START,
  input  logic       TRIM_VOTES,
  input  logic       CFG_LOAD,
  input  logic [4:0] CFG_CODE,
  input  logic       HIT,
  output logic       INJ,
  output logic       TRIM_DONE,
  output logic [4:0] CODE
);

  // Trial timing in steps of STEP_CYCLES 40 MHz cycles
  // Set from the pixel with the 1 kOhm pin drive (trial timing bench). A code step of 8 LSB settles to a tenth
  // of an LSB in 17 ns at ss_1v62_0c and 37 ns at ff_1v98_70c, against 200 ns from a decision to the next INJ.
  // The 0.6 fC test pulse at threshold fires HIT 93 ns after INJ at ss_1v62_0c, and its flag must pass the
  // synchroniser two CLK cycles before the sampling step, 150 ns after INJ. VSF against VTHF is back within
  // 0.25 mV of its baseline 780 ns after INJ falls at ss_1v62_0c, against 900 ns to the next INJ.
  localparam int STEP_CYCLES   = 4;
  localparam int WAIT_STEPS    = 2;
  localparam int INJECT_STEPS  = 2;
  localparam int RECOVER_STEPS = 7;

  localparam int ARM_PHASE    = WAIT_STEPS - 2;
  localparam int INJECT_PHASE = WAIT_STEPS - 1;
  localparam int SAMPLE_PHASE = WAIT_STEPS + INJECT_STEPS - 1;
  localparam int LAST_PHASE   = WAIT_STEPS + INJECT_STEPS + RECOVER_STEPS - 1;

  localparam int VOTES_PER_BIT = 8;
  localparam int MAX_FIRED     = 4;
  localparam int PHASE_BITS    = $clog2(LAST_PHASE + 1);
  localparam int DIVIDER_BITS  = $clog2(STEP_CYCLES);

  logic       gated_clock;
  logic       step_clock;
  logic       step_enable;
  logic [DIVIDER_BITS-1:0] divider;
  logic [2:0] start_sync;
  logic       start_pulse;
  logic       clock_enable;

  logic       hit_flag;
  logic       flag_clear_n;
  logic [1:0] flag_sync;
  logic [1:0] level_sync;

  logic       running;
  logic       done;
  logic       voting;
  logic       inject;
  logic       armed;
  logic       was_high;
  logic [PHASE_BITS-1:0] phase;
  logic [2:0] vote;
  logic [3:0] fired_count;
  logic [4:0] trial_bit;
  logic [4:0] code;

  logic       fired_now;
  logic       last_vote;
  logic       keep_bit;
  logic [4:0] decided_code;

  // Clock gate
  // TRIM_START and CFG_LOAD reach the gate's latch unsynchronised. A change right at a CLK edge can clip one
  // gated pulse; that is harmless because while idle only start_sync[0] and the code register (loaded with
  // the CFG_CODE it already shows) see D differ from Q. Hold CFG_CODE for a cycle around the fall of
  // CFG_LOAD, and release RST_N with both low so that no gated edge meets the reset release.
  assign start_pulse  = start_sync[1] & ~start_sync[2];
  assign clock_enable = CFG_LOAD | running
                      | (TRIM_START ^ start_sync[0])
                      | (start_sync[0] ^ start_sync[1])
                      | (start_sync[1] ^ start_sync[2]);

  clock_gate gate (
    .CLK      (CLK),
    .ENABLE   (clock_enable),
    .GATED_CLK(gated_clock)
  );

  // Step clock
  // Outside a search every gated edge is a step, so writes, aborts and starts keep their one-cycle timing.
  // CFG_LOAD and a new start pulse also step at once during a search.
  assign step_enable = clock_enable
                     & (~running | CFG_LOAD | start_pulse | divider == DIVIDER_BITS'(STEP_CYCLES - 1));

  clock_gate step_gate (
    .CLK      (CLK),
    .ENABLE   (step_enable),
    .GATED_CLK(step_clock)
  );

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)        divider <= '0;
    else if (!running) divider <= '0;
    else               divider <= divider + 1'b1;

  // Start synchroniser
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], TRIM_START};

  // Hit flag
  // The flag is held cleared except while armed, so HIT edges outside the sampling window change nothing.
  assign flag_clear_n = RST_N & armed;

  always_ff @(posedge HIT or negedge flag_clear_n)
    if (!flag_clear_n) hit_flag <= 1'b0;
    else               hit_flag <= 1'b1;

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      flag_sync  <= '0;
      level_sync <= '0;
    end else begin
      flag_sync  <= {flag_sync[0], hit_flag};
      level_sync <= {level_sync[0], HIT};
    end

  // Bit decision
  // A HIT that is already high when INJ rises makes no edge, so the level sampled before INJ counts as a hit.
  assign fired_now = flag_sync[1] | was_high;
  assign last_vote = !voting || vote == 3'(VOTES_PER_BIT - 1);
  assign keep_bit  = voting ? fired_count <= 4'(MAX_FIRED) : fired_count == '0;

  always_comb begin
    decided_code = keep_bit ? code : code & ~trial_bit;
    decided_code = decided_code | (trial_bit >> 1);
  end

  // Search sequence
  // CFG_LOAD wins over a search: it aborts one in progress and masks TRIM_START.
  always_ff @(posedge step_clock or negedge RST_N)
    if (!RST_N) begin
      running     <= 1'b0;
      done        <= 1'b0;
      voting      <= 1'b0;
      inject      <= 1'b0;
      armed       <= 1'b0;
      was_high    <= 1'b0;
      phase       <= '0;
      vote        <= '0;
      fired_count <= '0;
      trial_bit   <= 5'b10000;
      code        <= 5'd16;
    end else if (CFG_LOAD) begin
      running <= 1'b0;
      inject  <= 1'b0;
      armed   <= 1'b0;
      code    <= CFG_CODE;
    end else if (start_pulse) begin
      running     <= 1'b1;
      done        <= 1'b0;
      voting      <= TRIM_VOTES;
      inject      <= 1'b0;
      armed       <= 1'b0;
      phase       <= '0;
      vote        <= '0;
      fired_count <= '0;
      trial_bit   <= 5'b10000;
      code        <= 5'd16;
    end else if (running) begin
      phase <= phase + 1'b1;

      if (phase == PHASE_BITS'(ARM_PHASE))
        armed <= 1'b1;

      if (phase == PHASE_BITS'(INJECT_PHASE)) begin
        inject   <= 1'b1;
        was_high <= level_sync[1];
      end

      if (phase == PHASE_BITS'(SAMPLE_PHASE)) begin
        inject      <= 1'b0;
        armed       <= 1'b0;
        fired_count <= fired_count + 4'(fired_now);
      end

      if (phase == PHASE_BITS'(LAST_PHASE)) begin
        phase <= '0;
        vote  <= vote + 3'd1;

        if (last_vote) begin
          vote        <= '0;
          fired_count <= '0;
          code        <= decided_code;
          trial_bit   <= trial_bit >> 1;

          if (trial_bit[0]) begin
            running <= 1'b0;
            done    <= 1'b1;
          end
        end
      end
    end

  // Outputs
  assign INJ       = inject;
  assign TRIM_DONE = done;
  assign CODE      = CFG_LOAD ? CFG_CODE : code;

endmodule

// Integrated clock gate
// Synthesis maps it to the kit's latch-based gate cell and a clock buffer, so the enable is glitch-free at the AND.
module clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GATED_CLK
);

`ifdef SKY130_CELLS
  logic gate_output;

  sky130_fd_sc_hd__dlclkp_1 latch_and (
    .CLK (CLK),
    .GATE(ENABLE),
    .GCLK(gate_output)
  );

  // The gate alone drives the 36 flop clock pins with a 1.0 ns rise at ss_1v62_0c, so a buffer takes the load
  // (0.13 ns rise, 0.08 ns fall there). Synthesis builds no clock tree for us.
  sky130_fd_sc_hd__clkbuf_8 clock_buffer (
    .A(gate_output),
    .X(GATED_CLK)
  );
`else
  logic enable_latched;

  always_latch
    if (!CLK) enable_latched = ENABLE;

  assign GATED_CLK = CLK & enable_latched;
`endif

endmodule
