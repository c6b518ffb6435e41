`timescale 1ns/1ps

// Logic at the column's foot: time stamp, readout and configuration decoder

module col_foot (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        READ_CODES,
  input  logic [3:0]  CFG_ADDR,
  input  logic        CFG_LOAD,
  input  logic [15:0] FLAG,
  input  logic [22:0] DATA,
  output logic [11:0] TS,
  output logic [15:0] SEL,
  output logic        CLEAR,
  output logic        PIXEL_READ_CODES,
  output logic [15:0] PIXEL_CFG_LOAD,
  output logic        SOUT,
  output logic        DVALID
);

  gray time_stamp (
    .CLK  (CLK),
    .RST_N(RST_N),
    .TS   (TS)
  );

  col_readout readout (
    .CLK             (CLK),
    .RST_N           (RST_N),
    .READ_CODES      (READ_CODES),
    .FLAG            (FLAG),
    .DATA            (DATA),
    .SEL             (SEL),
    .CLEAR           (CLEAR),
    .PIXEL_READ_CODES(PIXEL_READ_CODES),
    .SOUT            (SOUT),
    .DVALID          (DVALID)
  );

  col_config config_decoder (
    .CFG_ADDR      (CFG_ADDR),
    .CFG_LOAD      (CFG_LOAD),
    .PIXEL_CFG_LOAD(PIXEL_CFG_LOAD)
  );

endmodule
