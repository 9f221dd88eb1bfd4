module denbi_model #(
  parameter real STEP = 2.0e-9,
  parameter int  SEED = 1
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

  localparam real PI = 3.14159265358979;

  real bp_state = 0.0;
  real lp_state = 0.0;
  real hp_last = 0.0;

  assign f0_hz = f0_of(b);
  assign q = q_of(b);

  // states of the signal-flow graph, trapezoidal step:
  // d bp/dt = (w0/q) hp, d lp/dt = q w0 bp, hp = in - bp - lp
  always @(posedge clk) begin : step
    real w0, alpha, gamma, drive, bp_next, lp_next;
    w0 = 2.0 * PI * f0_of(b);
    alpha = STEP * w0 / q_of(b) / 2.0;
    gamma = STEP * w0 * q_of(b) / 2.0;
    drive = in_a;
    bp_next = (bp_state + alpha * (hp_last + drive - lp_state - gamma * bp_state))
              / (1.0 + alpha + alpha * gamma);
    lp_next = lp_state + gamma * (bp_state + bp_next);
    hp_last <= drive - bp_next - lp_next;
    bp_state <= bp_next;
    lp_state <= lp_next;
  end

  assign lp_a = gain_of(b) * lp_state + offset_of(b);
  assign bp_a = gain_of(b) * bp_state;
  assign hp_a = gain_of(b) * hp_last;

endmodule
