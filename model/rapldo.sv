// rapldo real-number model
`timescale 1ps/1ps

module rapldo #(
    parameter int STEP_PS = 10
) (
    input  real  vin,
    input  real  vref,
    input  logic en,
    input  logic fast,
    input  real  i_load,
    output real  vout
);

  // The loop crosses over near gm_ota/c_miller and the output pole sits near pass gm/c_out. r_zero puts the
  // Miller zero at 1/(c_miller*(1/gm - r_zero)), in the left half-plane once r_zero exceeds 1/gm of the pass device.
  // FAST high takes i_tail_fast, gm_ota_fast and r_zero_fast in their place.

  localparam int PASS_POINTS = 5;
  localparam int FIXED_COUNT = 13;
  localparam int PARAM_COUNT = FIXED_COUNT + 4 * PASS_POINTS;
  localparam real DT = STEP_PS * 1e-12;
  localparam real PI = 3.14159265358979;
  localparam real W100 = 2.0 * PI * 100e3;

  // parameter file contents
  real    values [PARAM_COUNT];
  bit     seen   [PARAM_COUNT];

  real    t_bias, i_tail, gm_ota, c_miller, r_zero, c_gate, c_out, i_bleed, pass_vsd, psr_100k;
  real    i_tail_fast, gm_ota_fast, r_zero_fast;
  real    pass_load   [1:PASS_POINTS];
  real    pass_vsg    [1:PASS_POINTS];
  real    pass_gm     [1:PASS_POINTS];
  real    pass_gds    [1:PASS_POINTS];
  real    pass_point  [1:PASS_POINTS];
  real    pass_lambda [1:PASS_POINTS];

  // derived constants
  real    w_u, w_u_fast, feedthrough;
  longint bias_steps;

  // states
  real    v_sg, v_out, v_miller, v_in_slow;
  longint steps_enabled;
  bit     started;

  // step variables
  bit     biased;
  real    i_tail_now, gm_ota_now, r_zero_now, w_u_now;
  real    v_gate, v_sd, i_sink, i_miller, i_pass, i_bleed_now, f_pass;
  real    dv_sg, dv_out, dv_miller, dv_in_slow;

  // Name the fixed parameters, then load, vsg, gm and gds of each pass point in turn
  function automatic string param_name(int index);
    case (index)
      0:  return "t_bias";
      1:  return "i_tail";
      2:  return "gm_ota";
      3:  return "c_miller";
      4:  return "r_zero";
      5:  return "c_gate";
      6:  return "c_out";
      7:  return "i_bleed";
      8:  return "pass_vsd";
      9:  return "psr_100k";
      10: return "i_tail_fast";
      11: return "gm_ota_fast";
      12: return "r_zero_fast";
      default: begin
        if (index < FIXED_COUNT || index >= PARAM_COUNT) return "";
        case ((index - FIXED_COUNT) % 4)
          0:       return $sformatf("pass_load_%0d", (index - FIXED_COUNT) / 4 + 1);
          1:       return $sformatf("pass_vsg_%0d", (index - FIXED_COUNT) / 4 + 1);
          2:       return $sformatf("pass_gm_%0d", (index - FIXED_COUNT) / 4 + 1);
          default: return $sformatf("pass_gds_%0d", (index - FIXED_COUNT) / 4 + 1);
        endcase
      end
    endcase
  endfunction

  function automatic int param_index(string name);
    for (int index = 0; index < PARAM_COUNT; index++)
      if (param_name(index) == name) return index;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[param_index(name)];
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accept [+-]digits[.digits][(e|E)[+-]digits] and nothing else, because atoreal stops quietly at junk.
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // Compare with character codes, because Icarus reads "\r" as a plain r.
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string word_at(string line, int number);
    int position = 0;
    int first;

    for (int count = 0; count <= number; count++) begin
      while (position < line.len() && is_space(line[position])) position++;
      first = position;
      while (position < line.len() && !is_space(line[position])) position++;
    end
    if (position == first) return "";
    return line.substr(first, position - 1);
  endfunction

  task automatic read_parameters(string path);
    int    file;
    int    line_number = 0;
    int    index;
    string line, name, text;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rapldo: cannot open parameter file %s", path);

    while ($fgets(line, file) > 0) begin
      line_number++;
      name = word_at(line, 0);
      if (name == "" || name[0] == "#") continue;

      text = word_at(line, 1);
      if (text == "") $fatal(1, "rapldo: %s line %0d: %s has no value", path, line_number, name);
      if (word_at(line, 2) != "")
        $fatal(1, "rapldo: %s line %0d: more than a name and a value", path, line_number);

      index = param_index(name);
      if (index < 0) $fatal(1, "rapldo: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "rapldo: %s line %0d: %s given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "rapldo: %s line %0d: value of %s is not a number: %s", path, line_number, name, text);
      values[index] = text.atoreal();
      seen[index] = 1;
    end
    $fclose(file);

    for (index = 0; index < PARAM_COUNT; index++)
      if (!seen[index]) $fatal(1, "rapldo: %s has no value for %s", path, param_name(index));
  endtask

  task automatic require_positive(string name, real value);
    if (!(value > 0.0)) $fatal(1, "rapldo: %s must be positive, not %g", name, value);
  endtask

  task automatic keep_faster(inout real fastest, inout string fastest_name, input string name, input real value);
    if (value < fastest) begin
      fastest = value;
      fastest_name = name;
    end
  endtask

  // Check the step against the fastest time constant of the model in either range, so that forward Euler stays
  // accurate.
  task automatic check_step();
    real   gm_steepest = pass_gm[1];
    real   fastest;
    string fastest_name;

    for (int k = 2; k <= PASS_POINTS; k++)
      if (pass_gm[k] > gm_steepest) gm_steepest = pass_gm[k];
    for (int k = 1; k < PASS_POINTS; k++)
      if ((pass_point[k + 1] - pass_point[k]) / (pass_vsg[k + 1] - pass_vsg[k]) > gm_steepest)
        gm_steepest = (pass_point[k + 1] - pass_point[k]) / (pass_vsg[k + 1] - pass_vsg[k]);

    fastest = c_out / gm_steepest;
    fastest_name = "c_out/(steepest pass gm)";
    keep_faster(fastest, fastest_name, "r_zero*c_gate", r_zero * c_gate);
    keep_faster(fastest, fastest_name, "r_zero*c_miller", r_zero * c_miller);
    keep_faster(fastest, fastest_name, "c_miller/gm_ota", 1.0 / w_u);
    keep_faster(fastest, fastest_name, "r_zero_fast*c_gate", r_zero_fast * c_gate);
    keep_faster(fastest, fastest_name, "r_zero_fast*c_miller", r_zero_fast * c_miller);
    keep_faster(fastest, fastest_name, "c_miller/gm_ota_fast", 1.0 / w_u_fast);

    if (DT > 0.1 * fastest)
      $fatal(1, "rapldo: step %g s is more than a tenth of the fastest time constant %s = %g s",
             DT, fastest_name, fastest);
  endtask

  // Pass current through the measured points: exponential below, Hermite between, straight above.
  function automatic real pass_curve(real v);
    int  k;
    real h, s, s2, s3;

    if (v <= pass_vsg[1]) return pass_point[1] * $exp(pass_gm[1] / pass_point[1] * (v - pass_vsg[1]));
    if (v >= pass_vsg[PASS_POINTS])
      return pass_point[PASS_POINTS] + pass_gm[PASS_POINTS] * (v - pass_vsg[PASS_POINTS]);

    k = 1;
    while (v >= pass_vsg[k + 1]) k++;
    h = pass_vsg[k + 1] - pass_vsg[k];
    s = (v - pass_vsg[k]) / h;
    s2 = s * s;
    s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * pass_point[k] + (s3 - 2 * s2 + s) * h * pass_gm[k]
         + (3 * s2 - 2 * s3) * pass_point[k + 1] + (s3 - s2) * h * pass_gm[k + 1];
  endfunction

  // lambda = gds/I, linear in the current between the points and held outside them
  function automatic real pass_lambda_at(real f);
    int k;

    if (f <= pass_point[1]) return pass_lambda[1];
    if (f >= pass_point[PASS_POINTS]) return pass_lambda[PASS_POINTS];
    k = 1;
    while (f >= pass_point[k + 1]) k++;
    return pass_lambda[k] + (pass_lambda[k + 1] - pass_lambda[k]) * (f - pass_point[k]) /
           (pass_point[k + 1] - pass_point[k]);
  endfunction

  initial begin
    string path;

    // load the parameters
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rapldo: no parameter file, give +params=FILE");
    read_parameters(path);

    t_bias = value_of("t_bias");
    i_tail = value_of("i_tail");
    gm_ota = value_of("gm_ota");
    c_miller = value_of("c_miller");
    r_zero = value_of("r_zero");
    c_gate = value_of("c_gate");
    c_out = value_of("c_out");
    i_bleed = value_of("i_bleed");
    pass_vsd = value_of("pass_vsd");
    psr_100k = value_of("psr_100k");
    i_tail_fast = value_of("i_tail_fast");
    gm_ota_fast = value_of("gm_ota_fast");
    r_zero_fast = value_of("r_zero_fast");
    for (int k = 1; k <= PASS_POINTS; k++) begin
      pass_load[k] = value_of($sformatf("pass_load_%0d", k));
      pass_vsg[k] = value_of($sformatf("pass_vsg_%0d", k));
      pass_gm[k] = value_of($sformatf("pass_gm_%0d", k));
      pass_gds[k] = value_of($sformatf("pass_gds_%0d", k));
    end

    // check the ranges
    require_positive("i_tail", i_tail);
    require_positive("gm_ota", gm_ota);
    require_positive("c_miller", c_miller);
    require_positive("r_zero", r_zero);
    require_positive("i_tail_fast", i_tail_fast);
    require_positive("gm_ota_fast", gm_ota_fast);
    require_positive("r_zero_fast", r_zero_fast);
    require_positive("c_gate", c_gate);
    require_positive("c_out", c_out);
    if (t_bias < 0.0) $fatal(1, "rapldo: t_bias must not be negative, not %g", t_bias);
    if (i_bleed < 0.0) $fatal(1, "rapldo: i_bleed must not be negative, not %g", i_bleed);
    if (psr_100k < 0.0) $fatal(1, "rapldo: psr_100k must not be negative, not %g", psr_100k);
    for (int k = 1; k <= PASS_POINTS; k++) begin
      require_positive($sformatf("pass_gm_%0d", k), pass_gm[k]);
      if (pass_gds[k] < 0.0) $fatal(1, "rapldo: pass_gds_%0d must not be negative, not %g", k, pass_gds[k]);
      pass_point[k] = pass_load[k] + i_bleed;
      require_positive($sformatf("pass_load_%0d + i_bleed", k), pass_point[k]);
      pass_lambda[k] = pass_gds[k] / pass_point[k];
    end
    for (int k = 1; k < PASS_POINTS; k++)
      if (!(pass_vsg[k + 1] > pass_vsg[k] && pass_load[k + 1] > pass_load[k]))
        $fatal(1, "rapldo: pass points %0d and %0d are not in increasing order", k, k + 1);

    // derive the loop constants
    w_u = gm_ota / c_miller;
    w_u_fast = gm_ota_fast / c_miller;

    // Take the feed-through from the normal range, where psr_100k was measured. It is the coupling above either
    // crossover, so FAST leaves it as it is.
    feedthrough = psr_100k * $sqrt(W100 ** 2 + w_u ** 2) / W100;
    bias_steps = longint'(t_bias / DT);
    check_step();

    // start disabled and discharged
    v_sg = 0.0;
    v_out = 0.0;
    v_miller = 0.0;
    v_in_slow = 0.0;
    steps_enabled = 0;
    started = 0;
    vout = 0.0;
  end

  always #STEP_PS begin
    // take the supply at the first step
    if (!started) begin
      v_in_slow = vin;
      v_miller = v_in_slow - v_sg - v_out;
      started = 1;
    end

    // count the bias start-up
    steps_enabled = en === 1'b1 ? steps_enabled + 1 : 0;
    biased = steps_enabled > bias_steps;

    // take the load range
    i_tail_now = fast === 1'b1 ? i_tail_fast : i_tail;
    gm_ota_now = fast === 1'b1 ? gm_ota_fast : gm_ota;
    r_zero_now = fast === 1'b1 ? r_zero_fast : r_zero;
    w_u_now = fast === 1'b1 ? w_u_fast : w_u;

    // branch currents
    v_gate = v_in_slow - v_sg;
    v_sd = v_in_slow - v_out;
    i_sink = biased ? i_tail_now * $tanh(gm_ota_now * (vref - v_out) / i_tail_now) : 0.0;
    i_miller = (v_gate - v_out - v_miller) / r_zero_now;
    f_pass = pass_curve(v_sg);
    i_pass = f_pass * (1.0 + pass_lambda_at(f_pass) * (v_sd - pass_vsd));
    i_bleed_now = biased ? i_bleed : 0.0;

    // derivatives
    dv_in_slow = w_u_now * (vin - v_in_slow);
    dv_sg = (i_sink + i_miller) / c_gate;
    // Let c_miller follow the slow supply with the gate, so that the supply reaches vout by the feed-through alone.
    dv_miller = i_miller / c_miller + dv_in_slow;
    dv_out = (i_pass - i_bleed_now + i_miller - i_load) / c_out;

    // forward Euler step
    v_in_slow = v_in_slow + DT * dv_in_slow;
    v_sg = v_sg + DT * dv_sg;
    v_miller = v_miller + DT * dv_miller;
    v_out = v_out + DT * dv_out;

    // Keep the output at or above ground, because the bleed and pull-down are NMOS to VSS and stop there.
    if (v_out < 0.0) v_out = 0.0;

    // hold the gate at the supply until the bias is up
    if (!biased) begin
      v_sg = 0.0;
      v_miller = v_in_slow - v_sg - v_out;
    end else if (v_sg < 0.0) begin
      v_sg = 0.0;
    end else if (v_sg > v_in_slow) begin
      v_sg = v_in_slow;
    end

    // Pass the supply ripple above the crossover. Drive vout nonblocking, so that a testbench sampling at this
    // instant reads the previous step in either simulator.
    vout <= v_out + feedthrough * (vin - v_in_slow);
  end

endmodule
