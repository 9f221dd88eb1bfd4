module noise_tb;

  // CODE, STEP, SEED, SAMPLES, TONE_PEAK and TONE, written beside the run
  `include "records_setup.svh"

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic [2:0] b = CODE;
  real in_a = 0.0;
  real lp_a, bp_a, hp_a, f0_hz, q;
  int output_file;

  denbi_model #(.STEP(STEP), .SEED(SEED)) model (
    .clk(clk), .b(b), .in_a(in_a), .lp_a(lp_a), .bp_a(bp_a), .hp_a(hp_a), .f0_hz(f0_hz), .q(q));

  always #1 clk = ~clk;

  // the low-pass output of every step, after SETTLE steps
  initial begin
    output_file = $fopen("noise.txt", "w");
    for (int sample = -SETTLE; sample < SAMPLES; sample++) begin
      @(negedge clk);
      in_a = TONE_PEAK * $sin(2.0 * PI * TONE * STEP * sample);
      if (sample >= 0)
        $fwrite(output_file, "%.17e\n", lp_a);
    end
    $fclose(output_file);
    $finish;
  end

endmodule
