`timescale 1ps / 1fs

module record_tb;

  import zanvik_params::*;

  localparam realtime PERIOD = 40000.0;
  localparam realtime HIGH = 10000.0;

  real        vin = 0.0;
  logic       clks;
  logic       pd;
  logic [4:0] trim;
  logic [9:0] d;
  logic       done;

  string   mode, codes_name, inputs_name;
  int      count, trim_code, fd;
  real     amplitude, frequency, phase, start, stop;
  real     inputs [$];
  realtime origin, done_rose = -1.0;

  zanvik_model dut (
    .vin  (vin),
    .clks (clks),
    .pd   (pd),
    .trim (trim),
    .d    (d),
    .done (done)
  );

  always @(posedge done)
    done_rose = $realtime;

  function automatic real required(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || !is_number(text))
      $fatal(1, "record_tb needs +%s=NUMBER", name);
    return text.atoreal();
  endfunction

  task automatic read_inputs();
    string line, value;
    int    number = 0;
    int    file = $fopen(inputs_name, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", inputs_name);
    while ($fgets(line, file) > 0) begin
      number++;
      if (word_count(line) == 0)
        continue;
      value = word(line, 0);
      if (word_count(line) != 1 || !is_number(value))
        $fatal(1, "%s line %0d: expected one input in V: %s", inputs_name, number, line);
      inputs.push_back(value.atoreal());
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "%s holds no inputs", inputs_name);
  endtask

  function automatic real sine(input realtime when);
    return amplitude * $sin(6.283185307179586 * frequency * (when - origin) * 1.0e-12 + phase);
  endfunction

  // longest tracking delay over the sine's single-ended swing
  function automatic real longest_tau();
    real half = amplitude / 2.0;
    real longest = 0.0;
    real v [3];
    v[0] = -half;
    v[1] = half;
    v[2] = (track_tau2 != 0.0) ? -track_tau1 / (2.0 * track_tau2) : 0.0;
    foreach (v[k])
      if (v[k] >= -half && v[k] <= half) begin
        real tau = track_tau0 + track_tau1 * v[k] + track_tau2 * v[k] ** 2;
        longest = (tau > longest) ? tau : longest;
        longest = (-tau > longest) ? -tau : longest;
      end
    return ps(longest);
  endfunction

  // input of conversion k, held from the start of its tracking phase
  function automatic real held_input(input int k);
    if (mode == "dc")
      return inputs[k];
    return (count > 1) ? start + (stop - start) * k / (count - 1) : start;
  endfunction

  // one tracking phase
  // A sine is updated every 10 ps over the longest tracking delay before the
  // sampling clock falls, so the bootstrap's linear lookup errs by under
  // 1e-7 V up to 12.5 MHz.
  task automatic track(input int k);
    realtime rises = $realtime;
    realtime falls = rises + HIGH;
    int      updates;
    clks = 1'b1;
    if (mode == "sine") begin
      updates = $ceil((longest_tau() + 20.0) / 10.0);
      updates = (updates > HIGH / 10.0) ? HIGH / 10.0 : updates;
      vin = sine(rises);
      for (int update = updates; update > 0; update--) begin
        #(falls - 10.0 * update - $realtime);
        vin = sine($realtime);
      end
      #(falls - $realtime);
      vin = sine(falls);
    end else begin
      vin = held_input(k < 0 ? 0 : k);
      #(HIGH);
    end
    clks = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "record_tb needs +mode=dc, sine or ramp");
    if (!$value$plusargs("codes=%s", codes_name))
      $fatal(1, "record_tb needs +codes=FILE");
    trim_code = int'(required("trim"));
    if (trim_code < 0 || trim_code > 31)
      $fatal(1, "+trim=%0d is outside 0 to 31", trim_code);

    if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_name))
        $fatal(1, "+mode=dc needs +inputs=FILE");
      read_inputs();
      count = inputs.size();
    end else if (mode == "sine") begin
      amplitude = required("amplitude");
      frequency = required("frequency");
      phase = required("phase");
      count = int'(required("count"));
    end else if (mode == "ramp") begin
      start = required("start");
      stop = required("stop");
      count = int'(required("count"));
    end else
      $fatal(1, "unknown +mode=%s", mode);
    if (count < 1)
      $fatal(1, "+count must be at least 1");

    fd = $fopen(codes_name, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", codes_name);

    // pd from time zero clears the register, then a warm-up conversion
    pd = 1'b1;
    clks = 1'b0;
    trim = trim_code[4:0];
    #(PERIOD / 2.0) pd = 1'b0;
    #(PERIOD / 2.0);
    track(-1);
    #(PERIOD - HIGH);

    // sine time runs from the first written conversion's sampling edge
    origin = $realtime + HIGH;
    for (int k = 0; k < count; k++) begin
      realtime sampled_at;
      sampled_at = $realtime + HIGH;
      track(k);
      #(PERIOD - HIGH);
      $fdisplay(fd, "%0d %0d", d, (done_rose > sampled_at && done_rose < $realtime) ? 1 : 0);
    end

    $fclose(fd);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
