`timescale 1ps / 1fs

module clockgen (
  input  logic clks,
  input  logic pd,
  input  logic rdy,
  input  logic ack,
  input  logic done,
  input  logic long_settle,
  output logic smp,
  output logic trimen,
  output logic clkc
);

  import zanvik_params::*;

  int unsigned edge_count = 0;
  int unsigned due;
  logic        copy = 1'b0;
  logic        long_taken = 1'b1;
  logic        ramp;

  assign smp    = clks & ~pd;
  assign trimen = ~(smp | pd);

  // the ramp is held while rdy is high or ack equals the copy
  assign ramp = ~rdy & (ack ^ copy) & ~smp & ~pd;

  initial clkc = 1'b0;

  task automatic raise_after(input real delay);
    edge_count++;
    due <= #(ps(delay)) edge_count;
  endtask

  always @(due)
    if (due == edge_count && !smp && !pd && !done && !rdy)
      clkc = 1'b1;

  // start delay
  always @(negedge smp)
    if (!pd)
      raise_after(t_start);

  // copy of ack, taken before the register can toggle it
  always @(posedge rdy) begin
    copy = ack;
    clkc <= #(ps(t_clkc_fall)) 1'b0;
  end

  // long selects the delay after the decision this clock starts
  always @(posedge clkc)
    long_taken = long_settle;

  // settling delay from the later of rdy falling and ack toggling
  always @(posedge ramp)
    if (!done)
      raise_after(long_taken ? t_settle_long : t_settle_short);

  // a rising clks ends any conversion still running, and pd holds everything
  always @(posedge smp, posedge pd) begin
    edge_count++;
    clkc = 1'b0;
    copy = 1'b0;
  end

endmodule
