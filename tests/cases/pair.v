module pair(CLK, RST_N, D, SEL, Q, Y);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] D;
  wire [1:0] D;
  input SEL;
  wire SEL;
  output [1:0] Q;
  wire [1:0] Q;
  output Y;
  wire Y;
  wire _0_;
  wire \state[1] ;
  wire mixed;
  wire [1:0] tie;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(CLK),
    .D(D[0]),
    .Q(_0_),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__sdfbbp_1 \flop.high  (
    .CLK(CLK),
    .D(D[1]),
    .Q(\state[1] ),
    .RESET_B(tie[1]),
    .SCD(tie[0]),
    .SCE(tie[0]),
    .SET_B(RST_N)
  );
  sky130_fd_sc_hd__mux2_1 _2_ (
    .A0(_0_),
    .A1(\state[1] ),
    .S(SEL),
    .X(mixed)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(mixed),
    .Y(Y)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(tie[1]),
    .LO(tie[0])
  );
  assign Q[0] = _0_;
  assign Q[1] = \state[1] ;
endmodule
