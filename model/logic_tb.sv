`timescale 1ps / 1fs

module logic_tb;

  import zanvik_params::*;

  localparam int         INPUT_SEED = 20261;
  localparam int         PD_SEED = 5077;
  localparam logic [4:0] TRIM = 5'd15;
  localparam realtime    PERIOD = 40000.0;
  localparam realtime    HIGH = 10000.0;
  localparam realtime    STEP = 0.001;

  real        vin = 0.0;
  logic       clks = 1'b0;
  logic       pd;
  logic [9:0] d;
  logic       done;

  int input_seed = INPUT_SEED;
  int pd_seed = PD_SEED;
  int periods;
  int failures = 0;
  int checked = 0;
  int lost = 0;
  int either_way = 0;
  int pd_sampling = 0, pd_converting = 0, pd_idle = 0, pd_released_sampling = 0;
  int cleared_in_decision = 0;

  zanvik_model dut (
    .vin  (vin),
    .clks (clks),
    .pd   (pd),
    .trim (TRIM),
    .d    (d),
    .done (done)
  );

  wire smp           = dut.smp;
  wire clkc          = dut.clkc;
  wire rdy           = dut.rdy;
  wire ack           = dut.ack;
  wire long_settle   = dut.long_settle;
  wire register_long = dut.register_long;
  wire tenth         = dut.stop;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("failure at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  function automatic bit near(input realtime when, input realtime expected);
    return (when - expected) < 3.0 * STEP && (expected - when) < 3.0 * STEP;
  endfunction

  // inputs and pd times draw from their own sequences
  function automatic real uniform(input bit for_pd, input real low, input real high);
    int draw = for_pd ? $random(pd_seed) : $random(input_seed);
    return low + (high - low) * (draw & 32'h7fffffff) / 2147483648.0;
  endfunction

  // expected code
  // Successive approximation on the charge equation, with the moves of the
  // architecture's step table. A decision closer to zero than the settling
  // left from the earlier moves may go either way, and the check then
  // follows the code under test. Each move has decayed by at least the
  // shortest gap from rdy rising to the next comparator clock, less the
  // register's and drivers' delay.
  function automatic logic [9:0] approximate(input real held_p, input real held_n, input logic [9:0] observed);
    real         c_p = cap_p_fixed, c_n = cap_n_fixed;
    real         q_p = 0.0, q_n = 0.0;
    real         v, moved, margin;
    real         ramp_start = (t_ack > t_clkc_fall + t_reset) ? t_ack : t_clkc_fall + t_reset;
    real         decay = (dac_tau > 0.0) ? $exp(-(ramp_start + t_settle_short - t_ack - t_dac) / dac_tau) : 0.0;
    int          group;
    logic        higher;
    logic [9:0]  code;

    for (int k = 0; k < GROUPS; k++) begin
      c_p += cap_p[k];
      c_n += cap_n[k];
    end
    for (int k = 0; k < TRIM_BITS; k++) begin
      c_p += trim_p[k];
      c_n += trim_n[k];
      if (TRIM[k])
        q_p += trim_p[k] * vref;
      else
        q_n += trim_n[k] * vref;
    end

    v = q_p / c_p - q_n / c_n;
    margin = 2.0 * (v < 0.0 ? -v : v) * ((dac_tau > 0.0) ? $exp(-t_start / dac_tau) : 0.0);

    for (int step = 1; step <= 10; step++) begin
      v = (held_p + q_p / c_p) - (held_n + q_n / c_n) + comp_offset;
      moved = q_p / c_p - q_n / c_n;
      if ((v < 0.0 ? -v : v) < margin) begin
        higher = observed[10 - step];
        either_way++;
      end else
        higher = v > 0.0;
      code[10 - step] = higher;

      // steps 1 and 2, A to vss on the higher side and B to vref on the lower
      if (step <= 2) begin
        group = step - 1;
        if (higher) begin
          q_p -= cap_p[group] * vref;
          q_n += cap_n[group + 2] * vref;
        end else begin
          q_p += cap_p[group + 2] * vref;
          q_n -= cap_n[group] * vref;
        end

      // steps 3 to 8, vcm to vss on the higher side and to vref on the lower
      end else if (step <= 8) begin
        group = step + 1;
        if (higher) begin
          q_p -= cap_p[group] * vcm;
          q_n += cap_n[group] * (vref - vcm);
        end else begin
          q_p += cap_p[group] * (vref - vcm);
          q_n -= cap_n[group] * vcm;
        end

      // step 9, b1 of the p side alone
      end else if (step == 9) begin
        if (higher)
          q_p -= cap_p[10] * vcm;
        else
          q_p += cap_p[10] * (vref - vcm);
      end
      moved = q_p / c_p - q_n / c_n - moved;
      margin = (margin + 2.0 * (moved < 0.0 ? -moved : moved)) * decay;
    end
    return code;
  endfunction

  // controls after the first steps of a code, by the same step table
  function automatic logic [35:0] controls_after(input logic [9:0] code, input int steps);
    logic [17:0] p = 18'b11, n = 18'b11;
    logic        higher;
    int          group, up;

    for (int step = 1; step <= steps && step <= 9; step++) begin
      higher = code[10 - step];

      // A of the higher side to vss, B of the lower side to vref
      if (step <= 2) begin
        group = step - 1;
        if (higher) begin
          p[group] = 1'b0;
          n[group + 2] = 1'b1;
        end else begin
          n[group] = 1'b0;
          p[group + 2] = 1'b1;
        end

      // dn on the higher side and up on the lower, b1 on the p side alone
      end else begin
        up = 4 + 2 * (step - 3);
        if (higher) begin
          p[up + 1] = 1'b1;
          if (step < 9)
            n[up] = 1'b1;
        end else begin
          p[up] = 1'b1;
          if (step < 9)
            n[up + 1] = 1'b1;
        end
      end
    end
    return {n, p};
  endfunction

  // conversion state
  bit         running = 1'b0;
  bit         finished;
  int         decisions;
  realtime    started, rdy_rose = -1.0, rdy_fell, ack_moved;
  int         toggles;
  logic [35:0] seen_controls [10];
  realtime    smp_rose = -1.0, pd_rose = 0.0, update_due = -1.0;
  logic [9:0] expected, d_at_start;
  int         done_rises = 0, rises_at_start, rises_at_tenth;
  int         code_token = 0, expect_token = 0, lost_token = 0, sampling_token = 0, pd_token = 0, arrival_token = 0;
  logic [9:0] lost_code;
  int         lost_rises;

  always @(negedge smp)
    if (!pd) begin
      running = 1'b1;
      finished = 1'b0;
      decisions = 0;
      toggles = 0;
      started = $realtime;
      d_at_start = d;
      rises_at_start = done_rises;
    end

  always @(posedge rdy) begin
    rdy_rose = $realtime;
    if (!running)
      fail("rdy rose outside a conversion");
    decisions++;
    toggles = 0;
  end

  always @(negedge rdy)
    if (running)
      rdy_fell = $realtime;

  // ack as clockgen sees it, clears by smp and pd left out
  always @(ack)
    if (running && !smp && !pd) begin
      toggles++;
      ack_moved = $realtime;
    end

  // each comparator clock
  // long as the clock rises selects the delay after this decision, long for
  // decisions 1 to 3. Steps 1 to 9 toggle ack once, ack is set after odd
  // steps, and the delay runs from the later of rdy falling and ack moving.
  always @(posedge clkc)
    if (running) begin
      realtime from;
      if (long_settle !== (decisions < 3))
        fail($sformatf("long is %b as the clock of decision %0d rises", long_settle, decisions + 1));
      if (ack !== decisions[0])
        fail($sformatf("ack is %b as the clock of decision %0d rises", ack, decisions + 1));
      if (decisions < 10)
        seen_controls[decisions] = {dut.ctrl_n, dut.ctrl_p};
      if (decisions == 0) begin
        if (!near($realtime - started, ps(t_start)))
          fail($sformatf("start delay %0.3f ns", ($realtime - started) / 1000.0));
      end else if (toggles != 1)
        fail($sformatf("ack moved %0d times after decision %0d", toggles, decisions));
      else begin
        from = (ack_moved > rdy_fell) ? ack_moved : rdy_fell;
        if (!near($realtime - from, ps(decisions <= 3 ? t_settle_long : t_settle_short)))
          fail($sformatf("settling delay %0.3f ns after decision %0d", ($realtime - from) / 1000.0, decisions));
      end
    end

  // the register's long may move only with a rising rdy, or while it is cleared
  always @(register_long)
    if (!smp && !pd && !(rdy === 1'b1 && rdy_rose == $realtime))
      fail("long moved away from a rising edge of rdy");

  always @(posedge tenth) begin
    if (!running || decisions != 10)
      fail($sformatf("done after %0d decisions", decisions));
    finished = 1'b1;
    expect_token <= #(STEP) expect_token + 1;
    update_due = $realtime + ps(t_done);
    rises_at_tenth = done_rises;
    arrival_token <= #(ps(t_done) + 2.0 * STEP) arrival_token + 1;
  end

  // expected code and controls, once the code latches have taken the tenth decision
  always @(expect_token) begin
    expected = approximate(dut.heldp, dut.heldn, dut.code);
    for (int steps = 0; steps < 10; steps++)
      if (seen_controls[steps] !== controls_after(expected, steps))
        fail($sformatf("controls %h after %0d decisions, %h expected for code %0d",
                       seen_controls[steps], steps, controls_after(expected, steps), expected));
  end

  always @(arrival_token)
    if (done_rises != rises_at_tenth + 1)
      fail("no DONE after a tenth decision");

  // a conversion ended by clks before its tenth decision keeps D and gives no DONE
  always @(posedge smp, posedge pd)
    if (running) begin
      running = 1'b0;
      if (rdy)
        cleared_in_decision++;
      if (finished && toggles != 0)
        fail($sformatf("ack moved %0d times after the tenth decision", toggles));
      if (!finished && !pd) begin
        lost++;
        lost_code = d_at_start;
        lost_rises = rises_at_start;
        lost_token <= #(ps(t_done) + STEP) lost_token + 1;
      end
    end

  always @(lost_token)
    if (!pd) begin
      if (d !== lost_code)
        fail($sformatf("lost conversion moved D from %0d to %0d", lost_code, d));
      if (done_rises != lost_rises)
        fail("lost conversion gave a DONE");
    end

  // ports
  // D moves only when a code arrives or pd clears it, DONE rises only with a
  // code and falls only when sampling starts or pd rises.
  always @(d)
    if (!near($realtime, update_due) && !near($realtime, pd_rose + ps(t_done)))
      fail($sformatf("D moved to %0d away from a code or a clear, %0.3f ns after sampling started",
                     d, ($realtime - smp_rose) / 1000.0));

  always @(posedge done) begin
    done_rises++;
    if (!near($realtime, update_due))
      fail("DONE rose away from a code");
    code_token <= #(STEP) code_token + 1;
  end

  always @(code_token) begin
    checked++;
    if (d !== expected)
      fail($sformatf("code %0d, expected %0d", d, expected));
  end

  always @(negedge done)
    if (!near($realtime, smp_rose + ps(t_done)) && !near($realtime, pd_rose + ps(t_done)))
      fail("DONE fell away from sampling and pd");

  always @(posedge smp) begin
    smp_rose = $realtime;
    sampling_token <= #(ps(t_done) + STEP) sampling_token + 1;
  end

  always @(sampling_token)
    if (done !== 1'b0)
      fail("DONE high after sampling started");

  always @(posedge pd) begin
    pd_rose = $realtime;
    if (clks)
      pd_sampling++;
    else if (running)
      pd_converting++;
    else
      pd_idle++;
    pd_token <= #(ps(t_done) + STEP) pd_token + 1;
  end

  always @(negedge pd)
    if (clks)
      pd_released_sampling++;

  always @(pd_token)
    if (pd && (d !== 10'd0 || done !== 1'b0))
      fail($sformatf("pd left D at %0d and DONE at %b", d, done));

  // power-down at random times, so it rises and falls in every phase
  // pd is driven at time zero, so the register's clear sees it rise.
  initial begin
    pd = 1'b1;
    #(PERIOD / 2.0);
    pd = 1'b0;
    forever begin
      #(uniform(1'b1, 200000.0, 2000000.0));
      pd = 1'b1;
      #(uniform(1'b1, 5000.0, 120000.0));
      pd = 1'b0;
    end
  end

  // sampling clock with random inputs, idle gaps and periods cut short
  initial begin
    int kind;
    if (!$value$plusargs("conversions=%d", periods))
      periods = 1200;
    if (dut.comp.noisy)
      $fatal(1, "the logic bench compares codes with the noiseless model, run it with +noise=0");

    #(PERIOD);
    for (int period = 0; period < periods; period++) begin
      kind = ($random(input_seed) & 32'h7fffffff) % 100;
      vin = uniform(1'b0, -1.0, 1.0);
      clks = 1'b1;
      #(HIGH);
      clks = 1'b0;
      if (kind < 4)
        #(uniform(1'b0, 2000.0, 28000.0));
      else if (kind < 12)
        #(PERIOD - HIGH + PERIOD * (1 + kind % 3));
      else
        #(PERIOD - HIGH);
    end
    #(2.0 * PERIOD);

    $display("pd rises: %0d while sampling, %0d mid-conversion, %0d idle; %0d falls while sampling",
             pd_sampling, pd_converting, pd_idle, pd_released_sampling);
    $display("conversions cleared while rdy was high: %0d", cleared_in_decision);
    $display("decisions inside the settling margin: %0d", either_way);
    $display("lost = %0d", lost);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
