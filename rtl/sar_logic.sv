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
  logic [4:0]  clear_branch;
  logic [1:0]  q_branch, q_n_branch, pd_n_branch;
  logic [10:1] flag;
  logic [10:1] taken;
  logic [10:1] enable;
  logic [10:1] strobe_n;
  logic [9:1]  p_higher, p_lower;
  logic [9:1]  n_higher, n_lower;
  logic [9:0]  decided;
  logic        odd_step, even_step;
  logic [3:0]  rdy_branch;
  logic        rdy_n;
  logic [2:0]  code_open;
  logic        code_block, ready_held;
  logic [1:0]  p_copy [9:1];
  logic [1:0]  n_copy [9:1];

  assign clear   = pd | smp;
  assign clear_n = ~clear;

  // clear, q and pd fan-out
  // Buffers of at most eight gates each, as on rdy, so that the flow adds
  // none. Branches 0 and 1 of the clear take the pairs of decisions 1 to 8,
  // branch 2 the pair of decision 9 and ack, branch 3 done, dready and the
  // enables of decisions 1 to 4, and branch 4 the other enables. q and its
  // inverse reach the set gates through one stage each, as rdy does, and
  // the comparator sees four gates on q.
  for (genvar branch = 0; branch < 5; branch++) begin : clear_tree
    sar_logic_buffer buffer (.a(clear_n), .y(clear_branch[branch]));
  end

  for (genvar branch = 0; branch < 2; branch++) begin : q_tree
    sar_logic_buffer buffer (.a(q), .y(q_branch[branch]));
    sar_logic_inverter inverter (.a(q), .y(q_n_branch[branch]));
    sar_logic_inverter pd_inverter (.a(pd), .y(pd_n_branch[branch]));
  end

  assign q_n = q_n_branch[0];

  // rdy fan-out
  // Four equal buffers of at most eight gates each, within Liberty's fanout
  // limit, stand in for a clock tree. Branch 0 takes the set gates of steps 1
  // to 3 and ack's set gates, branch 1 steps 4 to 7, branch 2 steps 8 and 9,
  // ack's reset gate and decisions 9 and 10, and branch 3 decisions 1 to 8.
  // An inverter takes the three gates of the code latches.
  for (genvar branch = 0; branch < 4; branch++) begin : rdy_tree
    sar_logic_buffer buffer (.a(rdy), .y(rdy_branch[branch]));
  end

  sar_logic_inverter rdy_inverter (.a(rdy), .y(rdy_n));

  // one rdy pulse per decision
  // Each decision's flag is a latch, open while that decision's gate is
  // high, that takes the decision as rdy falls. The enables therefore change
  // only while rdy is low, and the set gates below cannot glitch. Odd
  // decisions keep the flag inverted, so that each enable is one nor or and
  // of two flags.
  // The clear also drops every enable. A clear while rdy is high would
  // otherwise open the next decisions' enables through the cleared flags,
  // and their set gates, which win over the clear, would run the register
  // up to done.
  for (genvar k = 1; k <= 10; k++) begin : decision
    if (k == 1)
      assign enable[k] = clear_branch[k <= 4 ? 3 : 4] & flag[k];
    else if (k % 2 == 0)
      assign enable[k] = clear_branch[k <= 4 ? 3 : 4] & ~(flag[k - 1] | flag[k]);
    else
      assign enable[k] = clear_branch[k <= 4 ? 3 : 4] & flag[k - 1] & flag[k];

    // each flag closes a loop through its own gate, which Verilator reports
    // verilator lint_off UNOPTFLAT
    logic gated_n, next, kept;
    // verilator lint_on UNOPTFLAT

    sar_logic_gate gate (
      .clock   (rdy_branch[k >= 9 ? 2 : 3]),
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
      .clock  (rdy_branch[k <= 3 ? 0 : (k <= 7 ? 1 : 2)]),
      .enable (enable[k]),
      .data   (q_branch[k <= 5 ? 0 : 1]),
      .set_n  (set_p_n)
    );

    sar_logic_set set_n (
      .clock  (rdy_branch[k <= 3 ? 0 : (k <= 7 ? 1 : 2)]),
      .enable (enable[k]),
      .data   (q_n_branch[k <= 5 ? 0 : 1]),
      .set_n  (set_n_n)
    );

    sar_logic_latch latch_p (
      .set_n   (set_p_n),
      .clear_n (clear_branch[k <= 4 ? 0 : (k <= 8 ? 1 : 2)]),
      .out     (p_higher[k]),
      .out_n   (p_lower[k])
    );

    sar_logic_latch latch_n (
      .set_n   (set_n_n),
      .clear_n (clear_branch[k <= 4 ? 0 : (k <= 8 ? 1 : 2)]),
      .out     (n_higher[k]),
      .out_n   (n_lower[k])
    );

    // Each port takes its own copy of the set side, outside the loop, so
    // that the loop and the code logic carry no port load.
    for (genvar copy = 0; copy < 2; copy++) begin : port_copy
      if (copy == 0 || (k >= 3 && k <= 8)) begin : driver
        sar_logic_nand2 p_side (.a(set_p_n), .b(p_lower[k]), .y(p_copy[k][copy]));
        sar_logic_nand2 n_side (.a(set_n_n), .b(n_lower[k]), .y(n_copy[k][copy]));
      end else begin : unused
        assign p_copy[k][copy] = 1'b0;
        assign n_copy[k][copy] = 1'b0;
      end
    end

    // The flags take the pair from its lower sides, a gate after the higher
    // ones, which gives the flag latch, closed by rdy through one gate, its
    // hold margin.
    assign taken[k] = ~(p_lower[k] & n_lower[k]);
  end

  // msb groups, higher side drops a, lower side raises b, a8 and a7 start at vref
  assign ctrl_p[3:0] = {n_copy[2][0], n_copy[1][0], p_lower[2], p_lower[1]};
  assign ctrl_n[3:0] = {p_copy[2][0], p_copy[1][0], n_lower[2], n_lower[1]};

  // vcm groups 6 to 2, then a1, up on the lower side and dn on the higher
  for (genvar group = 0; group < 6; group++) begin : vcm_group
    assign ctrl_p[5 + 2 * group -: 2] = {p_copy[group + 3][0], n_copy[group + 3][0]};
    assign ctrl_n[5 + 2 * group -: 2] = {n_copy[group + 3][1], p_copy[group + 3][1]};
  end

  // b1 moves on the p side only
  assign ctrl_p[17:16] = {p_copy[9][0], n_copy[9][0]};
  assign ctrl_n[17:16] = 2'b00;

  // ack toggles with the controls of steps 1 to 9
  // Set at odd steps and reset at even ones by nand3 gates into a nand latch,
  // as the controls are set, and driven by a copy of its set side. The
  // latest controls of steps 1 and 2 are complementary outputs, three gates
  // from rdy, so step 1 sets ack through a buffer after its gate. The tenth
  // decision leaves it alone.
  assign odd_step  = enable[3] | enable[5] | enable[7] | enable[9];
  assign even_step = enable[2] | enable[4] | enable[6] | enable[8];

  sar_logic_toggle toggle (
    .set_clock   (rdy_branch[0]),
    .reset_clock (rdy_branch[2]),
    .first   (enable[1]),
    .odd     (odd_step),
    .even    (even_step),
    .clear_n (clear_branch[2]),
    .out     (ack)
  );

  // long settling after decisions 1 to 3
  // The decision-3 pair is clear until the third rdy. clockgen takes long as
  // the comparator clock rises, a whole cycle after it settled.
  assign long_settle = ~(p_higher[3] | n_higher[3]);

  // tenth decision
  // The code, done and dready are latches opened by three nor2 gates of rdy
  // inverted, four latches each, so that D follows the tenth rdy by an
  // inverter, a gate and a latch. dready passes a buffer after its latch, so
  // that DONE cannot rise before D. smp blocks the gates directly, and closes
  // the latches before it has cleared the bits at their inputs. done and
  // dready take clear_n, which is high whenever the gates can open, and clear
  // with it.
  assign code_block = smp | flag[9] | flag[10];

  for (genvar group = 0; group < 3; group++) begin : code_gate
    sar_logic_code_gate gate (
      .clock_n (rdy_n),
      .block   (code_block),
      .gate    (code_open[group])
    );
  end

  sar_logic_hold hold_done (
    .gate    (code_open[2]),
    .data    (clear_branch[3]),
    .reset_n (clear_branch[3]),
    .out     (done)
  );

  sar_logic_hold hold_ready (
    .gate    (code_open[2]),
    .data    (clear_branch[3]),
    .reset_n (clear_branch[3]),
    .out     (ready_held)
  );

  sar_logic_buffer ready_buffer (.a(ready_held), .y(dready));

  assign taken[10] = done;

  // output code on the tenth decision
  // d0 is gated by the decision-9 pair, which is low in pd, and pd resets
  // the latches.
  for (genvar k = 1; k <= 9; k++) begin : code_bit
    assign decided[10 - k] = p_higher[k];
  end

  assign decided[0] = q_branch[1] & (p_higher[9] | n_higher[9]);

  for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : code_latch
    sar_logic_hold hold (
      .gate    (code_open[bit_index / 4]),
      .data    (decided[bit_index]),
      .reset_n (pd_n_branch[bit_index / 5]),
      .out     (d[bit_index])
    );
  end

