`timescale 1ps / 1fs

module bootstrap (
  input  real  vin,
  input  logic smp,
  input  logic pd,
  output real  top
);

  import zanvik_params::*;

  localparam int DEPTH = 1024;

  realtime updated [DEPTH];
  real     level [DEPTH];
  int      newest = 0;

  // tau(v) = tau0 + tau1 v + tau2 v^2, v taken from vcm
  function automatic real tau(input real v);
    return track_tau0 + track_tau1 * (v - vcm) + track_tau2 * (v - vcm) ** 2;
  endfunction

  // input history
  // The input is taken as linear between its updates and as held after the
  // last one, so a stimulus that moves during tracking must be updated
  // finely over the last tau before the sampling clock falls.
  function automatic real input_at(input realtime when);
    int later = newest;
    int earlier;
    for (int age = 1; age < DEPTH; age++) begin
      earlier = (newest - age + DEPTH) % DEPTH;
      if (updated[later] <= when)
        break;
      if (updated[earlier] <= when)
        return level[earlier] + (level[later] - level[earlier])
               * (when - updated[earlier]) / (updated[later] - updated[earlier]);
      later = earlier;
    end
    if (updated[later] > when)
      $fatal(1, "%m: input history too short for a tracking delay of %g s", ($realtime - when) * 1.0e-12);
    return level[later];
  endfunction

  always @(vin) begin
    newest = (newest + 1) % DEPTH;
    updated[newest] = $realtime;
    level[newest] = vin;
    if (smp && !pd)
      top = vin;
  end

  // tracking
  always @(posedge smp)
    if (!pd)
      top = vin;

  // hold, vin(t_s - tau(vin)) plus the pedestal
  always @(negedge smp)
    if (!pd) begin
      real held;
      held = vin;
      repeat (3) begin
        if (tau(held) < 0.0)
          $fatal(1, "%m: negative tracking delay %g s at %g V", tau(held), held);
        held = input_at($realtime - ps(tau(held)));
      end
      top = held + track_pedestal;
    end

  // clamp
  always @(pd)
    top = pd ? 0.0 : (smp ? vin : 0.0);

endmodule
