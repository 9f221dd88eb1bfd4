`timescale 1ns / 1ps

module logic_tb;

  localparam real F_UNIT = 125.0e3;
  localparam real Q_IDEAL = 0.7071;
  localparam real TOLERANCE = 1.0e-9;
  localparam real PI = 3.14159265358979;
  localparam real TONE_HZ = 250.0e3;
  localparam real TONE_A = 1.0e-6;
  localparam int WATCHDOG_CYCLES = 20000;

  logic       clk = 1'b0;
  logic       sample_clk = 1'b0;
  logic       rst_n;
  logic       load;
  logic [2:0] code;
  wire  [2:0] b;

  real in_a = 0.0;
  real lp_a, bp_a, hp_a, f0_hz, q;

  int failures = 0;
  int cycles = 0;
  time last_edge = 0;
  bit tone_on = 1'b0;
  real lp_peak = 0.0;
  real output_peak = 0.0;

  denbi_ctrl dut (
    .clk  (clk),
    .rst_n(rst_n),
    .load (load),
    .code (code),
    .b    (b)
  );

  denbi_model #(.STEP(2.0e-9), .SEED(1)) model (
    .clk  (sample_clk),
    .b    (b),
    .in_a (in_a),
    .lp_a (lp_a),
    .bp_a (bp_a),
    .hp_a (hp_a),
    .f0_hz(f0_hz),
    .q    (q)
  );

  // clocks, register at 50 MHz and model steps of 2 ns
  always #10 clk = ~clk;
  always #1 sample_clk = ~sample_clk;

  // watchdog by clock cycles, so a hung sequence ends with no figure
  always @(posedge clk) begin
    cycles++;
    if (cycles > WATCHDOG_CYCLES) begin
      $display("watchdog: bench stopped after %0d clock cycles", cycles);
      $finish;
    end
  end

  // b may move only on a rising clock edge or at reset
  always @(posedge clk) last_edge = $time;

  always @(b)
    if (rst_n === 1'b1 && $time != last_edge) fail($sformatf("b changed to %b away from a clock edge", b));

  // tone into the model, outputs checked at every step
  always @(posedge sample_clk) begin
    in_a <= tone_on ? TONE_A * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9) : 0.0;
    if (!finite(lp_a) || !finite(bp_a) || !finite(hp_a))
      fail($sformatf("model output not finite: lp %g, bp %g, hp %g", lp_a, bp_a, hp_a));
    if (abs(lp_a) > lp_peak) lp_peak = abs(lp_a);
    if (abs(lp_a) > output_peak) output_peak = abs(lp_a);
    if (abs(bp_a) > output_peak) output_peak = abs(bp_a);
    if (abs(hp_a) > output_peak) output_peak = abs(hp_a);
  end

  function automatic bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real lp_gain(input real f, input real f0, input real quality);
    real x;
    x = f / f0;
    return 1.0 / $sqrt((1.0 - x * x) ** 2 + (x / quality) ** 2);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %t", message, $realtime);
  endtask

  task automatic expect_code(input logic [2:0] value, input string step);
    real f0_expected;
    f0_expected = F_UNIT * (1.0 + value);
    if (b !== value)
      fail($sformatf("%s: b = %b, expected %b", step, b, value));
    if (!(abs(f0_hz - f0_expected) <= TOLERANCE * f0_expected))
      fail($sformatf("%s: f0 = %.6f Hz, expected %.6f Hz", step, f0_hz, f0_expected));
    if (!(abs(q - Q_IDEAL) <= TOLERANCE * Q_IDEAL))
      fail($sformatf("%s: q = %.6f, expected %.6f", step, q, Q_IDEAL));
  endtask

  // inputs move on the falling edge, half a period from the edge that samples them
  task automatic load_code(input logic [2:0] value, input string step);
    @(negedge clk);
    code = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    expect_code(value, $sformatf("%s, load of %0d", step, value));
  endtask

  task automatic hold_cycles(input int count, input logic [2:0] value, input string step);
    repeat (count) begin
      @(negedge clk);
      code = ~code;
      expect_code(value, step);
    end
  endtask

  // tone segment, lp peak over the last tone periods against the ideal response
  task automatic tone_segment(input logic [2:0] value);
    real expected;
    #30000;
    lp_peak = 0.0;
    #8000;
    expected = TONE_A * lp_gain(TONE_HZ, F_UNIT * (1.0 + value), Q_IDEAL);
    $display("tone at code %0d: lp peak %.4g A, ideal %.4g A", value, lp_peak, expected);
    if (abs(lp_peak - expected) > 0.02 * expected)
      fail($sformatf("tone at code %0d: lp peak %.4g A, expected %.4g A", value, lp_peak, expected));
  endtask

  // all bits flip together both ways, then neighbouring bits move against each other
  localparam logic [23:0] PATTERN = {3'd3, 3'd4, 3'd3, 3'd5, 3'd2, 3'd5, 3'd0, 3'd7};

  initial begin
    $timeformat(-9, 1, " ns", 1);

    // reset with the inputs unknown
    rst_n = 1'b0;
    load = 1'bx;
    code = 3'bxxx;
    #1 expect_code(3'd0, "reset at power-up");
    repeat (2) @(negedge clk);
    load = 1'b0;
    code = 3'd0;
    rst_n = 1'b1;
    hold_cycles(3, 3'd0, "released, load low");

    // every code up and down, then every bit both ways
    for (int value = 0; value < 8; value++) load_code(value, "ascending");
    for (int value = 7; value >= 0; value--) load_code(value, "descending");
    for (int i = 0; i < 8; i++) load_code(PATTERN[3 * i +: 3], "bit pattern");

    // a strobe between two rising edges must not load
    load_code(3'd1, "before short strobe");
    @(posedge clk);
    #3 code = 3'd6;
    load = 1'b1;
    #5 load = 1'b0;
    hold_cycles(3, 3'd1, "short strobe");

    // load held low across edges
    code = 3'd6;
    hold_cycles(8, 3'd1, "load held low");

    // code change under signal
    tone_on = 1'b1;
    tone_segment(3'd1);
    load_code(3'd6, "under signal");
    tone_segment(3'd6);
    load_code(3'd0, "under signal");
    tone_segment(3'd0);
    load_code(3'd7, "under signal");
    tone_segment(3'd7);
    tone_on = 1'b0;
    $display("largest model output %.4g A", output_peak);
    if (output_peak > 2.0 * TONE_A)
      fail($sformatf("model output peak %.4g A above twice the tone amplitude", output_peak));

    // reset during a load acts at once and blocks loads until released
    load_code(3'd5, "before reset");
    @(negedge clk);
    code = 3'd2;
    load = 1'b1;
    @(posedge clk);
    #4 rst_n = 1'b0;
    #1 expect_code(3'd0, "reset asserted during a load");
    repeat (3) begin
      @(negedge clk);
      code = code + 3'd1;
      expect_code(3'd0, "reset low, load high");
    end
    load = 1'b0;
    rst_n = 1'b1;
    hold_cycles(2, 3'd0, "released after reset");
    load_code(3'd3, "after reset");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
