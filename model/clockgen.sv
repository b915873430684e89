`timescale 1ps / 1fs

module clockgen (
  input  logic clks,
  input  logic pd,
  input  logic rdy,
  input  logic done,
  input  logic long_settle,
  output logic smp,
  output logic trimen,
  output logic clkc
);

  import zanvik_params::*;

  int unsigned edge_count = 0;
  int unsigned due;

  assign smp    = clks & ~pd;
  assign trimen = ~(smp | pd);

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

  always @(posedge rdy)
    clkc <= #(ps(t_clkc_fall)) 1'b0;

  // settling delay, long or short as long_settle stands when rdy falls
  always @(negedge rdy)
    if (!done && !smp && !pd)
      raise_after(long_settle ? t_settle_long : t_settle_short);

  // a rising clks ends any conversion still running, and pd holds everything
  always @(posedge smp, posedge pd) begin
    edge_count++;
    clkc = 1'b0;
  end

endmodule
