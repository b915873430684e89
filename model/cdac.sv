`timescale 1ps / 1fs

module cdac #(
  parameter bit N_SIDE = 1'b0
) (
  input  real         sampled,
  input  logic        smp,
  input  logic        pd,
  input  logic [17:0] ctrl,
  input  logic        trimen,
  input  logic [4:0]  trim_on,
  input  logic        clkc,
  output real         top
);

  import zanvik_params::*;

  real        c [GROUPS];
  real        c_top;
  real        trim_charge = 0.0;
  logic [4:0] trim_seen = 'x;

  real        base = 0.0;
  real        accepted = 0.0;
  real        target = 0.0;
  real        lag = 0.0;
  realtime    moved = 0.0;
  logic [17:0] driven;

  // this side's capacitances, read once
  initial begin
    c_top = N_SIDE ? cap_n_fixed : cap_p_fixed;
    for (int group = 0; group < GROUPS; group++) begin
      c[group] = N_SIDE ? cap_n[group] : cap_p[group];
      c_top += c[group];
    end
    for (int k = 0; k < TRIM_BITS; k++)
      c_top += N_SIDE ? trim_n[k] : trim_p[k];
  end

  // the bottom plates follow the controls through the drivers
  always @(ctrl)
    driven <= #(ps(t_dac)) ctrl;

  // bottom-plate charge, Q = sum of C_k V_k
  // a8, a7, b8 and b7 sit at vref when their control is high, else at vss.
  // The other groups go up to vref or dn to vss, else stay at vcm, and the
  // selected trim units are at vref once trimen is high.
  function automatic real charge();
    return (driven[0] ? c[0] * vref : 0.0) + (driven[1] ? c[1] * vref : 0.0)
         + (driven[2] ? c[2] * vref : 0.0) + (driven[3] ? c[3] * vref : 0.0)
         + c[4] * (driven[4] ? vref : driven[5] ? 0.0 : vcm)
         + c[5] * (driven[6] ? vref : driven[7] ? 0.0 : vcm)
         + c[6] * (driven[8] ? vref : driven[9] ? 0.0 : vcm)
         + c[7] * (driven[10] ? vref : driven[11] ? 0.0 : vcm)
         + c[8] * (driven[12] ? vref : driven[13] ? 0.0 : vcm)
         + c[9] * (driven[14] ? vref : driven[15] ? 0.0 : vcm)
         + c[10] * (driven[16] ? vref : driven[17] ? 0.0 : vcm)
         + (trimen ? trim_charge : 0.0);
  endfunction

  // v_top = v_sampled + (Q - Q_s) / C_top, Q_s the charge when the switch opened
  function automatic real settled();
    return accepted + (charge() - base) / c_top;
  endfunction

  // v(t) = v_settled + (v(t_move) - v_settled) exp(-(t - t_move) / dac_tau)
  function automatic real plate(input realtime when);
    if (dac_tau <= 0.0)
      return target;
    return target + lag * $exp(-(when - moved) / ps(dac_tau));
  endfunction

  // switching events
  // While tracking and in pd the plate is driven, so it follows at once and
  // the charge reference follows the bottom plates.
  always @(driven, trimen, trim_on, smp, pd) begin
    real now;
    now = plate($realtime);
    if (trim_on !== trim_seen) begin
      trim_seen = trim_on;
      trim_charge = 0.0;
      for (int k = 0; k < TRIM_BITS; k++)
        if (trim_on[k])
          trim_charge += (N_SIDE ? trim_n[k] : trim_p[k]) * vref;
    end
    if (smp || pd) begin
      base = charge();
      target = accepted;
      lag = 0.0;
    end else begin
      target = settled();
      lag = now - target;
    end
    moved = $realtime;
    top = plate($realtime);
  end

  // a step of the sampled value moves the plate with it, lag and all
  always @(sampled) begin
    target += sampled - accepted;
    accepted = sampled;
    top = plate($realtime);
  end

  // the comparator reads the plate as it stands when its clock rises
  always @(posedge clkc)
    top = plate($realtime);

endmodule
