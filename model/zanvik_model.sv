`timescale 1ps / 1fs

module zanvik_model (
  input  real        vin,
  input  logic       clks,
  input  logic       pd,
  input  logic [4:0] trim,
  output logic [9:0] d,
  output logic       done
);

  import zanvik_params::*;

  real         vinp, vinn;
  real         heldp, heldn;
  real         topp, topn;
  logic        smp, trimen, clkc;
  logic        q, rdy;
  logic [17:0] ctrl_p, ctrl_n, register_ctrl_p, register_ctrl_n;
  logic        ack, long_settle, register_ack, register_long;
  logic        stop, dready;
  logic [9:0]  code;

  assign vinp = vcm + vin / 2.0;
  assign vinn = vcm - vin / 2.0;

  clockgen clock (
    .clks        (clks),
    .pd          (pd),
    .rdy         (rdy),
    .ack         (ack),
    .done        (stop),
    .long_settle (long_settle),
    .smp         (smp),
    .trimen      (trimen),
    .clkc        (clkc)
  );

  bootstrap boot_p (.vin(vinp), .smp(smp), .pd(pd), .top(heldp));
  bootstrap boot_n (.vin(vinn), .smp(smp), .pd(pd), .top(heldn));

  // P takes the trim units of the code, N those of 31 minus the code
  cdac #(.N_SIDE(1'b0)) dac_p (
    .sampled (heldp),
    .smp     (smp),
    .pd      (pd),
    .ctrl    (ctrl_p),
    .trimen  (trimen),
    .trim_on (trim),
    .clkc    (clkc),
    .top     (topp)
  );

  cdac #(.N_SIDE(1'b1)) dac_n (
    .sampled (heldn),
    .smp     (smp),
    .pd      (pd),
    .ctrl    (ctrl_n),
    .trimen  (trimen),
    .trim_on (~trim),
    .clkc    (clkc),
    .top     (topn)
  );

  comparator comp (
    .inp  (topp),
    .inn  (topn),
    .clkc (clkc),
    .q    (q),
    .rdy  (rdy)
  );

  sar_logic register (
    .q           (q),
    .rdy         (rdy),
    .smp         (smp),
    .pd          (pd),
    .ctrl_p      (register_ctrl_p),
    .ctrl_n      (register_ctrl_n),
    .ack         (register_ack),
    .long_settle (register_long),
    .done        (stop),
    .dready      (dready),
    .d           (code)
  );

  // register's delay from rdy to ack, which its controls share by design
  always @(register_ctrl_p)
    ctrl_p <= #(ps(t_ack)) register_ctrl_p;

  always @(register_ctrl_n)
    ctrl_n <= #(ps(t_ack)) register_ctrl_n;

  always @(register_ack)
    ack <= #(ps(t_ack)) register_ack;

  always @(register_long)
    long_settle <= #(ps(t_ack)) register_long;

  // register clock to output and port buffers, clears included
  always @(code)
    d <= #(ps(t_done)) code;

  always @(stop)
    done <= #(ps(t_done)) stop;

endmodule
