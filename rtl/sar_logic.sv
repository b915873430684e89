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
  logic [3:0]  decisions;
  logic [10:1] strobe;
  logic [9:1]  p_higher;
  logic [9:1]  n_higher;

  assign clear = pd | smp;

  // decisions finished, counted on the falling edge of rdy
  always_ff @(negedge rdy or posedge clear) begin
    if (clear)
      decisions <= '0;
    else if (decisions != 4'd10)
      decisions <= decisions + 4'd1;
  end

  // one rdy pulse per decision
  // The enables change only while rdy is low (the count moves on its falling
  // edge, smp and pd arrive while it is low), so a plain and gate gives
  // glitch-free clocks. The kit's clock-gate cells are not used.
  for (genvar k = 1; k <= 10; k++) begin : decision
    sar_logic_gate gate (
      .clock  (rdy),
      .enable (decisions == 4'(k - 1)),
      .gated  (strobe[k])
    );
  end

  // comparator result of decisions 1 to 9, both zero until taken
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

  // long settling after decisions 1 and 2
  // Clocked on the rising edge, so long is steady while clockgen times the
  // delay that starts when rdy falls.
  always_ff @(posedge rdy or posedge clear) begin
    if (clear)
      long_settle <= 1'b1;
    else
      long_settle <= decisions < 4'd3;
  end

  // output code, DONE and the clock stop on the tenth decision
  always_ff @(posedge strobe[10] or posedge pd) begin
    if (pd)
      d <= '0;
    else begin
      for (int k = 1; k <= 9; k++)
        d[10 - k] <= p_higher[k];
      d[0] <= q;
    end
  end

  always_ff @(posedge strobe[10] or posedge clear) begin
    if (clear)
      done <= 1'b0;
    else
      done <= 1'b1;
  end

  assign dready = done;

endmodule

// kept as its own module through synthesis, so each gated clock is one gate
module sar_logic_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

  assign gated = clock & enable;

endmodule
