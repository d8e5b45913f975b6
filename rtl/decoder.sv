// ============================================================================
// decoder.sv  --  registered binary-to-thermometer decoder
// ============================================================================

`timescale 1ns / 1ps

module decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  output logic [14:0] therm,
  output logic [3:0]  bin
);

  // thermometer of the upper nibble
  logic [3:0]  upper;
  logic [14:0] therm_next;

  assign upper = code[7:4];

  for (genvar i = 0; i < 15; i++) begin : thermometer
    assign therm_next[i] = (upper > i);
  end

  // output registers
  // The binary bits are registered with the thermometer bits, so that every
  // cell of the array switches on the same clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm <= '0;
      bin   <= '0;
    end else begin
      therm <= therm_next;
      bin   <= code[3:0];
    end
  end

endmodule
