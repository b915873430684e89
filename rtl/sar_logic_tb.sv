`timescale 1ps / 1ps

module sar_logic_tb;

  localparam int CONVERSIONS = 2000;

  logic        q = 1'b0;
  logic        rdy = 1'b0;
  logic        smp = 1'b0;
  logic        pd;
  logic [17:0] ctrl_p, ctrl_n;
  logic        ack, long_settle, done, dready;
  logic [9:0]  d;

  int   errors = 0;
  int   seed = 7;
  real  v;
  int   expected, previous;
  logic long_at_fall;
  int   toggles;

  always @(ack)
    if (!smp && !pd)
      toggles++;

  sar_logic dut (.*);

  function automatic real level(input logic up, input logic dn);
    return up ? 1.0 : (dn ? 0.0 : 0.5);
  endfunction

  // top plate from the sampled input and the bottom plate moves, 256 units
  function automatic real top_plate(input logic [17:0] c, input real sampled);
    real charge;
    charge = 64.0 * c[0] + 32.0 * c[1] + 64.0 * c[2] + 32.0 * c[3];
    for (int group = 0; group < 5; group++)
      charge += (32 >> group) * level(c[4 + 2 * group], c[5 + 2 * group]);
    charge += level(c[14], c[15]) + level(c[16], c[17]);
    return sampled + (charge - 128.0) / 256.0;
  endfunction

  function automatic int overlaps(input logic [17:0] c);
    int count = 0;
    for (int pair = 2; pair < 9; pair++)
      count += c[2 * pair] & c[2 * pair + 1];
    return count;
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      if (errors < 20)
        $display("error at %0t ps: %s", $time, what);
    end
  endtask

  // clockgen takes long as the comparator clock rises, while rdy is low, so
  // it may move only while rdy is high or the register is cleared
  always @(long_settle)
    if (rdy === 1'b0 && smp === 1'b0 && pd === 1'b0)
      check(0, "long moved while rdy was low");

  // one conversion of v, stopped after the given number of decisions
  task automatic convert(input real v, input int decisions);
    smp = 1'b1;
    #10000;
    check(ctrl_p == 18'b11 && ctrl_n == 18'b11, "start state while tracking");
    check(!dready && !done && long_settle && !ack, "flags while tracking");
    smp = 1'b0;
    #300;
    for (int bit_number = 1; bit_number <= decisions; bit_number++) begin
      q = top_plate(ctrl_p, 0.5 + v / 2) > top_plate(ctrl_n, 0.5 - v / 2);
      #100;

      // long as the comparator clock rises for this decision, which selects
      // the delay after it
      if (bit_number == 1)
        check(long_settle, "long before the first decision");
      else
        check(long_settle == long_at_fall, "long changed while rdy was low");
      check(long_settle == (bit_number <= 3), "long at the comparator clock");

      toggles = 0;
      rdy = 1'b1;
      #600;
      check(toggles == (bit_number < 10 ? 1 : 0), $sformatf("ack toggled %0d times at decision %0d", toggles, bit_number));
      check(ack == bit_number[0] || bit_number == 10, "ack level");
      check(overlaps(ctrl_p) == 0 && overlaps(ctrl_n) == 0, "up and dn both set");
      check(long_settle == (bit_number <= 2), "long after a decision");
      check(done == (bit_number == 10) && dready == done, "done flags");
      if (bit_number < 10)
        check(d == previous, "d held during conversion");
      long_at_fall = long_settle;
      rdy = 1'b0;
      #500;
    end
    check(long_settle == long_at_fall, "long changed after the last decision");
  endtask

  initial begin
    pd = 1'b1;
    #2000;
    check(d == 0 && !dready && !done, "cleared by pd");
    check(ctrl_p == 18'b11 && ctrl_n == 18'b11, "start state in pd");
    pd = 1'b0;
    previous = 0;

    for (int n = 0; n < CONVERSIONS; n++) begin
      v = 2.0 * ($urandom(seed) % 1000000) / 1000000.0 - 1.0;
      seed = seed + 1;
      expected = $floor((v + 1.0) / 2.0 * 1024.0);
      convert(v, 10);
      check(d == expected, $sformatf("code %0d for %0d (v = %f)", d, expected, v));
      previous = d;
    end

    // a stalled conversion is ended by the next sampling phase
    convert(0.3, 4);
    check(d == previous && !dready, "stalled conversion changed d");
    convert(-0.6, 10);
    check(d == $floor((-0.6 + 1.0) / 2.0 * 1024.0), "conversion after a stall");
    previous = d;

    // pd during a conversion
    smp = 1'b1;
    #10000 smp = 1'b0;
    #1000 pd = 1'b1;
    #1000;
    check(d == 0 && ctrl_p == 18'b11 && ctrl_n == 18'b11 && long_settle && !ack, "pd mid conversion");

    $display("conversions = %0d", CONVERSIONS + 2);
    $display("switching_errors = %0d", errors);
    $finish;
  end

endmodule
