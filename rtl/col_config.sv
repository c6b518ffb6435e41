`timescale 1ns/1ps

// One CFG_LOAD a pixel, from the column's CFG_LOAD and CFG_ADDR
// CFG_ADDR must be steady while CFG_LOAD is high; with CFG_LOAD low every output stays low whatever the address does.

module col_config (
  input  logic [3:0]  CFG_ADDR,
  input  logic        CFG_LOAD,
  output logic [15:0] PIXEL_CFG_LOAD
);

  always_comb
    for (int k = 0; k < 16; k++)
      PIXEL_CFG_LOAD[k] = CFG_LOAD && CFG_ADDR == 4'(k);

endmodule
