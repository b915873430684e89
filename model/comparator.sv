`timescale 1ps / 1fs

module comparator (
  input  real  inp,
  input  real  inn,
  input  logic clkc,
  output logic q,
  output logic rdy
);

  import zanvik_params::*;

  int unsigned seed = 1;
  bit          noisy = 1'b1;
  logic [63:0] state;
  bit          spare_ready = 1'b0;
  real         spare;

  logic        look = 1'b0;
  logic        outcome;
  int unsigned decision = 0;
  int unsigned due;

  initial begin
    q = 1'b0;
    rdy = 1'b0;
    void'($value$plusargs("noise=%d", noisy));
    void'($value$plusargs("seed=%d", seed));
    state = mix({32'h9e3779b9, seed});
  end

  // splitmix64, so that nearby seeds give unrelated sequences
  function automatic logic [63:0] mix(input logic [63:0] x);
    x = x + 64'h9e3779b97f4a7c15;
    x = (x ^ (x >> 30)) * 64'hbf58476d1ce4e5b9;
    x = (x ^ (x >> 27)) * 64'h94d049bb133111eb;
    return x ^ (x >> 31);
  endfunction

  // xorshift64*, uniform on (0, 1]
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Box-Muller, two draws a pair
  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // t = t1mv + tau ln(1 mV / |v|)
  function automatic real decision_time(input real v);
    real time_s = comp_t1mv + comp_tau * $ln(1.0e-3 / (v < 0.0 ? -v : v));
    return time_s < 0.0 ? 0.0 : time_s;
  endfunction

  // The plates are read after the cdac has refreshed them for this clock
  // edge, which the nonblocking step guarantees.
  always @(posedge clkc)
    look <= 1'b1;

  always @(posedge look) begin
    real v;
    v = inp - inn + comp_offset + (noisy ? comp_noise * gaussian() : 0.0);
    look = 1'b0;
    decision++;
    outcome = v > 0.0;
    if (v != 0.0)
      due <= #(ps(decision_time(v))) decision;
  end

  // q ahead of rdy, so that the register takes the new decision
  always @(due)
    if (due == decision && clkc) begin
      q = outcome;
      rdy <= 1'b1;
    end

  // a falling clock resets the latch and drops any decision still pending
  always @(negedge clkc) begin
    decision++;
    if (rdy)
      rdy <= #(ps(t_reset)) 1'b0;
  end

endmodule
