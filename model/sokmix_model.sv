// ============================================================================
// sokmix_model.sv  --  real-number model of the mixing DAC's output phasor
// ============================================================================

`timescale 1ns / 1ps

module sokmix_model #(
  parameter PARAMETERS = "sokmix_model.txt"
) (
  input  logic [14:0] therm,
  input  logic [3:0]  bin,
  output real         out_re,
  output real         out_im,
  output real         amplitude,
  output real         phase_deg
);

  localparam int CELLS = 19;
  localparam real PI = 3.14159265358979;

  // Parameters of one corner
  // Cells 0 to 14 are t1 to t15, on with therm[0] to therm[14]; cells 15 to 18 are
  // b1, b2, b4 and b8, on with bin[0] to bin[3].
  real leak_re, leak_im;
  real cell_re [CELLS];
  real cell_im [CELLS];
  real c1_re, c1_im, c2_re, c2_im;
  real full_scale;
  logic loaded = 1'b0;

  string expected_name [CELLS + 4];
  initial begin : read_parameters
    int    file, count;
    string name;
    real   re, im;

    expected_name[0] = "leak";
    for (int k = 0; k < 15; k++) expected_name[k + 1] = $sformatf("t%0d", k + 1);
    expected_name[16] = "b1";
    expected_name[17] = "b2";
    expected_name[18] = "b4";
    expected_name[19] = "b8";
    expected_name[20] = "c1";
    expected_name[21] = "c2";
    expected_name[22] = "full_scale";

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "model parameters %s: cannot open", PARAMETERS);
    for (int k = 0; k < CELLS + 4; k++) begin
      count = $fscanf(file, "%s %f %f\n", name, re, im);
      if (count != 3 || name != expected_name[k])
        $fatal(1, "model parameters %s: line %0d is not '%s re im'", PARAMETERS, k + 1, expected_name[k]);
      case (k)
        0:       begin leak_re = re; leak_im = im; end
        20:      begin c1_re = re; c1_im = im; end
        21:      begin c2_re = re; c2_im = im; end
        22:      full_scale = re;
        default: begin cell_re[k - 1] = re; cell_im[k - 1] = im; end
      endcase
    end
    $fclose(file);
    if (!(full_scale > 0.0)) $fatal(1, "model parameters %s: full_scale is not positive", PARAMETERS);
    loaded = 1'b1;
  end

  // Output phasor: L + C(|S|) S
  // S is the sum of the on cells' phasors, and C = 1 + c1 x + c2 x^2 with x = |S| / full_scale.
  // An unknown bit, or parameters not read yet, gives NaN on every output, so that a
  // bench comparing reals cannot pass over it.
  real sum_re, sum_im, x, gain_re, gain_im;
  always @(therm or bin or loaded) begin
    if (!loaded || (^{therm, bin}) === 1'bx) begin
      out_re    = 0.0 / 0.0;
      out_im    = out_re;
      amplitude = out_re;
      phase_deg = out_re;
    end else begin
      sum_re = 0.0;
      sum_im = 0.0;
      for (int k = 0; k < CELLS; k++)
        if ((k < 15) ? therm[k] : bin[k - 15]) begin
          sum_re = sum_re + cell_re[k];
          sum_im = sum_im + cell_im[k];
        end

      x       = $sqrt(sum_re * sum_re + sum_im * sum_im) / full_scale;
      gain_re = 1.0 + c1_re * x + c2_re * x * x;
      gain_im =       c1_im * x + c2_im * x * x;

      out_re    = leak_re + gain_re * sum_re - gain_im * sum_im;
      out_im    = leak_im + gain_re * sum_im + gain_im * sum_re;
      amplitude = $sqrt(out_re * out_re + out_im * out_im);
      phase_deg = $atan2(out_im, out_re) * 180.0 / PI;
    end
  end

endmodule
