`timescale 1ps / 1ps

module sar_logic_reset_tb;

  logic        q = 1'b0;
  logic        rdy = 1'b0;
  logic        smp = 1'b0;
  logic        pd;
  logic [17:0] ctrl_p, ctrl_n;
  logic        ack, long_settle, done, dready;
  logic [9:0]  d;
  int          unknowns = 0;

  sar_logic dut (.*);

  function automatic int count_unknown(input logic [49:0] bits);
    int count = 0;
    foreach (bits[i])
      count += $isunknown(bits[i]);
    return count;
  endfunction

  task automatic check(input string phase);
    int found;
    found = count_unknown({ctrl_p, ctrl_n, ack, long_settle, done, dready, d});
    if (found != 0)
      $display("%0d unknown output bits %s", found, phase);
    unknowns += found;
  endtask

  // pd is driven at time zero, so the clear sees its rise from unknown.
  // A declaration initialiser would set it with no event at all.
  initial begin
    pd = 1'b1;
    #5000 check("in pd");
    pd = 1'b0;
    #5000 check("after pd");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
