// amiplan real-number model
`timescale 1ns / 1ps

module amiplan_model (
  input  logic a_t, a_f, b_t, b_f, c_t, c_f,   // dual-rail inputs, all low between vectors
  input  logic req,                            // 4-phase request
  input  logic rst_n,                          // active-low reset
  output logic s_t, s_f, d_t, d_f, p_t, p_f,   // dual-rail outputs, all low between vectors
  output logic ack,
  output logic flag_n,                         // checker flag, active low
  output real  delay_ns,                       // req rise to the last valid output, this vector
  output real  eval_charge_fc,                 // array-supply charge of this evaluate phase
  output real  precharge_charge_fc             // and of the following precharge phase
);

  localparam int POSITIONS = 8;
  localparam int PAIRS = 3;
  localparam int PARAMETERS = 29 + 7 * POSITIONS;

  // evaluate stages, ns
  real req_eval_ns;
  real eval_lines_ns;
  real release_ns;
  real term_ns;
  real column_ns [POSITIONS];
  real output_ns [POSITIONS];
  real ack_ns;

  // precharge stages, ns
  real term_fall_ns;
  real column_return_ns [POSITIONS];
  real output_return_ns [POSITIONS];
  real ack_fall_ns;

  // evaluate charges, fC
  real handshake_eval_fc;
  real eval_net_eval_fc;
  real eval_b_net_eval_fc;
  real release_net_eval_fc;
  real ack_net_eval_fc;
  real plane_eval_fc;
  real plane_all_low_eval_fc;
  real term_fc;
  real hit_term_fc;
  real column_eval_fc [POSITIONS];
  real rail_fc [POSITIONS];
  real column_held_eval_fc;
  real checker_eval_fc;
  real checker_all_low_eval_fc;

  // precharge charges, fC
  real handshake_precharge_fc;
  real eval_net_precharge_fc;
  real eval_b_net_precharge_fc;
  real release_net_precharge_fc;
  real ack_net_precharge_fc;
  real plane_precharge_fc;
  real plane_all_low_precharge_fc;
  real column_precharge_fc [POSITIONS];
  real column_held_precharge_fc;
  real checker_precharge_fc;
  real checker_all_low_precharge_fc;

  // set the typical values, from the model bench at tt
  task automatic use_typical();
    req_eval_ns = 0.4638;
    eval_lines_ns = 0.1637;
    release_ns = 0.3395;
    term_ns = 0.1121;
    ack_ns = 0.7589;
    term_fall_ns = 1.029;
    ack_fall_ns = 1.796;
    for (int k = 0; k < POSITIONS; k++) begin
      column_ns[k] = 0.04925;
      output_ns[k] = 0.06435;
      column_return_ns[k] = 0.04633;
      output_return_ns[k] = 0.06712;
      column_eval_fc[k] = 7.118;
      rail_fc[k] = 18.4;
      column_precharge_fc[k] = 76.44;
    end
    handshake_eval_fc = 258.5;
    eval_net_eval_fc = 89.8;
    eval_b_net_eval_fc = 0.0;
    release_net_eval_fc = 76.34;
    ack_net_eval_fc = 38.93;
    plane_eval_fc = 52.47;
    plane_all_low_eval_fc = 46.0;
    term_fc = 8.949;
    hit_term_fc = 12.01;
    column_held_eval_fc = -1.662;
    checker_eval_fc = 94.27;
    checker_all_low_eval_fc = 26.29;
    handshake_precharge_fc = 312.5;
    eval_net_precharge_fc = 0.0;
    eval_b_net_precharge_fc = 35.73;
    release_net_precharge_fc = 0.0;
    ack_net_precharge_fc = 0.0;
    plane_precharge_fc = 354.7;
    plane_all_low_precharge_fc = 379.4;
    column_held_precharge_fc = 1.654;
    checker_precharge_fc = 135.3;
    checker_all_low_precharge_fc = 46.2;
  endtask


  // set one parameter by name
  // Icarus mishandles a case statement on a string, so the names are compared
  // one by one.
  function automatic bit set_parameter(string name, real value);
    int k;
    if ($sscanf(name, "column_ns_%d", k) == 1 && k >= 0 && k < POSITIONS) column_ns[k] = value;
    else if ($sscanf(name, "output_ns_%d", k) == 1 && k >= 0 && k < POSITIONS) output_ns[k] = value;
    else if ($sscanf(name, "column_return_ns_%d", k) == 1 && k >= 0 && k < POSITIONS)
      column_return_ns[k] = value;
    else if ($sscanf(name, "output_return_ns_%d", k) == 1 && k >= 0 && k < POSITIONS)
      output_return_ns[k] = value;
    else if ($sscanf(name, "column_eval_fc_%d", k) == 1 && k >= 0 && k < POSITIONS)
      column_eval_fc[k] = value;
    else if ($sscanf(name, "rail_fc_%d", k) == 1 && k >= 0 && k < POSITIONS) rail_fc[k] = value;
    else if ($sscanf(name, "column_precharge_fc_%d", k) == 1 && k >= 0 && k < POSITIONS)
      column_precharge_fc[k] = value;
    else if (name == "req_eval_ns") req_eval_ns = value;
    else if (name == "eval_lines_ns") eval_lines_ns = value;
    else if (name == "release_ns") release_ns = value;
    else if (name == "term_ns") term_ns = value;
    else if (name == "ack_ns") ack_ns = value;
    else if (name == "term_fall_ns") term_fall_ns = value;
    else if (name == "ack_fall_ns") ack_fall_ns = value;
    else if (name == "handshake_eval_fc") handshake_eval_fc = value;
    else if (name == "eval_net_eval_fc") eval_net_eval_fc = value;
    else if (name == "eval_b_net_eval_fc") eval_b_net_eval_fc = value;
    else if (name == "release_net_eval_fc") release_net_eval_fc = value;
    else if (name == "ack_net_eval_fc") ack_net_eval_fc = value;
    else if (name == "plane_eval_fc") plane_eval_fc = value;
    else if (name == "plane_all_low_eval_fc") plane_all_low_eval_fc = value;
    else if (name == "term_fc") term_fc = value;
    else if (name == "hit_term_fc") hit_term_fc = value;
    else if (name == "column_held_eval_fc") column_held_eval_fc = value;
    else if (name == "handshake_precharge_fc") handshake_precharge_fc = value;
    else if (name == "eval_net_precharge_fc") eval_net_precharge_fc = value;
    else if (name == "eval_b_net_precharge_fc") eval_b_net_precharge_fc = value;
    else if (name == "release_net_precharge_fc") release_net_precharge_fc = value;
    else if (name == "ack_net_precharge_fc") ack_net_precharge_fc = value;
    else if (name == "plane_precharge_fc") plane_precharge_fc = value;
    else if (name == "plane_all_low_precharge_fc") plane_all_low_precharge_fc = value;
    else if (name == "column_held_precharge_fc") column_held_precharge_fc = value;
    else if (name == "checker_eval_fc") checker_eval_fc = value;
    else if (name == "checker_precharge_fc") checker_precharge_fc = value;
    else if (name == "checker_all_low_eval_fc") checker_all_low_eval_fc = value;
    else if (name == "checker_all_low_precharge_fc") checker_all_low_precharge_fc = value;
    else return 0;
    return 1;
  endfunction

  // read the corner's parameters
  // A file replaces every built-in value, so it must name all of them, and an
  // unknown or repeated name stops the run rather than leave a typical value.
  initial begin : read_parameters
    string path, line, name;
    real value;
    int handle, count, fields;
    string seen [$];
    use_typical();
    if ($value$plusargs("params=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "amiplan_model: can't open %s", path);
      count = 0;
      while ($fgets(line, handle)) begin
        fields = $sscanf(line, "%s %f", name, value);
        if (fields <= 0 || name.substr(0, 0) == "#") continue;
        if (fields != 2 || !set_parameter(name, value))
          $fatal(1, "amiplan_model: %s: garbled or unknown line: %s", path, line);
        foreach (seen[i])
          if (seen[i] == name) $fatal(1, "amiplan_model: %s: %s given twice", path, name);
        seen.push_back(name);
        count++;
      end
      $fclose(handle);
      if (count != PARAMETERS)
        $fatal(1, "amiplan_model: %s gives %0d of the %0d parameters", path, count, PARAMETERS);
    end
  end

  // find the minterm line that a code leaves high
  // A pair at 11 discharges every line and gives -1.
  function automatic int kept_minterm();
    if ((a_t && a_f) || (b_t && b_f) || (c_t && c_f)) return -1;
    return {a_t, b_t, c_t};
  endfunction

  // sum the stages from req rise to the outputs
  function automatic real output_delay(int kept);
    return req_eval_ns + eval_lines_ns + release_ns + term_ns + column_ns[kept] + output_ns[kept];
  endfunction

  // sum the blocks of each phase
  // Every valid word fires one column of each pair through the kept term's
  // position and holds the other three, and the checker sees one rail of
  // each pair rise. A pair at 11 fires none, so the checker sees no rail move.
  function automatic real evaluate_charge(int kept);
    real total;
    total = handshake_eval_fc + eval_net_eval_fc + eval_b_net_eval_fc + release_net_eval_fc
          + ack_net_eval_fc + hit_term_fc;
    if (kept < 0)
      return total + plane_all_low_eval_fc + 2 * PAIRS * column_held_eval_fc
           + checker_all_low_eval_fc;
    return total + plane_eval_fc + term_fc
         + PAIRS * (column_eval_fc[kept] + rail_fc[kept] + column_held_eval_fc)
         + checker_eval_fc;
  endfunction

  function automatic real precharge_charge(int kept);
    real total;
    total = handshake_precharge_fc + eval_net_precharge_fc + eval_b_net_precharge_fc
          + release_net_precharge_fc + ack_net_precharge_fc;
    if (kept < 0)
      return total + plane_all_low_precharge_fc + 2 * PAIRS * column_held_precharge_fc
           + checker_all_low_precharge_fc;
    return total + plane_precharge_fc
         + PAIRS * (column_precharge_fc[kept] + column_held_precharge_fc)
         + checker_precharge_fc;
  endfunction

  // drive the word of a minterm onto the output rails
  task automatic drive_word(int kept);
    logic s, d, p;
    s = ^kept[2:0];
    d = (kept[2] & kept[1]) | (kept[2] & kept[0]) | (kept[1] & kept[0]);
    p = s ^ d;
    {s_t, s_f, d_t, d_f, p_t, p_f} = {s, !s, d, !d, p, !p};
  endtask

  task automatic drive_spacer();
    {s_t, s_f, d_t, d_f, p_t, p_f} = '0;
  endtask

  initial begin
    drive_spacer();
    ack = 0;
    delay_ns = 0;
    eval_charge_fc = 0;
    precharge_charge_fc = 0;
  end

  // run one handshake per request
  // C1 joins req with the previous ack. An incomplete code keeps one miss line
  // high, so release, the outputs and ack wait until the code completes or
  // reset comes. A code that completes after eval has risen delays every
  // later stage by as much.
  always begin : handshake
    real request_time, late_ns;
    int kept;
    wait (rst_n === 1'b1 && req === 1'b1 && ack === 1'b0);
    request_time = $realtime;
    delay_ns = 0;
    eval_charge_fc = 0;
    precharge_charge_fc = 0;

    #(req_eval_ns);
    wait ((a_t || a_f) && (b_t || b_f) && (c_t || c_f));
    late_ns = $realtime - request_time - req_eval_ns;
    #(eval_lines_ns + release_ns);
    kept = kept_minterm();
    eval_charge_fc = evaluate_charge(kept);
    precharge_charge_fc = precharge_charge(kept);

    // fire the columns and the replica from release
    fork
      if (kept >= 0) begin
        #(term_ns + column_ns[kept] + output_ns[kept]);
        drive_word(kept);
        delay_ns = output_delay(kept) + late_ns;
      end
      #(ack_ns) ack = 1;
    join

    // return to the spacer, ack last
    wait (req === 1'b0);
    fork
      if (kept >= 0)
        #(term_fall_ns + column_return_ns[kept] + output_return_ns[kept]) drive_spacer();
      #(ack_fall_ns) ack = 0;
    join
  end

  // hold the spacer and ack low during reset
  always @(negedge rst_n) begin
    disable handshake;
    drive_spacer();
    ack = 0;
  end

  // watch the output rails as the array's checker does
  amiplan_model_checker rail_checker (
    .rails({s_t, s_f, d_t, d_f, p_t, p_f}), .req, .ack, .rst_n, .flag_n
  );

endmodule

// checker of the output rails
// flag_n falls while req is high for a pair at 11, or for a pair that has had
// a rail high in this request and is back at 00. Once low it stays low until
// req and ack are both low, when the checker precharges, and it is high
// during reset. The model has no delay here: the array's checker flags from
// the glitch that moves its rails.
module amiplan_model_checker (
  input  logic [5:0] rails,   // s_t s_f d_t d_f p_t p_f, the other rail of a pair at index ^ 1
  input  logic req,
  input  logic ack,
  input  logic rst_n,
  output logic flag_n
);

  localparam int PAIRS = 3;

  logic [PAIRS - 1:0] completed;

  initial begin
    completed = '0;
    flag_n = 1'b1;
  end

  always @(rails, req, ack, rst_n) begin
    if (rst_n !== 1'b1 || (req === 1'b0 && ack === 1'b0)) begin
      completed = '0;
      flag_n = 1'b1;
    end else if (req === 1'b1) begin
      for (int pair = 0; pair < PAIRS; pair++) begin
        if (rails[2 * pair +: 2] === 2'b11) flag_n = 1'b0;
        if (completed[pair] && rails[2 * pair +: 2] === 2'b00) flag_n = 1'b0;
        if (rails[2 * pair] === 1'b1 || rails[2 * pair + 1] === 1'b1) completed[pair] = 1'b1;
      end
    end
  end

endmodule
