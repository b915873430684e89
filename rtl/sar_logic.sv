module sar_logic (
  input  logic        q,
  input  logic        rdy,
  input  logic        smp,
  input  logic        pd,
  output logic [17:0] ctrl_p,
  output logic [17:0] ctrl_n,
  output logic        long_settle,
  output logic        done,
  output logic        dready,
  output logic [9:0]  d
);

  logic        clear;
  logic [10:1] flag;
  logic [10:1] taken;
  logic [10:1] enable;
  logic [10:1] strobe_n;
  logic [10:1] strobe;
  logic [9:1]  p_higher;
  logic [9:1]  n_higher;
  logic [9:0]  decided;
  logic [9:0]  code;
  logic        code_open;

  assign clear = pd | smp;

  // one rdy pulse per decision
  // Each decision's flag is a latch, open while that decision's gated clock
  // is low, that takes the decision (its bit pair, or done for the tenth) as
  // the clock falls. The enables therefore change only while rdy is low, and
  // a plain nand gives glitch-free clocks. The kit's clock-gate cells are not
  // used. Odd decisions keep the flag inverted, so that each enable is one
  // nor or and of two flags.
  for (genvar k = 1; k <= 10; k++) begin : decision
    if (k == 1)
      assign enable[k] = flag[k];
    else if (k % 2 == 0)
      assign enable[k] = ~(flag[k - 1] | flag[k]);
    else
      assign enable[k] = flag[k - 1] & flag[k];

    // each flag closes a loop through its own gate, which Verilator reports
    // verilator lint_off UNOPTFLAT
    logic gated_n, next, kept;
    // verilator lint_on UNOPTFLAT

    sar_logic_gate gate (
      .clock   (rdy),
      .enable  (enable[k]),
      .gated_n (gated_n)
    );

    assign strobe_n[k] = gated_n;
    assign strobe[k]   = ~gated_n;
    assign next        = (k % 2 == 0) ? taken[k] : ~taken[k];

    always_latch
      if (gated_n)
        kept = next;

    assign flag[k] = kept;
  end

  // comparator result of decisions 1 to 9, both zero until taken
  // q goes straight to the data pins. Gating it with each enable saved 4 uW
  // but tripled the load on the comparator's output latch, which slowed every
  // decision by 0.2 ns at slow_cold.
  for (genvar k = 1; k <= 9; k++) begin : result
    logic p, n;

    always_ff @(posedge strobe[k] or posedge clear) begin
      if (clear) begin
        p <= 1'b0;
        n <= 1'b0;
      end else begin
        p <= q;
        n <= ~q;
      end
    end

    assign p_higher[k] = p;
    assign n_higher[k] = n;
    assign taken[k]    = p | n;
  end

  // msb groups, higher side drops a, lower side raises b, a8 and a7 start at vref
  assign ctrl_p[3:0] = {n_higher[2], n_higher[1], ~p_higher[2], ~p_higher[1]};
  assign ctrl_n[3:0] = {p_higher[2], p_higher[1], ~n_higher[2], ~n_higher[1]};

  // vcm groups 6 to 2, then a1, up on the lower side and dn on the higher
  for (genvar group = 0; group < 6; group++) begin : vcm_group
    assign ctrl_p[5 + 2 * group -: 2] = {p_higher[group + 3], n_higher[group + 3]};
    assign ctrl_n[5 + 2 * group -: 2] = {n_higher[group + 3], p_higher[group + 3]};
  end

  // b1 moves on the p side only
  assign ctrl_p[17:16] = {p_higher[9], n_higher[9]};
  assign ctrl_n[17:16] = 2'b00;

  // long settling after decisions 1 to 3
  // Taken from the decision-4 pair, which moves on a rising edge of rdy. The
  // flags move as rdy falls, just when clockgen starts the delay and reads long.
  assign long_settle = ~taken[4];

  // output code on the tenth decision
  // The code latches are open while the tenth gated clock is high, and in pd,
  // where the cleared bits give zero. d0 is gated by the decision-9 pair,
  // which is low in pd and steady while the latches close.
  for (genvar k = 1; k <= 9; k++) begin : code_bit
    assign decided[10 - k] = p_higher[k];
  end

  assign decided[0] = q & taken[9];

  // A tenth decision just before CLKS rises leaves the latches open while
  // smp clears the bits, so smp closes them first and D keeps the new code.
  assign code_open = pd | (strobe[10] & ~smp);

  always_latch
    if (code_open)
      code = decided;

  assign d = code;

  // DONE and the clock stop
  always_ff @(posedge strobe[10] or posedge clear) begin
    if (clear)
      done <= 1'b0;
    else
      done <= 1'b1;
  end

  assign taken[10] = done;
  assign dready    = done;

endmodule

// kept as its own module through synthesis, so each gated clock is one gate
module sar_logic_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_n
);

  assign gated_n = ~(clock & enable);

endmodule
