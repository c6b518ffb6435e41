`timescale 1ns/1fs

// Readout of 16 pixel_tdc and col_foot against a reference model of the column, with seeded random hits

module readout_tb;

  localparam int  PIXELS       = 16;
  localparam int  WORD_BITS    = 27;
  localparam real CLOCK_PERIOD = 25.0;
  localparam real RING_PERIOD  = 1.5625;
  localparam int  TOT_FULL     = 63;

  // Model states of a pixel
  localparam int IDLE     = 0;
  localparam int WAITING  = 1;
  localparam int COUNTING = 2;
  localparam int COMPLETE = 3;
  localparam int CLEARING = 4;

  // Hits are kept this far from the instants at which the logic samples them, so that the functional cell
  // models take the decision the model takes.
  localparam real GUARD      = 0.003;
  localparam real RING_GUARD = 0.005;

  logic              CLK = 1'b0;
  logic              RST_N;
  logic [PIXELS-1:0] HIT = '0;
  logic [PIXELS-1:0] RING = '0;
  logic              READ_CODES = 1'b0;
  logic [3:0]        CFG_ADDR = '0;
  logic              CFG_LOAD = 1'b0;
  logic [4:0]        CODE [PIXELS];

  wire  [PIXELS-1:0] RUN;
  wire  [PIXELS-1:0] FLAG;
  wire  [PIXELS-1:0] SEL;
  wire  [PIXELS-1:0] PIXEL_CFG_LOAD;
  tri   [22:0]       DATA;
  wire  [11:0]       TS;
  wire               CLEAR;
  wire               PIXEL_READ_CODES;
  wire               SOUT;
  wire               DVALID;

  // Column
  for (genvar k = 0; k < PIXELS; k++) begin : column
    pixel_tdc pixel (
      .CLK       (CLK),
      .RST_N     (RST_N),
      .HIT       (HIT[k]),
      .RING      (RING[k]),
      .TS        (TS),
      .SEL       (SEL[k]),
      .CLEAR     (CLEAR),
      .READ_CODES(PIXEL_READ_CODES),
      .CODE      (CODE[k]),
      .RUN       (RUN[k]),
      .FLAG      (FLAG[k]),
      .DATA      (DATA)
    );
  end

  col_foot foot (
    .CLK             (CLK),
    .RST_N           (RST_N),
    .READ_CODES      (READ_CODES),
    .CFG_ADDR        (CFG_ADDR),
    .CFG_LOAD        (CFG_LOAD),
    .FLAG            (FLAG),
    .DATA            (DATA),
    .TS              (TS),
    .SEL             (SEL),
    .CLEAR           (CLEAR),
    .PIXEL_READ_CODES(PIXEL_READ_CODES),
    .PIXEL_CFG_LOAD  (PIXEL_CFG_LOAD),
    .SOUT            (SOUT),
    .DVALID          (DVALID)
  );

  // Clock, rising edges at 12.5 ns + n x 25 ns
  always #(CLOCK_PERIOD / 2) CLK = ~CLK;

  // Rings
  // Pixels 14 and 15 run at the fast and slow ends of 5%, so that 17 counts and the slow end are both met.
  function automatic real ring_period(input int k);
    if (k == 14) return RING_PERIOD * 0.95;
    if (k == 15) return RING_PERIOD * 1.05;
    return RING_PERIOD;
  endfunction

  for (genvar k = 0; k < PIXELS; k++) begin : rings
    initial forever begin
      @(posedge RUN[k]);
      while (RUN[k] === 1'b1) begin
        #(ring_period(k) / 2);
        if (RUN[k] !== 1'b1) break;
        RING[k] = 1'b1;
        #(ring_period(k) / 2);
        RING[k] = 1'b0;
      end
    end
  end

  // Random numbers
  integer seed = 1;

  function automatic int pick(input int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  // Figures
  int failures = 0;
  int checks = 0;
  int hits_accepted = 0;
  int hits_ignored = 0;
  int hazard_hits = 0;
  int pair_hits = 0;
  int saturated_words = 0;
  int fast_words_17 = 0;
  int late_edge_words = 0;
  int words_read = 0;
  int codes_read = 0;
  int lost_words = 0;

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // Time stamp model
  // The flop delay of the cell models is measured on the first TS step and used for every prediction.
  int  stamp_count = 0;
  real flop_delay = -1.0;
  real last_fall = 0.0;
  logic [11:0] last_stamp = '0;

  // Icarus's $countones miscounts here, so the bench counts ones itself.
  function automatic int ones(input logic [31:0] value);
    int count = 0;
    for (int i = 0; i < 32; i++)
      if (value[i] === 1'b1) count++;
    return count;
  endfunction

  function automatic logic [11:0] gray_of(input int count);
    logic [11:0] binary;
    binary = 12'(count);
    return binary ^ (binary >> 1);
  endfunction

  always @(negedge CLK)
    if (RST_N === 1'b1) begin
      stamp_count++;
      last_fall = $realtime;
    end

  // TS must stay steady for most of a half period on either side of every rising edge, where pixels latch it.
  always @(TS)
    if (RST_N === 1'b1) begin
      if (flop_delay < 0) flop_delay = $realtime - last_fall;
      check(magnitude(phase_of($realtime) - CLOCK_PERIOD / 2) < 1.0,
            $sformatf("TS stepped %0.3f ns after a rising edge", phase_of($realtime)));
    end

  always @(posedge CLK)
    if (RST_N === 1'b1) begin
      check(TS === gray_of(stamp_count), $sformatf("TS %h against %h", TS, gray_of(stamp_count)));
      check(ones(32'(TS ^ last_stamp)) <= 1, $sformatf("TS stepped from %h to %h", last_stamp, TS));
      last_stamp = TS;
    end

  // Pixel model
  int          state [PIXELS];
  real         hit_time [PIXELS];
  logic [11:0] model_toa [PIXELS];
  int          model_ftoa [PIXELS];
  int          model_tot [PIXELS];

  function automatic int fine_count(input real elapsed, input real period);
    real cycles;
    cycles = (elapsed - period / 2) / period;
    if (cycles <= 0) return 0;
    return $rtoi($ceil(cycles));
  endfunction

  for (genvar k = 0; k < PIXELS; k++) begin : hit_model
    always @(posedge HIT[k])
      if (state[k] == IDLE) begin
        state[k] = WAITING;
        hit_time[k] = $realtime;
        hits_accepted++;
      end else
        hits_ignored++;
  end

  always @(posedge CLK)
    for (int k = 0; k < PIXELS; k++)
      case (state[k])
        WAITING:
          if (hit_time[k] + flop_delay < $realtime) begin
            state[k] = COUNTING;
            model_toa[k] = gray_of(stamp_count);
            model_ftoa[k] = fine_count($realtime - hit_time[k], ring_period(k));
            model_tot[k] = 0;
          end
        // ToT counts the rising edges after the deciding one, for as long as HIT is high at each
        COUNTING:
          if (HIT[k]) begin
            model_tot[k]++;
            if (model_tot[k] == TOT_FULL) state[k] = COMPLETE;
          end else
            state[k] = COMPLETE;
        default: ;
      endcase

  // Expected words, in the order of selection
  localparam int QUEUE = 64;
  logic [WORD_BITS-1:0] expected_word [QUEUE];
  bit                   expected_code [QUEUE];
  int                   queue_head = 0;
  int                   queue_tail = 0;
  logic [PIXELS-1:0]    last_select = '0;
  int                   next_code_address = 0;
  bit                   codes_seen [PIXELS];

  function automatic int one_hot_index(input logic [PIXELS-1:0] value);
    for (int k = 0; k < PIXELS; k++)
      if (value == PIXELS'(1) << k) return k;
    return -1;
  endfunction

  always @(negedge CLK)
    if (RST_N === 1'b1) begin
      int k;

      check(!((^SEL) === 1'bx) && ones(32'(SEL)) <= 1, $sformatf("SEL = %b", SEL));
      if (SEL != last_select && SEL != '0) begin
        k = one_hot_index(SEL);
        check(last_select == '0, $sformatf("SEL moved from %b to %b without a gap", last_select, SEL));
        if (PIXEL_READ_CODES === 1'b1) begin
          check(k == next_code_address, $sformatf("code read of pixel %0d, expected %0d", k, next_code_address));
          next_code_address = (k + 1) % PIXELS;
          expected_word[queue_tail % QUEUE] = {4'(k), 18'd0, CODE[k]};
          expected_code[queue_tail % QUEUE] = 1'b1;
        end else begin
          check(state[k] == COMPLETE, $sformatf("pixel %0d selected in model state %0d", k, state[k]));
          expected_word[queue_tail % QUEUE] = {4'(k), model_toa[k], 5'(model_ftoa[k]), 6'(model_tot[k])};
          expected_code[queue_tail % QUEUE] = 1'b0;
          if (model_tot[k] == TOT_FULL) saturated_words++;
          if (model_ftoa[k] == 17) fast_words_17++;
          if (model_ftoa[k] >= 16) late_edge_words++;
        end
        queue_tail++;
        check(queue_tail - queue_head <= 2, $sformatf("%0d words selected and not yet sent", queue_tail - queue_head));
      end
      last_select = SEL;
    end

  // Clears
  for (genvar k = 0; k < PIXELS; k++) begin : clear_model
    wire cleared = SEL[k] & CLEAR;

    always @(posedge cleared) begin
      check(PIXEL_READ_CODES === 1'b0, $sformatf("pixel %0d cleared by a code read", k));
      check(state[k] == COMPLETE, $sformatf("pixel %0d cleared in model state %0d", k, state[k]));
      state[k] = CLEARING;
    end

    always @(negedge cleared)
      state[k] = IDLE;
  end

  // Serial words
  logic [WORD_BITS-1:0] received;
  int                   received_bits = 0;

  task automatic take_word(input logic [WORD_BITS-1:0] word);
    logic [WORD_BITS-1:0] expected;
    bit                   code;

    if (queue_head == queue_tail) begin
      check(1'b0, $sformatf("word %h arrived with none selected", word));
      return;
    end
    expected = expected_word[queue_head % QUEUE];
    code = expected_code[queue_head % QUEUE];
    queue_head++;

    check(word[26:23] == expected[26:23], $sformatf("address %0d, expected %0d", word[26:23], expected[26:23]));
    if (code) begin
      check(word[4:0] == expected[4:0], $sformatf("pixel %0d code %0d, expected %0d", expected[26:23], word[4:0],
                                                  expected[4:0]));
      check(word[22:5] == '0, $sformatf("pixel %0d code word %h has bits above the code", expected[26:23], word));
      codes_seen[expected[26:23]] = 1'b1;
      codes_read++;
    end else begin
      check(word[22:11] == expected[22:11], $sformatf("pixel %0d ToA %h, expected %h", expected[26:23], word[22:11],
                                                      expected[22:11]));
      check(word[10:6] == expected[10:6], $sformatf("pixel %0d fToA %0d, expected %0d", expected[26:23], word[10:6],
                                                    expected[10:6]));
      check(word[5:0] == expected[5:0], $sformatf("pixel %0d ToT %0d, expected %0d", expected[26:23], word[5:0],
                                                  expected[5:0]));
      words_read++;
    end
  endtask

  always @(negedge CLK)
    if (RST_N === 1'b1) begin
      if (((^{DVALID, SOUT}) === 1'bx) && DVALID !== 1'b0)
        check(1'b0, $sformatf("DVALID %b SOUT %b", DVALID, SOUT));
      else if (DVALID) begin
        received = {received[WORD_BITS-2:0], SOUT};
        received_bits++;
        if (received_bits == WORD_BITS) begin
          take_word(received);
          received_bits = 0;
        end
      end else if (received_bits != 0) begin
        check(1'b0, $sformatf("DVALID fell after %0d bits", received_bits));
        received_bits = 0;
      end
    end

  // Hit stimulus
  bit  hits_on = 1'b0;
  int  hit_rate = 1000;
  bit  request [PIXELS];
  real request_delay [PIXELS];
  real request_width [PIXELS];

  function automatic bit requests_pending();
    for (int k = 0; k < PIXELS; k++)
      if (request[k]) return 1'b1;
    return 1'b0;
  endfunction

  for (genvar k = 0; k < PIXELS; k++) begin : hit_source
    initial forever begin
      wait (request[k]);
      #(request_delay[k]);
      HIT[k] = 1'b1;
      #(request_width[k]);
      HIT[k] = 1'b0;
      request[k] = 1'b0;
    end
  end

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real phase_of(input real t);
    return t - CLOCK_PERIOD * $floor((t - CLOCK_PERIOD / 2) / CLOCK_PERIOD) - CLOCK_PERIOD / 2;
  endfunction

  // A time within GUARD of a rising edge, or of an edge plus the flop delay, is moved later.
  function automatic bit near_edge(input real t);
    real phase;
    phase = phase_of(t);
    return phase < GUARD || phase > CLOCK_PERIOD - GUARD
        || magnitude(phase - flop_delay) < GUARD || magnitude(phase + flop_delay - CLOCK_PERIOD) < GUARD;
  endfunction

  function automatic bit near_ring_edge(input int k, input real t);
    real to_edge;
    real cycles;
    to_edge = CLOCK_PERIOD - phase_of(t + flop_delay) - flop_delay;
    cycles = (to_edge - ring_period(k) / 2) / ring_period(k);
    return magnitude(cycles - $floor(cycles + 0.5)) * ring_period(k) < RING_GUARD;
  endfunction

  // One hit from the falling edge now; hazard hits put the hit flop's output within 50 ps of the next rising edge.
  task automatic ask_hit(input int k, input real delay, input real width = -1.0);
    real now;

    now = $realtime;
    repeat (20)
      if (near_edge(now + delay) || near_ring_edge(k, now + delay)) delay += 0.004;

    if (width < 0)
      case (pick(10))
        0:       width = 0.5 + pick(24500) * 0.001;
        1:       width = CLOCK_PERIOD * (60 + pick(20)) + pick(25000) * 0.001;
        default: width = CLOCK_PERIOD * (1 + pick(20)) + pick(25000) * 0.001;
      endcase
    repeat (20)
      if (near_edge(now + delay + width)) width += 0.004;

    request_delay[k] = delay;
    request_width[k] = width;
    request[k] = 1'b1;
  endtask

  // The pixels at the ends of the ring's range get half their hits at the edge, where 16 and 17 counts come from.
  function automatic real random_delay(input int k);
    if (pick(k >= PIXELS - 2 ? 2 : 8) == 0) begin
      hazard_hits++;
      return CLOCK_PERIOD / 2 - flop_delay + (pick(101) - 50) * 0.001;
    end
    return pick(25000) * 0.001;
  endfunction

  always @(negedge CLK)
    if (hits_on) begin
      int first;
      int second;
      real delay;

      // Two pixels with their hits on the same clock, sometimes at the same instant
      if (pick(40) == 0) begin
        first = pick(PIXELS);
        second = (first + 1 + pick(PIXELS - 1)) % PIXELS;
        if (!request[first] && !request[second]) begin
          delay = random_delay(first);
          ask_hit(first, delay);
          ask_hit(second, pick(2) == 0 ? delay : pick(25000) * 0.001);
          pair_hits++;
        end
      end

      for (int k = 0; k < PIXELS; k++)
        if (!request[k] && pick(hit_rate) == 0) ask_hit(k, random_delay(k));
    end

  // Edge sweep
  // Each pixel in turn, on an idle column, gets hits whose hit flop rises 50, 20 and 5 ps before and after a
  // rising edge, each read before the next.
  int edge_hits = 0;

  task automatic edge_sweep();
    real offsets [6] = '{-0.05, -0.02, -0.005, 0.005, 0.02, 0.05};
    int  wait_cycles;

    for (int k = 0; k < PIXELS; k++)
      foreach (offsets[i]) begin
        @(negedge CLK);
        ask_hit(k, CLOCK_PERIOD / 2 - flop_delay + offsets[i], 3.3 * CLOCK_PERIOD);
        edge_hits++;
        wait_cycles = 0;
        do begin
          @(negedge CLK);
          wait_cycles++;
        end while ((request[k] || state[k] != IDLE || DVALID) && wait_cycles < 4 * WORD_BITS);
        check(wait_cycles < 4 * WORD_BITS, $sformatf("edge hit %0d of pixel %0d not read", i, k));
      end
  endtask

  // Configuration decoder
  task automatic check_config();
    for (int address = 0; address < PIXELS; address++) begin
      CFG_ADDR = 4'(address);
      #1;
      check(PIXEL_CFG_LOAD === '0, $sformatf("CFG_LOAD low, address %0d: %b", address, PIXEL_CFG_LOAD));
      CFG_LOAD = 1'b1;
      #1;
      check(PIXEL_CFG_LOAD === PIXELS'(1) << address, $sformatf("CFG_LOAD to %0d: %b", address, PIXEL_CFG_LOAD));
      CFG_LOAD = 1'b0;
      #1;
    end
  endtask

  // Trim codes
  task automatic read_codes(input int cycles);
    for (int k = 0; k < PIXELS; k++) begin
      CODE[k] = 5'(pick(32));
      codes_seen[k] = 1'b0;
    end
    next_code_address = 0;
    READ_CODES = 1'b1;
    repeat (cycles) @(negedge CLK);
    READ_CODES = 1'b0;
    repeat (WORD_BITS + 4) @(negedge CLK);
    for (int k = 0; k < PIXELS; k++)
      check(codes_seen[k], $sformatf("code of pixel %0d not read", k));
  endtask

  // Main
  initial begin
    int cycles;
    int drain;

    if (!$value$plusargs("CYCLES=%d", cycles)) cycles = 4000;
    if (!$value$plusargs("SEED=%d", seed)) seed = 1;

    foreach (state[k]) begin
      state[k] = IDLE;
      CODE[k] = 5'(pick(32));
      request[k] = 1'b0;
    end

    // RST_N falls from X after time 0, so that the RTL's asynchronous resets see an edge
    #1 RST_N = 1'b0;
    check_config();
    repeat (3) @(negedge CLK);
    #(CLOCK_PERIOD / 4);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);
    check(flop_delay >= 0 && flop_delay < 1.0, $sformatf("flop delay %0.3f ns", flop_delay));
    $display("flop delay = %0.3f ns", flop_delay);

    edge_sweep();

    // Light hits, a code read while they go on, heavy hits, a second code read, light hits
    hits_on = 1'b1;
    hit_rate = 1000;
    repeat (cycles) @(negedge CLK);
    read_codes(PIXELS * (WORD_BITS + 2) + 40);
    hit_rate = 150;
    repeat (cycles) @(negedge CLK);
    read_codes(PIXELS * (WORD_BITS + 2) + 40);
    hit_rate = 600;
    repeat (cycles) @(negedge CLK);
    hits_on = 1'b0;

    // Drain
    drain = 0;
    while (drain < 200 * PIXELS * WORD_BITS) begin
      @(negedge CLK);
      drain++;
      if (HIT == '0 && !requests_pending() && FLAG == '0 && queue_head == queue_tail && !DVALID && SEL == '0
          && received_bits == 0) break;
    end
    repeat (4) @(negedge CLK);

    for (int k = 0; k < PIXELS; k++) begin
      check(state[k] == IDLE, $sformatf("pixel %0d left in model state %0d", k, state[k]));
      if (state[k] != IDLE) lost_words++;
    end
    check(queue_head == queue_tail, $sformatf("%0d words selected and never sent", queue_tail - queue_head));
    check(words_read == hits_accepted, $sformatf("%0d words read of %0d hits", words_read, hits_accepted));

    $display("hits_accepted = %0d", hits_accepted);
    $display("hits_ignored = %0d", hits_ignored);
    $display("edge_hits = %0d", edge_hits);
    $display("hazard_hits = %0d", hazard_hits);
    $display("pair_hits = %0d", pair_hits);
    $display("saturated_words = %0d", saturated_words);
    $display("fast_words_17 = %0d", fast_words_17);
    $display("late_edge_words = %0d", late_edge_words);
    $display("words_read = %0d", words_read);
    $display("codes_read = %0d", codes_read);
    $display("lost_words = %0d", lost_words);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
