// ============================================================================
// decoder_check.sv  --  self-checking bench of decoder and model
// ============================================================================

`timescale 1ns / 1ps

module decoder_check #(
  parameter PARAMETERS = "equal_units.txt"
);

  localparam real PERIOD     = 1000.0 / 150.0;
  localparam int  WALK_SEED  = 5381;
  localparam int  WALK_STEPS = 4096;
  localparam int  WALK_REACH = 40;
  localparam int  REPORTED   = 20;
  localparam real TIME_LIMIT = 100000.0;

  logic        clk  = 1'b0;
  logic        rst_n;
  logic [7:0]  code = '0;
  logic [14:0] therm;
  logic [3:0]  bin;
  real         out_re, out_im, amplitude, phase_deg;

  logic [7:0]  held = '0;
  int          checks   = 0;
  int          failures = 0;

  decoder decoder (.clk, .rst_n, .code, .therm, .bin);
  sokmix_model #(.PARAMETERS(PARAMETERS)) model (.therm, .bin, .out_re, .out_im, .amplitude, .phase_deg);

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Expected outputs and checks
  // ==========================================================================

  function automatic logic [14:0] thermometer_of(input logic [7:0] value);
    logic [15:0] ones;
    ones = (16'd1 << value[7:4]) - 16'd1;
    return ones[14:0];
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL %0t ps: %s", $realtime, message);
    if (failures == REPORTED) $display("further failures are counted only");
  endtask

  // The equal-unit parameters make the amplitude at code n exactly n, so the
  // reals are compared with ==. NaN never compares equal, so it fails too.
  task automatic check(input logic [7:0] value, input string when);
    checks++;
    if ((^{therm, bin}) === 1'bx)
      fail($sformatf("code %0d %s: decoder output unknown (therm %b, bin %b)", value, when, therm, bin));
    else if (therm !== thermometer_of(value) || bin !== value[3:0])
      fail($sformatf("code %0d %s: therm %b bin %b, expected %b %b",
                     value, when, therm, bin, thermometer_of(value), value[3:0]));

    checks++;
    if (amplitude != amplitude || out_im != out_im)
      fail($sformatf("code %0d %s: model output NaN", value, when));
    else if (amplitude != real'(value) || out_im != 0.0)
      fail($sformatf("code %0d %s: amplitude %g out_im %g, expected %0d and 0",
                     value, when, amplitude, out_im, value));
  endtask

  // A code is applied on the falling edge. The outputs must keep the held code
  // up to the next rising edge and show the new one after it.
  task automatic apply(input logic [7:0] value);
    @(negedge clk);
    code = value;
    #(PERIOD / 4);
    check(held, $sformatf("before the edge that loads %0d", value));

    @(posedge clk);
    #(PERIOD / 4);
    check(value, $sformatf("after the edge, from %0d", held));
    held = value;
  endtask

  // ==========================================================================
  // Code sequences
  // ==========================================================================

  // Binary steps within one nibble: all bits, single bits, and 7 to 8
  // Icarus has no unpacked array parameters, so the list is a variable.
  logic [3:0] binary_steps [12] = '{
    4'h0, 4'hF, 4'h1, 4'h0, 4'h2, 4'h0, 4'h4, 4'h0, 4'h8, 4'h7, 4'h8, 4'h0
  };

  initial begin : sequences
    int          seed;
    int          step;
    logic [7:0]  value;

    // reset from time 0
    // Driven here rather than at the declaration, which would make no negedge.
    rst_n = 1'b0;
    #(PERIOD);
    @(negedge clk);
    rst_n = 1'b1;
    #(PERIOD / 4);
    check(8'd0, "after reset");

    // every code in order
    for (int count = 0; count < 256; count++)
      apply(count[7:0]);

    // thermometer carries, up and down
    for (int segment = 1; segment < 16; segment++) begin
      apply(8'(16 * segment - 1));
      apply(8'(16 * segment));
      apply(8'(16 * segment - 1));
    end
    for (int segment = 15; segment > 0; segment--) begin
      apply(8'(16 * segment));
      apply(8'(16 * segment - 1));
    end

    // binary bits alone
    for (int upper = 0; upper < 16; upper++)
      foreach (binary_steps[k])
        apply({upper[3:0], binary_steps[k]});

    // full scale to zero and back
    repeat (4) begin
      apply(8'd255);
      apply(8'd0);
    end
    apply(8'd255);

    // random walk
    // Steps reach up to WALK_REACH codes either way and wrap at the ends, so a
    // wrap gives a step across most of the range.
    seed = WALK_SEED;
    for (int count = 0; count < WALK_STEPS; count++) begin
      step  = $random(seed) % (WALK_REACH + 1);
      value = held + step[7:0];
      apply(value);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin : watchdog
    #(TIME_LIMIT);
    $fatal(1, "time limit of %0.0f ns reached", TIME_LIMIT);
  end

endmodule
