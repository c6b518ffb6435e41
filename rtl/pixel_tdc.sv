`timescale 1ns/1ps

// Time of arrival and time over threshold of one pixel. HIT's rising edge sets the hit flop, which starts the
// pixel's ring through RUN; the next CLK rising edge sets the decision flop, which stops the ring and latches TS
// as ToA, while the ring has counted fToA. ToT then counts the CLK edges with HIT high, and FLAG rises once HIT
// has fallen or ToT is full. The pixel holds its word, ignoring further hits, until the foot reads and clears it.

module pixel_tdc (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        HIT,
  input  logic        RING,
  input  logic [11:0] TS,
  input  logic        SEL,
  input  logic        CLEAR,
  input  logic        READ_CODES,
  input  logic [4:0]  CODE,
  output logic        RUN,
  output logic        FLAG,
  output tri   [22:0] DATA
);

  logic        clear_n;
  logic        hit;
  logic        stopped;
  logic        gated_clock;
  logic        armed;
  logic        hit_level;
  logic        complete;
  logic [11:0] time_of_arrival;
  logic [4:0]  fine_time;
  logic [5:0]  time_over_threshold;
  logic [22:0] word;

  // Clear
  // The foot raises CLEAR only while SEL is steady, so the AND makes no pulse on a pixel that is not read.
  assign clear_n = RST_N & ~(SEL & CLEAR);

  // Hit flop
  always_ff @(posedge HIT or negedge clear_n)
    if (!clear_n) hit <= 1'b0;
    else          hit <= 1'b1;

  // Decision flop
  // It sits on the ungated CLK: the clock gate's latch closes on the same edge, and a gate that caught the
  // hit flop half-way could clip the edge that decides. Both RUN and the ToA register follow this flop alone,
  // so a hit at the edge reads either this TS with a small fToA or the next TS with 16 or 17.
  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) stopped <= 1'b0;
    else          stopped <= hit;

  // clear_n stops the ring before the two flops reset, so their reset race cannot restart it.
  assign RUN = hit & ~stopped & clear_n;

  // ToA
  // TS steps on CLK's falling edge, so it is steady when the decision flop rises just after the rising edge.
  always_ff @(posedge stopped or negedge clear_n)
    if (!clear_n) time_of_arrival <= '0;
    else          time_of_arrival <= TS;

  // fToA ripple counter
  always_ff @(posedge RING or negedge clear_n)
    if (!clear_n) fine_time[0] <= 1'b0;
    else          fine_time[0] <= ~fine_time[0];

  for (genvar i = 1; i < 5; i++) begin : ripple
    always_ff @(negedge fine_time[i-1] or negedge clear_n)
      if (!clear_n) fine_time[i] <= 1'b0;
      else          fine_time[i] <= ~fine_time[i];
  end

  // Clock gate
  // The enable comes from the decision flop, which is synchronous to CLK, so the first gated edge is the one
  // after the decision and the gate never sees the asynchronous hit.
  clock_gate gate (
    .CLK      (CLK),
    .ENABLE   (stopped & ~complete),
    .GATED_CLK(gated_clock)
  );

  // ToT
  // HIT is sampled once into hit_level and counted one edge later, so the counter never sees it change.
  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) begin
      armed               <= 1'b0;
      hit_level           <= 1'b0;
      complete            <= 1'b0;
      time_over_threshold <= '0;
    end else begin
      armed     <= 1'b1;
      hit_level <= HIT;

      if (armed) begin
        if (!hit_level || time_over_threshold == 6'd62)
          complete <= 1'b1;
        if (hit_level)
          time_over_threshold <= time_over_threshold + 1'b1;
      end
    end

  assign FLAG = complete;

  // Bus drivers
  assign word = {time_of_arrival, fine_time, time_over_threshold[5], READ_CODES ? CODE : time_over_threshold[4:0]};

`ifdef SKY130_CELLS
  // The column bus is about 2 mm of metal, so each bit gets the two-finger driver.
  for (genvar i = 0; i < 23; i++) begin : bus_driver
    sky130_fd_sc_hd__ebufn_2 driver (
      .A   (word[i]),
      .TE_B(~SEL),
      .Z   (DATA[i])
    );
  end
`else
  assign DATA = SEL ? word : 'z;
`endif

endmodule