endmodule

// gates and latches below are kept as modules through synthesis, so that
// each stays the single cell that its timing assumes. Synthesis takes the
// kit's cell with the latest input on the pin nearest the output.

module sar_logic_gate (
  input  logic clock,
  // the enable closes a loop through the flag latch, which Verilator reports
  // verilator lint_off UNOPTFLAT
  input  logic enable,
  // verilator lint_on UNOPTFLAT
  output logic gated_n
);

`ifdef SYNTHESIS
  sg13g2_nand2_1 kit_cell (.A(clock), .B(enable), .Y(gated_n));
`else
  assign gated_n = ~(clock & enable);
`endif

endmodule

// the gate of four code latches, of twice the drive
module sar_logic_code_gate (
  input  logic clock_n,
  input  logic block,
  output logic gate
);

`ifdef SYNTHESIS
  sg13g2_nor2_2 kit_cell (.A(clock_n), .B(block), .Y(gate));
`else
  assign gate = ~(clock_n | block);
`endif

endmodule

module sar_logic_inverter (
  input  logic a,
  output logic y
);

`ifdef SYNTHESIS
  sg13g2_inv_1 kit_cell (.A(a), .Y(y));
`else
  assign y = ~a;
`endif

endmodule

module sar_logic_set (
  input  logic clock,
  input  logic enable,
  input  logic data,
  output logic set_n
);

`ifdef SYNTHESIS
  sg13g2_nand3_1 kit_cell (.A(clock), .B(enable), .C(data), .Y(set_n));
