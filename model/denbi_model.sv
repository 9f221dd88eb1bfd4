module denbi_model #(
  parameter real STEP = 2.0e-9,
  parameter int  SEED = 1,
  parameter real NOISE = 1.0,
  parameter real FOLLOWER_CUBIC = 0.0,
  parameter real FOLLOWER_QUINTIC = 0.0,
  parameter real DACA_CUBIC = 0.0,
  parameter real DACA_QUINTIC = 0.0
) (
  input  logic       clk,
  input  logic [2:0] b,
  input  real        in_a,
  output real        lp_a,
  output real        bp_a,
  output real        hp_a,
  output real        f0_hz,
  output real        q
);

  // per-code f0_of, q_of, gain_of, offset_of, noise_of, written by the model bench
  `include "denbi_params.svh"

  localparam real PI = 3.14159265358979323846;

  real bp_state = 0.0;
  real lp_state = 0.0;
  real hp_now = 0.0;
  real drive_last = 0.0;
  longint unsigned random_state = 64'h9e3779b97f4a7c15 ^ longint'(SEED);

  assign f0_hz = f0_of(b);
  assign q = q_of(b);

  // xorshift64*, the same sequence under every simulator
  function real uniform();
    longint unsigned word;
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    word = random_state * 64'h2545f4914f6cdd1d;
    uniform = (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real gaussian();
    real first, second;
    first = uniform();
    second = uniform();
    gaussian = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // static odd terms of a follower copy and of a daca, per differential current
  function automatic real follower(input real current);
    follower = current * (1.0 + current * current * (FOLLOWER_CUBIC + FOLLOWER_QUINTIC * current * current));
  endfunction

  function automatic real daca(input real current);
    daca = current * (1.0 + current * current * (DACA_CUBIC + DACA_QUINTIC * current * current));
  endfunction

  // bp' = w1 (in - bp - lp) and lp' = w2 bp with w1 = w0/q and w2 = w0 q, integrated by the
  // trapezoidal rule, which is the bilinear transform of the signal-flow biquad
  always @(posedge clk) begin : update
    real half_w1, half_w2, determinant, drive, bp_rhs, lp_rhs, bp_next, lp_next;
    real summed, bp_excess, lp_excess;
    half_w1 = PI * f0_of(b) / q_of(b) * STEP;
    half_w2 = PI * f0_of(b) * q_of(b) * STEP;

    // white input noise, one-sided density noise_of over the band up to 1/(2 STEP)
    drive = in_a;
    if (NOISE != 0.0 && noise_of(b) != 0.0)
      drive = drive + NOISE * noise_of(b) * $sqrt(0.5 / STEP) * gaussian();

    // the nonlinear remainder of each integrator's input, from the last state, since it is small
    summed = drive_last - follower(bp_state) - follower(lp_state);
    bp_excess = daca(follower(summed)) - (drive_last - bp_state - lp_state);
    lp_excess = daca(follower(bp_state)) - bp_state;

    bp_rhs = (1.0 - half_w1) * bp_state - half_w1 * lp_state + half_w1 * (drive_last + drive)
             + 2.0 * half_w1 * bp_excess;
    lp_rhs = lp_state + half_w2 * bp_state + 2.0 * half_w2 * lp_excess;
    determinant = 1.0 + half_w1 + half_w1 * half_w2;
    bp_next = (bp_rhs - half_w1 * lp_rhs) / determinant;
    lp_next = (half_w2 * bp_rhs + (1.0 + half_w1) * lp_rhs) / determinant;

    bp_state <= bp_next;
    lp_state <= lp_next;
    hp_now <= drive - follower(bp_next) - follower(lp_next);
    drive_last <= drive;
  end

  // each output is a follower copy
  assign lp_a = gain_of(b) * follower(lp_state) + offset_of(b);
  assign bp_a = gain_of(b) * follower(bp_state);
  assign hp_a = gain_of(b) * follower(hp_now);

endmodule
