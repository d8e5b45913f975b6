// ============================================================================
// model_sweep.sv  --  all 256 codes through the decoder and the model
// ============================================================================

`timescale 1ns / 1ps

module model_sweep #(
  parameter PARAMETERS = "sokmix_model.txt",
  parameter TABLE      = "model_sweep.csv"
);

  localparam real PERIOD = 6.667;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  code = '0;
  logic [14:0] therm;
  logic [3:0]  bin;
  real         out_re, out_im, amplitude, phase_deg;

  decoder decoder (.clk, .rst_n, .code, .therm, .bin);
  sokmix_model #(.PARAMETERS(PARAMETERS)) model (.therm, .bin, .out_re, .out_im, .amplitude, .phase_deg);

  always #(PERIOD / 2) clk = ~clk;

  // Codes change on the falling edge and are read one rising edge later.
  initial begin : sweep
    int table_file;

    rst_n = 1'b0;
    table_file = $fopen(TABLE, "w");
    if (table_file == 0) $fatal(1, "cannot write %s", TABLE);
    $fdisplay(table_file, "code,out_re,out_im,amplitude,phase_deg");

    @(negedge clk) rst_n = 1'b1;
    for (int value = 0; value < 256; value++) begin
      code = value[7:0];
      @(posedge clk);
      #1;
      $fdisplay(table_file, "%0d,%.12e,%.12e,%.12e,%.9f", value, out_re, out_im, amplitude, phase_deg);
      @(negedge clk);
    end
    $fclose(table_file);
    $finish;
  end

endmodule
