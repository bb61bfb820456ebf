// Testbench that drives the LDO model from a stimulus file and writes its trace.
`timescale 1ns / 1ps

module ldo_model_tb;

  // SIGNALS
  real vin, vref, iload;
  bit  ibias_ok, force_2st, force_fvf;
  real vout, iin;
  bit  mode;

  ldo_model model (.*);

  // RUN SETTINGS
  string parameter_file, stimulus_file, trace_file;
  real   cload_pf;
  real   step_ps = 10.0;
  real   trace_ns = 1.0;
  real   stop_ns;

  real parameters[string];
  bit  used[string];

  // PARSING
  function automatic bit is_number(string word);
    int index = 0;
    int digits = 0;
    if (word.len() == 0) return 0;
    if (word[index] == "+" || word[index] == "-") index++;
    while (index < word.len() && word[index] >= "0" && word[index] <= "9") begin index++; digits++; end
    if (index < word.len() && word[index] == ".") begin
      index++;
      while (index < word.len() && word[index] >= "0" && word[index] <= "9") begin index++; digits++; end
    end
    if (digits == 0) return 0;
    if (index < word.len() && (word[index] == "e" || word[index] == "E")) begin
      index++;
      if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
      digits = 0;
      while (index < word.len() && word[index] >= "0" && word[index] <= "9") begin index++; digits++; end
      if (digits == 0) return 0;
    end
    return index == word.len();
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Splits a line into its words; returns their count.
  function automatic int split(string line, output string words[$]);
    int start = -1;
    words.delete();
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || is_space(line[index])) begin
        if (start >= 0) words.push_back(line.substr(start, index - 1));
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
    return words.size();
  endfunction

  function automatic real number(string word, string where);
    real value;
    if (!is_number(word)) $fatal(1, "%s: '%s' is not a number", where, word);
    value = word.atoreal();
    if (value > 1e300 || value < -1e300) $fatal(1, "%s: '%s' is not finite", where, word);
    return value;
  endfunction

  // PARAMETER FILE
  // name = value, one a line; blank lines are allowed.
  task automatic read_parameters(string path);
    int file;
    int line_number = 0;
    string line;
    string words[$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s can't be opened", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (split(line, words) == 0) continue;
      if (words.size() != 3 || words[1] != "=") $fatal(1, "%s line %0d is not 'name = value'", path, line_number);
      if (parameters.exists(words[0])) $fatal(1, "%s line %0d: %s is given twice", path, line_number, words[0]);
      parameters[words[0]] = number(words[2], $sformatf("%s line %0d", path, line_number));
    end
    $fclose(file);
  endtask

  function automatic real given(string name, real scale = 1.0);
    if (!parameters.exists(name)) $fatal(1, "parameter file %s has no %s", parameter_file, name);
    used[name] = 1;
    return parameters[name] * scale;
  endfunction

  task automatic configure();
    model.step         = step_ps * 1e-12;
    model.cload        = cload_pf * 1e-12;
    model.temperature  = given("temperature_c");
    model.bleed        = given("bleed_ua", 1e-6);
    model.offset[0]    = given("offset_fvf_mv", 1e-3);
    model.offset[1]    = given("offset_2st_mv", 1e-3);
    model.x_zero[0]    = given("x_zero_fvf_v");
    model.x_zero[1]    = given("x_zero_2st_v");
    model.reg_x[0]     = given("reg_x_fvf_mv_per_v", 1e-3);
    model.reg_x[1]     = given("reg_x_2st_mv_per_v", 1e-3);
    model.ctrl_ispec[0] = given("ctrl_ispec_fvf_ua", 1e-6);
    model.ctrl_ispec[1] = given("ctrl_ispec_2st_ua", 1e-6);
    model.ctrl_von[0]  = given("ctrl_von_fvf_mv", 1e-3);
    model.ctrl_von[1]  = given("ctrl_von_2st_mv", 1e-3);
    model.ctrl_slope[0] = given("ctrl_slope_fvf");
    model.ctrl_slope[1] = given("ctrl_slope_2st");
    model.x_charge_max[0] = given("x_charge_max_fvf_ua", 1e-6);
    model.x_charge_max[1] = given("x_charge_max_2st_ua", 1e-6);
    model.miller       = given("miller_pf", 1e-12);
    model.zero[0]      = given("zero_fvf_kohm", 1e3);
    model.zero[1]      = given("zero_2st_kohm", 1e3);
    model.x_cap        = given("x_cap_pf", 1e-12);
    model.sub_ispec    = given("sub_ispec_ma", 1e-3);
    model.sub_vth      = given("sub_vth_v");
    model.sub_slope    = given("sub_slope");
    model.sub_theta    = given("sub_theta_per_v");
    model.main_ispec   = given("main_ispec_ma", 1e-3);
    model.main_vth     = given("main_vth_v");
    model.main_slope   = given("main_slope");
    model.main_theta   = given("main_theta_per_v");
    model.main_ratio   = given("main_ratio");
    model.stage2_gain  = given("stage2_gain");
    model.stage2_offset = given("stage2_offset_ua", 1e-6);
    model.keeper       = given("keeper_na", 1e-9);
    model.mg_cap       = given("mg_cap_pf", 1e-12);
    model.kick_trip    = given("kick_trip_ua", 1e-6);
    model.kick         = given("kick_ua", 1e-6);
    model.kick_time    = given("kick_ns", 1e-9);
    model.trip_up      = given("trip_up_ma", 1e-3);
    model.trip_dn      = given("trip_dn_ma", 1e-3);
    model.delay_up     = given("cmp_delay_up_ns", 1e-9);
    model.delay_dn     = given("cmp_delay_dn_ns", 1e-9);
    model.iq[0]        = given("iq_fvf_ua", 1e-6);
    model.iq[1]        = given("iq_2st_ua", 1e-6);
    model.ground_full  = given("ground_20ma_ua", 1e-6);
    foreach (parameters[name]) begin
      if (!used.exists(name))
        $fatal(1, "parameter file %s names %s, which the model does not use", parameter_file, name);
    end
  endtask

  // STIMULUS FILE
  // time_ns name value, one a line. vin (V), vref (V) and load_ma run linearly from point to point;
  // ibias, force_2st and force_fvf (0 or 1) step at their times. Every input needs a point at 0 ns.
  // The points are kept in flat queues, each input's points together, because an array of queues
  // (or of classes that hold them) shares one queue in this simulator.
  localparam int INPUTS = 6;
  string input_names[INPUTS] = '{"vin", "vref", "load_ma", "ibias", "force_2st", "force_fvf"};
  real   point_time[$];
  real   point_value[$];
  int    first_point[INPUTS];
  int    last_point[INPUTS];
  int    next_point[INPUTS];

  task automatic read_stimulus(string path);
    int file;
    int line_number = 0;
    int which;
    real time_ns, value;
    string line;
    string words[$];
    int  read_input[$];
    real read_time[$];
    real read_value[$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "stimulus file %s can't be opened", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (split(line, words) == 0) continue;
      if (words.size() != 3) $fatal(1, "%s line %0d is not 'time_ns name value'", path, line_number);
      time_ns = number(words[0], $sformatf("%s line %0d", path, line_number));
      value = number(words[2], $sformatf("%s line %0d", path, line_number));
      which = -1;
      foreach (input_names[index]) if (input_names[index] == words[1]) which = index;
      if (which < 0) $fatal(1, "%s line %0d: no input is named %s", path, line_number, words[1]);
      if (which >= 3 && value != 0.0 && value != 1.0)
        $fatal(1, "%s line %0d: %s must be 0 or 1", path, line_number, words[1]);
      read_input.push_back(which);
      read_time.push_back(time_ns);
      read_value.push_back(value);
    end
    $fclose(file);
    for (int input_index = 0; input_index < INPUTS; input_index++) begin
      first_point[input_index] = point_time.size();
      foreach (read_input[index]) begin
        if (read_input[index] != input_index) continue;
        if (point_time.size() > first_point[input_index] && read_time[index] < point_time[$])
          $fatal(1, "stimulus file %s: %s goes back in time", path, input_names[input_index]);
        point_time.push_back(read_time[index]);
        point_value.push_back(read_value[index]);
      end
      last_point[input_index] = point_time.size() - 1;
      next_point[input_index] = first_point[input_index];
      if (last_point[input_index] < first_point[input_index] || point_time[first_point[input_index]] != 0.0)
        $fatal(1, "stimulus file %s has no point at 0 ns for %s", path, input_names[input_index]);
    end
  endtask

  function automatic real input_at(int which, real time_ns);
    int index;
    real share;
    while (next_point[which] < last_point[which] && point_time[next_point[which] + 1] <= time_ns) next_point[which]++;
    index = next_point[which];
    if (which >= 3 || index == last_point[which]) return point_value[index];
    share = (time_ns - point_time[index]) / (point_time[index + 1] - point_time[index]);
    return point_value[index] + share * (point_value[index + 1] - point_value[index]);
  endfunction

  task automatic apply_inputs(real time_ns);
    vin       = input_at(0, time_ns);
    vref      = input_at(1, time_ns);
    iload     = input_at(2, time_ns) * 1e-3;
    ibias_ok  = input_at(3, time_ns) > 0.5;
    force_2st = input_at(4, time_ns) > 0.5;
    force_fvf = input_at(5, time_ns) > 0.5;
  endtask

  // RUN
  initial begin
    int trace;
    real next_trace;
    if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "+parameters=FILE is missing");
    if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "+stimulus=FILE is missing");
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "+trace=FILE is missing");
    if (!$value$plusargs("cload_pf=%f", cload_pf)) $fatal(1, "+cload_pf=VALUE is missing");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "+stop_ns=VALUE is missing");
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("trace_ns=%f", trace_ns));
    if (!(cload_pf > 0.0 && step_ps > 0.0 && trace_ns > 0.0 && stop_ns > 0.0))
      $fatal(1, "cload_pf, step_ps, trace_ns and stop_ns must be positive");

    read_parameters(parameter_file);
    configure();
    read_stimulus(stimulus_file);
    apply_inputs(0.0);
    next_trace = 0.0;

    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "trace file %s can't be written", trace_file);
    $fdisplay(trace, "time_ns vout_v iin_ma mode");
    model.configured = 1;

    // Inputs change half a step before the model's step, so that every step sees settled inputs.
    #(step_ps * 5e-4);
    while ($realtime <= stop_ns) begin
      apply_inputs($realtime);
      if ($realtime >= next_trace) begin
        $fdisplay(trace, "%.4f %.7f %.7f %0d", $realtime, vout, iin * 1e3, mode);
        next_trace = next_trace + trace_ns;
      end
      #(step_ps * 1e-3);
    end
    $fclose(trace);
    $finish;
  end

endmodule
