// ============================================================================
// decoder_reset.sv  --  asynchronous reset test of decoder and model
// ============================================================================

`timescale 1ns / 1ps

module decoder_reset #(
  parameter PARAMETERS = "equal_units.txt"
);

  localparam real PERIOD     = 1000.0 / 150.0;
  localparam int  CODE_SEED  = 977;
  localparam real SETTLE     = 0.001;
  localparam real POLL       = 0.25;
  localparam int  REPORTED   = 20;
  localparam real TIME_LIMIT = 10000.0;

  logic        clk  = 1'b0;
  logic        rst_n;
  logic [7:0]  code = '0;
  logic [14:0] therm;
  logic [3:0]  bin;
  real         out_re, out_im, amplitude, phase_deg;

  logic        armed    = 1'b0;
  int          rises    = 0;
  int          checks   = 0;
  int          failures = 0;

  decoder decoder (.clk, .rst_n, .code, .therm, .bin);
  sokmix_model #(.PARAMETERS(PARAMETERS)) model (.therm, .bin, .out_re, .out_im, .amplitude, .phase_deg);

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) rises++;

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED) $display("FAIL %0t ps: %s", $realtime, message);
    if (failures == REPORTED) $display("further failures are counted only");
  endtask

  function automatic logic unknown_outputs();
    return (^{therm, bin}) === 1'bx
        || out_re != out_re || out_im != out_im || amplitude != amplitude || phase_deg != phase_deg;
  endfunction

  task automatic check_known(input string when);
    checks++;
    if (unknown_outputs())
      fail($sformatf("%s: unknown output (therm %b, bin %b, out_re %g, out_im %g, amplitude %g, phase %g)",
                     when, therm, bin, out_re, out_im, amplitude, phase_deg));
  endtask

  // Code 0 of the equal-unit parameters gives exactly 0 on every model output.
  task automatic check_zero(input string when);
    check_known(when);
    checks++;
    if (therm !== '0 || bin !== '0 || out_re != 0.0 || out_im != 0.0 || amplitude != 0.0 || phase_deg != 0.0)
      fail($sformatf("%s with code %0d: therm %b bin %b amplitude %g out_im %g, expected code 0",
                     when, code, therm, bin, amplitude, out_im));
  endtask

  task automatic check_code(input logic [7:0] value, input string when);
    logic [15:0] ones;
    ones = (16'd1 << value[7:4]) - 16'd1;
    check_known(when);
    checks++;
    if (therm !== ones[14:0] || bin !== value[3:0] || amplitude != real'(value) || out_im != 0.0)
      fail($sformatf("%s: therm %b bin %b amplitude %g, expected code %0d", when, therm, bin, amplitude, value));
  endtask

  // Every output change after reset first acted must be known.
  always @(therm or bin or out_re or out_im or amplitude or phase_deg)
    if (armed) check_known("output change");

  // ==========================================================================
  // Sequences
  // ==========================================================================

  // Checks zero-code outputs every POLL ns for a while, clock edges included.
  task automatic hold_zero(input real duration, input string when);
    real waited;
    for (waited = 0.0; waited < duration; waited += POLL) begin
      check_zero(when);
      #(POLL);
    end
  endtask

  // Checks zero-code outputs every POLL ns up to the next rising clock edge.
  task automatic zero_until_rise(input string when);
    int start;
    start = rises;
    while (rises == start) begin
      check_zero(when);
      #(POLL);
    end
  endtask

  // Releases reset between two edges with a non-zero code. The outputs must
  // stay at code 0 up to the next rising edge and show the code after it.
  task automatic release_between_edges(input logic [7:0] value, input string when);
    code = value;
    #(PERIOD / 5);
    rst_n = 1'b1;
    #(SETTLE);
    zero_until_rise({"after release ", when});
    #(PERIOD / 4);
    check_code(value, {"first edge after release ", when});
  endtask

  task automatic run_codes(input int count, inout int seed);
    logic [7:0] value;
    repeat (count) begin
      @(negedge clk);
      value = 8'({$random(seed)} % 255 + 1);
      code  = value;
      @(posedge clk);
      #(PERIOD / 4);
      check_code(value, "running");
    end
  endtask

  initial begin : sequences
    int seed;

    seed = CODE_SEED;

    // reset from time 0 with a non-zero code
    // rst_n is driven here and not at its declaration, because an initial value
    // there makes no negedge event and the registers would stay X.
    code  = 8'hA5;
    rst_n = 1'b0;
    #(SETTLE);
    armed = 1'b1;
    hold_zero(3 * PERIOD, "reset from time 0");

    // release while the clock is high
    @(posedge clk);
    release_between_edges(8'h96, "with clock high");
    run_codes(8, seed);

    // assert while the clock is low at full scale
    @(negedge clk);
    code = 8'hFF;
    @(posedge clk);
    #(PERIOD / 4);
    check_code(8'hFF, "full scale before reset");
    @(negedge clk);
    #(PERIOD / 5);
    rst_n = 1'b0;
    #(SETTLE);
    hold_zero(PERIOD, "reset asserted mid-run, clock low");
    code = 8'h81;
    hold_zero(1.5 * PERIOD, "reset held, code changed");

    // release while the clock is low
    @(negedge clk);
    release_between_edges(8'h3C, "with clock low");
    run_codes(8, seed);

    // short pulse between two edges, clock high
    @(posedge clk);
    #(PERIOD / 8);
    check_code(code, "before a short reset pulse");
    rst_n = 1'b0;
    #(SETTLE);
    hold_zero(PERIOD / 4, "short reset pulse");
    rst_n = 1'b1;
    #(SETTLE);
    zero_until_rise("after a short reset pulse");
    #(PERIOD / 4);
    check_code(code, "first edge after a short reset pulse");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin : watchdog
    #(TIME_LIMIT);
    $fatal(1, "time limit of %0.0f ns reached", TIME_LIMIT);
  end

endmodule
