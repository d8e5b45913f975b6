// ============================================================================
// decoder_cosim.sv  --  single-vector wrapper of the decoder for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module decoder_cosim (
  input  logic [9:0]  in,
  output logic [18:0] out
);

  // in  = {clk, rst_n, code[7:0]}
  // out = {therm[14:0], bin[3:0]}
  decoder core (
    .clk   (in[9]),
    .rst_n (in[8]),
    .code  (in[7:0]),
    .therm (out[18:4]),
    .bin   (out[3:0])
  );

endmodule
