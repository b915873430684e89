`timescale 1ps / 1ps

module sar_logic_power_tb;

  localparam int CONVERSIONS = 16;

  logic        q = 1'b0;
  logic        rdy = 1'b0;
  logic        smp = 1'b0;
  logic        pd = 1'b1;
  logic [17:0] ctrl_p, ctrl_n;
  logic        ack, long_settle, done, dready;
  logic [9:0]  d;
  int          seed = 11;

  sar_logic dut (.*);

  // 40 ns a conversion, 10 ns tracking, then ten decisions 2.4 ns apart
  initial begin
    #2000 pd = 1'b0;
    #1000;
    $dumpfile("sar_logic_power.vcd");
    $dumpvars(0, dut);
    for (int n = 0; n < CONVERSIONS; n++) begin
      smp = 1'b1;
      #10000 smp = 1'b0;
      #300;
      for (int decision = 0; decision < 10; decision++) begin
        q = $urandom(seed) % 2;
        seed = seed + 1;
        #200 rdy = 1'b1;
        #1000 rdy = 1'b0;
        #1200;
      end
      #5700;
    end
    $dumpoff;
    $finish;
  end

endmodule
