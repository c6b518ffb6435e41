`timescale 1ns/1ps

// Column time stamp. A binary count steps on CLK's falling edge and its Gray code is registered, so exactly one TS
// line toggles a cycle and TS is steady for half a period on either side of every rising edge that latches it.

module gray (
  input  logic        CLK,
  input  logic        RST_N,
  output logic [11:0] TS
);

  logic [11:0] count;
  logic [11:0] next_count;

  assign next_count = count + 1'b1;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      count <= '0;
      TS    <= '0;
    end else begin
      count <= next_count;
      TS    <= next_count ^ (next_count >> 1);
    end

endmodule
