package zanvik_params;

  localparam int GROUPS = 11;
  localparam int TRIM_BITS = 5;
  string group_name [GROUPS] = '{"a8", "a7", "b8", "b7", "g6", "g5", "g4", "g3", "g2", "a1", "b1"};

  real vref, vcm;
  real cap_p [GROUPS];
  real cap_n [GROUPS];
  real cap_p_fixed, cap_n_fixed;
  real trim_p [TRIM_BITS];
  real trim_n [TRIM_BITS];
  real track_tau0, track_tau1, track_tau2, track_pedestal, track_pedestal_gain;
  real comp_offset, comp_noise, comp_t1mv, comp_tau;
  real t_start, t_clkc_fall, t_reset, t_settle_long, t_settle_short, t_done;
  real t_ack, t_dac, dac_tau;

  string file_name;
  string names [$];
  real   values [$];
  bit    used [$];

  // seconds to the model's time unit of 1 ps
  function automatic real ps(input real seconds);
    return seconds * 1.0e12;
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // plain decimal or exponent notation, nothing after the number
  function automatic bit is_number(input string text);
    int at = 0;
    int digits = 0;
    if (at < text.len() && (text[at] == "+" || text[at] == "-"))
      at++;
    while (at < text.len() && is_digit(text[at])) begin
      at++;
      digits++;
    end
    if (at < text.len() && text[at] == ".") begin
      at++;
      while (at < text.len() && is_digit(text[at])) begin
        at++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (at < text.len() && (text[at] == "e" || text[at] == "E")) begin
      at++;
      digits = 0;
      if (at < text.len() && (text[at] == "+" || text[at] == "-"))
        at++;
      while (at < text.len() && is_digit(text[at])) begin
        at++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return at == text.len();
  endfunction

  // the words of a line, split at white space
  function automatic int word_count(input string line);
    int count = 0;
    for (int at = 0; at < line.len(); at++)
      if (!is_space(line[at]) && (at == 0 || is_space(line[at - 1])))
        count++;
    return count;
  endfunction

  function automatic string word(input string line, input int index);
    int first;
    int at = 0;
    for (int count = 0; at < line.len(); count++) begin
      while (at < line.len() && is_space(line[at]))
        at++;
      first = at;
      while (at < line.len() && !is_space(line[at]))
        at++;
      if (count == index)
        return line.substr(first, at - 1);
    end
    return "";
  endfunction

  function automatic real take(input string name);
    foreach (names[k])
      if (names[k] == name) begin
        used[k] = 1;
        return values[k];
      end
    $fatal(1, "%s: no value for %s", file_name, name);
    return 0.0;
  endfunction

  function automatic bit load();
    int    fd;
    int    number = 0;
    string line, name, value;

    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "the model needs +params=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", file_name);

    while ($fgets(line, fd) > 0) begin
      number++;
      name = word(line, 0);
      value = word(line, 1);
      if (word_count(line) == 0 || name[0] == "#")
        continue;
      if (word_count(line) != 2 || !is_number(value))
        $fatal(1, "%s line %0d: expected a name and a number: %s", file_name, number, line.substr(0, line.len() - 2));
      foreach (names[k])
        if (names[k] == name)
          $fatal(1, "%s line %0d: %s given twice", file_name, number, name);
      names.push_back(name);
      values.push_back(value.atoreal());
      used.push_back(0);
    end
    $fclose(fd);

    vref = take("vref");
    vcm  = take("vcm");
    for (int group = 0; group < GROUPS; group++) begin
      cap_p[group] = take({"cap_p_", group_name[group]});
      cap_n[group] = take({"cap_n_", group_name[group]});
    end
    cap_p_fixed = take("cap_p_fixed");
    cap_n_fixed = take("cap_n_fixed");
    for (int k = 0; k < TRIM_BITS; k++) begin
      trim_p[k] = take($sformatf("trim_p_%0d", k));
      trim_n[k] = take($sformatf("trim_n_%0d", k));
    end
    track_tau0     = take("track_tau0");
    track_tau1     = take("track_tau1");
    track_tau2     = take("track_tau2");
    track_pedestal = take("track_pedestal");
    track_pedestal_gain = take("track_pedestal_gain");
    comp_offset    = take("comp_offset");
    comp_noise     = take("comp_noise");
    comp_t1mv      = take("comp_t1mv");
    comp_tau       = take("comp_tau");
    t_start        = take("t_start");
    t_clkc_fall    = take("t_clkc_fall");
    t_reset        = take("t_reset");
    t_settle_long  = take("t_settle_long");
    t_settle_short = take("t_settle_short");
    t_done         = take("t_done");
    t_ack          = take("t_ack");
    t_dac          = take("t_dac");
    dac_tau        = take("dac_tau");

    foreach (names[k])
      if (!used[k])
        $fatal(1, "%s: unknown name %s", file_name, names[k]);

    // clockgen copies ack as rdy rises, so ack must move strictly later
    if (!(t_ack > 0.0))
      $fatal(1, "%s: t_ack is %g s, and ack must follow rdy", file_name, t_ack);
    return 1;
  endfunction

  // read before any process of the model starts, so that no block sees an empty value
  bit loaded = load();

endpackage
