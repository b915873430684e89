module sar_logic (
  input  logic        q,
  input  logic        rdy,
  input  logic        smp,
  input  logic        pd,
  output logic [17:0] ctrl_p,
  output logic [17:0] ctrl_n,
  output logic        ack,
  output logic        long_settle,
  output logic        done,
  output logic        dready,
  output logic [9:0]  d
);

  logic        clear, clear_n, q_n;
  logic [10:1] flag;
  logic [10:1] taken;
  logic [10:1] enable;
  logic [10:1] strobe_n;
  logic [9:1]  p_higher, p_lower;
  logic [9:1]  n_higher, n_lower;
  logic [9:0]  decided;
  logic [9:0]  code;
  logic        odd_step, even_step;
  logic        code_open;

  assign clear   = pd | smp;
  assign clear_n = ~clear;
  assign q_n     = ~q;

  // one rdy pulse per decision
  // Each decision's flag is a latch, open while that decision's gate is
  // high, that takes the decision as rdy falls. The enables therefore change
  // only while rdy is low, and the set gates below cannot glitch. Odd
  // decisions keep the flag inverted, so that each enable is one nor or and
  // of two flags.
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
    assign next        = (k % 2 == 0) ? taken[k] : ~taken[k];

    always_latch
      if (gated_n)
        kept = next;

    assign flag[k] = kept;
  end

  // bit pairs of decisions 1 to 9
  // A nand3 of rdy, the enable and q sets one latch of the pair while rdy is
  // high, so a control follows rdy by two gates and no clock tree.
  for (genvar k = 1; k <= 9; k++) begin : result
    logic set_p_n, set_n_n;

    sar_logic_set set_p (
      .clock  (rdy),
      .enable (enable[k]),
      .data   (q),
      .set_n  (set_p_n)
    );

    sar_logic_set set_n (
      .clock  (rdy),
      .enable (enable[k]),
      .data   (q_n),
      .set_n  (set_n_n)
    );

    sar_logic_latch latch_p (
      .set_n   (set_p_n),
      .clear_n (clear_n),
      .out     (p_higher[k]),
      .out_n   (p_lower[k])
    );

    sar_logic_latch latch_n (
      .set_n   (set_n_n),
      .clear_n (clear_n),
      .out     (n_higher[k]),
      .out_n   (n_lower[k])
    );

    assign taken[k] = p_higher[k] | n_higher[k];
  end

  // msb groups, higher side drops a, lower side raises b, a8 and a7 start at vref
  assign ctrl_p[3:0] = {n_higher[2], n_higher[1], p_lower[2], p_lower[1]};
  assign ctrl_n[3:0] = {p_higher[2], p_higher[1], n_lower[2], n_lower[1]};

  // vcm groups 6 to 2, then a1, up on the lower side and dn on the higher
  for (genvar group = 0; group < 6; group++) begin : vcm_group
    assign ctrl_p[5 + 2 * group -: 2] = {p_higher[group + 3], n_higher[group + 3]};
    assign ctrl_n[5 + 2 * group -: 2] = {n_higher[group + 3], p_higher[group + 3]};
  end

  // b1 moves on the p side only
  assign ctrl_p[17:16] = {p_higher[9], n_higher[9]};
  assign ctrl_n[17:16] = 2'b00;

  // ack toggles with the controls of steps 1 to 9
  // Set at odd steps and reset at even ones, through a gate and latch like
  // those of the controls. The tenth decision leaves it alone.
  assign odd_step  = enable[1] | enable[3] | enable[5] | enable[7] | enable[9];
  assign even_step = enable[2] | enable[4] | enable[6] | enable[8];

  sar_logic_toggle toggle (
    .clock   (rdy),
    .odd     (odd_step),
    .even    (even_step),
    .clear_n (clear_n),
    .out     (ack)
  );

  // long settling after decisions 1 to 3
  // The decision-3 pair is clear until the third rdy. clockgen takes long as
  // the comparator clock rises, a whole cycle after it settled.
  assign long_settle = ~taken[3];

  // tenth decision
  sar_logic_latch latch_done (
    .set_n   (strobe_n[10]),
    .clear_n (clear_n),
    .out     (done),
    .out_n   ()
  );

  assign taken[10] = done;
  assign dready    = done;

  // output code on the tenth decision
  // The code latches are open while the tenth gate is on, and in pd, where
  // the cleared bits give zero. d0 is gated by the decision-9 pair, which is
  // low in pd and steady while the latches close.
  for (genvar k = 1; k <= 9; k++) begin : code_bit
    assign decided[10 - k] = p_higher[k];
  end

  assign decided[0] = q & taken[9];

  // A tenth decision just before CLKS rises leaves the latches open while
  // smp clears the bits, so smp closes them first and D keeps the new code.
  assign code_open = pd | (~strobe_n[10] & ~smp);

  always_latch
    if (code_open)
      code = decided;

  assign d = code;

endmodule

// gates and latches below are kept as modules through synthesis, so that
// each stays the single cell or cell pair that its timing assumes

module sar_logic_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_n
);

  assign gated_n = ~(clock & enable);

endmodule

module sar_logic_set (
  input  logic clock,
  input  logic enable,
  input  logic data,
  output logic set_n
);

  assign set_n = ~(clock & enable & data);

endmodule

// cross-coupled nand2 latch, set by a low set_n and cleared by a low clear_n
module sar_logic_latch (
  input  logic set_n,
  input  logic clear_n,
  output logic out,
  output logic out_n
);

  // verilator lint_off UNOPTFLAT
  logic held, held_n;
  // verilator lint_on UNOPTFLAT

  assign held   = ~(set_n & held_n);
  assign held_n = ~(held & clear_n);
  assign out    = held;
  assign out_n  = held_n;

endmodule

// ack, set by a low set pulse at odd steps and reset at even ones
module sar_logic_toggle (
  input  logic clock,
  input  logic odd,
  input  logic even,
  input  logic clear_n,
  output logic out
);

  // verilator lint_off UNOPTFLAT
  logic set_n, reset_n, held, held_n;
  // verilator lint_on UNOPTFLAT

  assign set_n   = ~(clock & odd);
  assign reset_n = ~(clock & even);
  assign held    = ~(set_n & held_n);
  assign held_n  = ~(held & reset_n & clear_n);
  assign out     = held;

endmodule
