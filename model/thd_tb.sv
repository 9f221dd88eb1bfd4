module thd_tb;

  // CODE, STEP, HARMONICS and the static odd terms, written beside the run
  `include "records_setup.svh"

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic [2:0] b = CODE;
  real in_a = 0.0;
  real lp_a, bp_a, hp_a, f0_hz, q;
  real cosine_sum [1:HARMONICS];
  real sine_sum [1:HARMONICS];
  real amplitude, tone, phase;
  int points, settle, measured, samples, start, input_file, output_file, status;

  denbi_model #(.STEP(STEP), .NOISE(0.0), .FOLLOWER_CUBIC(FOLLOWER_CUBIC), .FOLLOWER_QUINTIC(FOLLOWER_QUINTIC),
                .DACA_CUBIC(DACA_CUBIC), .DACA_QUINTIC(DACA_QUINTIC)) model (
    .clk(clk), .b(b), .in_a(in_a), .lp_a(lp_a), .bp_a(bp_a), .hp_a(hp_a), .f0_hz(f0_hz), .q(q));

  always #1 clk = ~clk;

  // thd_points.txt: the number of points, then per line the peak input, tone, settling and
  // measured periods; the tone is moved onto a whole number of steps per record
  initial begin
    input_file = $fopen("thd_points.txt", "r");
    output_file = $fopen("thd.txt", "w");
    status = $fscanf(input_file, "%d\n", points);
    for (int point = 0; point < points; point++) begin
      status = $fscanf(input_file, "%e %e %d %d\n", amplitude, tone, settle, measured);
      samples = $rtoi(measured / (tone * STEP) + 0.5);
      tone = measured / (samples * STEP);
      start = $rtoi(settle / (tone * STEP) + 0.5);
      for (int harmonic = 1; harmonic <= HARMONICS; harmonic++) begin
        cosine_sum[harmonic] = 0.0;
        sine_sum[harmonic] = 0.0;
      end

      // a harmonic's magnitude over whole periods does not depend on where the sum starts
      for (int sample = 0; sample < start + samples; sample++) begin
        @(negedge clk);
        phase = 2.0 * PI * tone * STEP * sample;
        in_a = amplitude * $sin(phase);
        if (sample >= start)
          for (int harmonic = 1; harmonic <= HARMONICS; harmonic++) begin
            cosine_sum[harmonic] = cosine_sum[harmonic] + lp_a * $cos(harmonic * phase);
            sine_sum[harmonic] = sine_sum[harmonic] + lp_a * $sin(harmonic * phase);
          end
      end

      $fwrite(output_file, "%.17e %.17e", amplitude, tone);
      for (int harmonic = 1; harmonic <= HARMONICS; harmonic++)
        $fwrite(output_file, " %.17e", 2.0 / samples * $sqrt(cosine_sum[harmonic] * cosine_sum[harmonic]
                                                            + sine_sum[harmonic] * sine_sum[harmonic]));
      $fwrite(output_file, "\n");
    end
    $fclose(output_file);
    $finish;
  end

endmodule