`else
  assign set_n = ~(clock & enable & data);
`endif

endmodule

module sar_logic_nand2 (
  input  logic a,
  input  logic b,
  output logic y
);

`ifdef SYNTHESIS
  sg13g2_nand2_1 kit_cell (.A(a), .B(b), .Y(y));
`else
  assign y = ~(a & b);
`endif

endmodule

module sar_logic_nand3 (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic y
);

`ifdef SYNTHESIS
  sg13g2_nand3_1 kit_cell (.A(a), .B(b), .C(c), .Y(y));
`else
  assign y = ~(a & b & c);
`endif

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

  sar_logic_nand2 set_side   (.a(set_n), .b(held_n), .y(held));
  sar_logic_nand2 clear_side (.a(held), .b(clear_n), .y(held_n));

  assign out   = held;
  assign out_n = held_n;

endmodule

// ack, set by a low set pulse at odd steps and reset at even ones
// ack is the clear side of a nand latch through an inverter, so that each of
// its edges follows one path. The set passes the set side and the clear side,
// as a complementary output of a control does, and the reset passes two
// inverters ahead of the clear side to take as long.
module sar_logic_toggle (
  input  logic set_clock,
  input  logic reset_clock,
  input  logic first,
  input  logic odd,
  input  logic even,
  input  logic clear_n,
  output logic out
);

  // verilator lint_off UNOPTFLAT
  logic first_n, odd_n, even_n, even_late_n, held, held_n;
  logic [4:0] even_late;
  // verilator lint_on UNOPTFLAT

  // rdy on the input farthest from the output of the step-1 gate, whose
  // complementary controls it must follow
  sar_logic_set first_gate (.clock(first), .enable(clear_n), .data(set_clock), .set_n(first_n));
  sar_logic_set odd_gate   (.clock(set_clock), .enable(odd), .data(clear_n), .set_n(odd_n));
  sar_logic_set even_gate  (.clock(reset_clock), .enable(even), .data(clear_n), .set_n(even_n));

  sar_logic_inverter even_delay   (.a(even_n), .y(even_late[0]));
  sar_logic_inverter even_restore (.a(even_late[0]), .y(even_late[1]));
  sar_logic_inverter even_delay_2 (.a(even_late[1]), .y(even_late[2]));
  sar_logic_inverter even_restore_2 (.a(even_late[2]), .y(even_late[3]));
  sar_logic_inverter even_delay_3 (.a(even_late[3]), .y(even_late[4]));
  sar_logic_inverter even_restore_3 (.a(even_late[4]), .y(even_late_n));

  sar_logic_nand3 set_side   (.a(first_n), .b(odd_n), .c(held_n), .y(held));
  sar_logic_nand3 clear_side (.a(even_late_n), .b(held), .c(clear_n), .y(held_n));
  sar_logic_driver driver    (.a(held_n), .y(out));

endmodule

// ack's output inverter, of twice the drive for its load
module sar_logic_driver (
  input  logic a,
  output logic y
);

`ifdef SYNTHESIS
  sg13g2_inv_2 kit_cell (.A(a), .Y(y));
`else
  assign y = ~a;
`endif

endmodule

module sar_logic_buffer (
  input  logic a,
  output logic y
);

  assign y = a;

endmodule

// d latch with a high gate and a low reset
// Synthesis takes the kit's latch, since Yosys maps the behaviour below to a
// plain latch with its reset folded into the gate and the data.
module sar_logic_hold (
  input  logic gate,
  input  logic data,
  input  logic reset_n,
  output logic out
);

`ifdef SYNTHESIS
  sg13g2_dlhrq_1 latch (.D(data), .GATE(gate), .RESET_B(reset_n), .Q(out));
`else
  // done and dready take clear_n as both data and reset, which Verilator
  // folds into a plain assignment
  // verilator lint_off NOLATCH
  always_latch
    if (!reset_n)
      out = 1'b0;
    else if (gate)
      out = data;
  // verilator lint_on NOLATCH
`endif

endmodule
