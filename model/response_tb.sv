module response_tb;

  localparam real STEP = 2.0e-9;
  localparam int SAMPLES = 40000;
  localparam real UNIT = 1.0e-6;

  logic clk = 1'b0;
  logic [2:0] b = 3'd0;
  real in_a = 0.0;
  real lp_a, bp_a, hp_a, f0_hz, q;
  real lp_base, bp_base, hp_base;
  int file;

  denbi_model #(.STEP(STEP), .NOISE(0.0)) model (
    .clk(clk), .b(b), .in_a(in_a), .lp_a(lp_a), .bp_a(bp_a), .hp_a(hp_a), .f0_hz(f0_hz), .q(q));

  always #1 clk = ~clk;

  // unit-sample response of every code, less the output before the sample
  initial begin
    file = $fopen("response.txt", "w");
    for (int code = 0; code < 8; code++) begin
      @(negedge clk);
      b = code[2:0];
      repeat (SAMPLES) @(negedge clk);
      lp_base = lp_a;
      bp_base = bp_a;
      hp_base = hp_a;
      in_a = UNIT;
      for (int sample = 0; sample < SAMPLES; sample++) begin
        @(negedge clk);
        in_a = 0.0;
        $fwrite(file, "%0d %0d %.17e %.17e %.17e\n", code, sample,
                (lp_a - lp_base) / UNIT, (bp_a - bp_base) / UNIT, (hp_a - hp_base) / UNIT);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
