// the signal-flow equations alone: f0 = A x 125 kHz, q = 0.707, unity gain, no offset or noise

function automatic real f0_of(input logic [2:0] code);
  f0_of = 125.0e3 * (1.0 + code);
endfunction

function automatic real q_of(input logic [2:0] code);
  q_of = 0.7071;
endfunction

function automatic real gain_of(input logic [2:0] code);
  gain_of = 1.0;
endfunction

function automatic real offset_of(input logic [2:0] code);
  offset_of = 0.0;
endfunction

function automatic real noise_of(input logic [2:0] code);
  noise_of = 0.0;
endfunction
