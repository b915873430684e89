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

  // a8 and a7 start at vref, every other control at zero
  localparam logic [17:0] START = 18'b11;

  logic       clear;
  logic [9:0] taken;
  logic [9:0] step;

  assign clear = pd | smp;

  // taken is a thermometer count of stored decisions, step marks the next one
  assign step = taken ^ {taken[8:0], 1'b1};

  // bit register, pointer and dac controls
  always_ff @(posedge rdy or posedge clear) begin
    if (clear) begin
      taken  <= '0;
      ctrl_p <= START;
      ctrl_n <= START;
    end else begin
      taken <= {taken[8:0], 1'b1};

      // msb groups, higher side drops a, lower side raises b
      if (step[0]) begin
        {ctrl_p[0], ctrl_p[2]} <= {2{~q}};
        {ctrl_n[0], ctrl_n[2]} <= {2{q}};
      end
      if (step[1]) begin
        {ctrl_p[1], ctrl_p[3]} <= {2{~q}};
        {ctrl_n[1], ctrl_n[3]} <= {2{q}};
      end

      // vcm groups 6 to 2, then a1
      for (int group = 0; group < 6; group++) begin
        if (step[group + 2]) begin
          {ctrl_p[5 + 2 * group], ctrl_p[4 + 2 * group]} <= {q, ~q};
          {ctrl_n[5 + 2 * group], ctrl_n[4 + 2 * group]} <= {~q, q};
        end
      end

      // b1 moves on the p side only
      if (step[8])
        {ctrl_p[17], ctrl_p[16]} <= {q, ~q};
    end
  end

  // output code, read back from the p side controls
  always_ff @(posedge rdy or posedge pd) begin
    if (pd)
      d <= '0;
    else if (step[9])
      d <= {~ctrl_p[0], ~ctrl_p[1], ctrl_p[5], ctrl_p[7], ctrl_p[9], ctrl_p[11],
            ctrl_p[13], ctrl_p[15], ctrl_p[17], q};
  end

  // separate flop for the macro pin, to keep its load off the clock stop
  always_ff @(posedge rdy or posedge clear) begin
    if (clear)
      dready <= 1'b0;
    else if (step[9])
      dready <= 1'b1;
  end

  assign long_settle = ~taken[2];
  assign done        = taken[9];

endmodule
