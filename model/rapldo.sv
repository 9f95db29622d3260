// rapldo real-number model
`timescale 1ps/1ps

module rapldo #(
    parameter int STEP_PS = 200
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
  localparam int FIXED_COUNT = 19;
  localparam int PARAM_COUNT = FIXED_COUNT + 4 * PASS_POINTS;
  localparam real DT = STEP_PS * 1e-12;
  localparam longint STEP_TIME = longint'(STEP_PS);
  localparam real PI = 3.14159265358979;
  localparam real W100 = 2.0 * PI * 100e3;
  localparam real SETTLED = 1e-9;
  localparam real DIODE_LIMIT = 40.0;
  localparam int IDLE_STRIDE = 25;

  // parameter file contents
  real    values [PARAM_COUNT];
  bit     seen   [PARAM_COUNT];

  real    t_bias, i_tail, gm_ota, c_miller, r_zero, c_gate, c_out, i_bleed, pass_vsd, psr_100k;
  real    i_tail_fast, gm_ota_fast, r_zero_fast;
  real    r_pull, vin_ready_rise, vin_ready_fall, r_dropout, diode_is, diode_nvt;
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
  bit     started, supply_ready;

  // rest while settled, and the time of the last step
  bit     resting;
  bit     stride;
  longint last_step_ps;
  real    dt;

  // load conductance from its last change
  real    g_load, i_load_last, driven, driven_last;

  // step variables
  bit     biased, pulled_down;
  real    i_tail_now, gm_ota_now, r_zero_now, w_u_now;
  real    v_gate, v_sd, i_sink, i_miller, i_pass, i_bleed_now, f_pass, i_saturated, knee, i_pull, i_reverse;
  real    g_out, x_reverse;
  real    dv_sg, dv_out, dv_miller, dv_in_slow;
  real    last_sg, last_out, last_miller, last_in_slow;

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
      13: return "r_pull";
      14: return "vin_ready_rise";
      15: return "vin_ready_fall";
      16: return "r_dropout";
      17: return "diode_is";
      18: return "diode_nvt";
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
    // Read through a vector, because Icarus 12 can't $fgets into a string
    reg [8*1024-1:0] buffer;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rapldo: cannot open parameter file %s", path);

    while ($fgets(buffer, file) > 0) begin
      line = buffer;
      line_number++;
      name = word_at(line, 0);
      // Skip blank lines and comments
      if (name != "" && name[0] != "#") begin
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
    end
    $fclose(file);

    for (index = 0; index < PARAM_COUNT; index++)
      if (!seen[index]) $fatal(1, "rapldo: %s has no value for %s", path, param_name(index));
  endtask

  task automatic require_positive(string name, real value);
    if (!(value > 0.0)) $fatal(1, "rapldo: %s must be positive, not %g", name, value);
  endtask

  // Refuse a value outside its physical range, which also catches a value in the wrong unit.
  task automatic require_range(string name, real value, real low, real high);
    if (value - value != 0.0) $fatal(1, "rapldo: %s is not finite", name);
    if (!(value >= low && value <= high))
      $fatal(1, "rapldo: %s = %g is outside its range %g to %g", name, value, low, high);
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

  function automatic bit settled(real change);
    return change < SETTLED && change > -SETTLED;
  endfunction

  // Reverse current from VOUT to VIN through the pass device's drain diode, straight beyond DIODE_LIMIT
  function automatic real reverse_current(real v);
    real x = v / diode_nvt;

    if (x <= DIODE_LIMIT) return diode_is * ($exp(x) - 1.0);
    return diode_is * $exp(DIODE_LIMIT) * (1.0 + x - DIODE_LIMIT);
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
    r_pull = value_of("r_pull");
    vin_ready_rise = value_of("vin_ready_rise");
    vin_ready_fall = value_of("vin_ready_fall");
    r_dropout = value_of("r_dropout");
    diode_is = value_of("diode_is");
    diode_nvt = value_of("diode_nvt");
    for (int k = 1; k <= PASS_POINTS; k++) begin
      pass_load[k] = value_of($sformatf("pass_load_%0d", k));
      pass_vsg[k] = value_of($sformatf("pass_vsg_%0d", k));
      pass_gm[k] = value_of($sformatf("pass_gm_%0d", k));
      pass_gds[k] = value_of($sformatf("pass_gds_%0d", k));
    end

    // check the signs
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

    // check the ranges, in SI units
    require_range("t_bias", t_bias, 0.0, 10e-6);
    require_range("i_tail", i_tail, 0.1e-6, 1e-3);
    require_range("gm_ota", gm_ota, 1e-6, 10e-3);
    require_range("c_miller", c_miller, 0.1e-12, 100e-12);
    require_range("r_zero", r_zero, 1.0, 1e6);
    require_range("c_gate", c_gate, 10e-15, 100e-12);
    require_range("c_out", c_out, 1e-12, 10e-9);
    require_range("i_bleed", i_bleed, 0.0, 1e-3);
    require_range("pass_vsd", pass_vsd, 0.1, 5.0);
    require_range("psr_100k", psr_100k, 0.0, 1.0);
    require_range("i_tail_fast", i_tail_fast, 0.1e-6, 1e-3);
    require_range("gm_ota_fast", gm_ota_fast, 1e-6, 10e-3);
    require_range("r_zero_fast", r_zero_fast, 1.0, 1e6);
    require_range("r_pull", r_pull, 100.0, 100e6);
    require_range("vin_ready_rise", vin_ready_rise, 0.5, 5.0);
    require_range("vin_ready_fall", vin_ready_fall, 0.5, vin_ready_rise);
    require_range("r_dropout", r_dropout, 0.1, 10e3);
    require_range("diode_is", diode_is, 1e-30, 1e-3);
    require_range("diode_nvt", diode_nvt, 10e-3, 0.5);
    for (int k = 1; k <= PASS_POINTS; k++) begin
      require_range($sformatf("pass_load_%0d", k), pass_load[k], 1e-6, 0.1);
      require_range($sformatf("pass_vsg_%0d", k), pass_vsg[k], 0.0, 5.0);
      require_range($sformatf("pass_gm_%0d", k), pass_gm[k], 1e-6, 1.0);
      require_range($sformatf("pass_gds_%0d", k), pass_gds[k], 0.0, 0.1);
    end
    for (int k = 1; k <= PASS_POINTS; k++) begin
      pass_point[k] = pass_load[k] + i_bleed;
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
    supply_ready = 0;
    resting = 0;
    last_step_ps = 0;
    g_load = 0.0;
    i_load_last = 0.0;
    driven = 0.0;
    driven_last = 0.0;
    vout = 0.0;
  end

  // Tick the idle stride. A fork with a timeout would serve, but disable fork crashes Verilator 5.032.
  always #(IDLE_STRIDE * STEP_PS) stride <= !stride;

  // The loop's fastest time constant is a few ns, so STEP_PS stays near a tenth of it and forward Euler keeps
  // the wake-up of a 10 ps step within 0.1%. With EN low only the output's slow discharge is left, so the model
  // then takes IDLE_STRIDE ticks in one step unless an input moves. Once every state moves less than SETTLED in a
  // step, the model rests until an input moves. Every step stays on the STEP_PS grid. The output node takes its
  // own conductance and the load's implicitly, because the drain diode, the pass device in dropout and a heavy
  // load are stiffer than the step.
  // Turn off BLKSEQ, because version 5.032 of Verilator takes a loop with timing controls for clocked logic.
  /* verilator lint_off BLKSEQ */
  always begin
    // Wait for the next step. The load is left out of the idle wait, because it follows the model's own output.
    if (resting) begin
      @(en or fast or vin or vref or i_load);
    end else if (started && en === 1'b0) begin
      @(en or fast or vin or vref or stride);
    end else begin
      #(STEP_PS);
    end
    // return to the grid, a delay that is never zero
    /* verilator lint_off ZERODLY */
    if ($time % STEP_TIME != 0) #(STEP_TIME - $time % STEP_TIME);
    /* verilator lint_on ZERODLY */
    if ($time == last_step_ps) #(STEP_PS);
    dt = resting ? DT : ($time - last_step_ps) * 1e-12;
    last_step_ps = $time;
    resting = 0;

    // Stop on X or Z, which Icarus keeps. Verilator is two-state and reads them as 0 (see its build options).
    if (en !== 1'b0 && en !== 1'b1) $fatal(1, "rapldo: EN is %b at %0t ps, drive it 0 or 1", en, $time);
    if (fast !== 1'b0 && fast !== 1'b1) $fatal(1, "rapldo: FAST is %b at %0t ps, drive it 0 or 1", fast, $time);

    // take the supply at the first step
    if (!started) begin
      v_in_slow = vin;
      v_miller = v_in_slow - v_sg - v_out;
      started = 1;
    end

    // count the bias start-up, and release the gate once READY is up
    if (vin >= vin_ready_rise) supply_ready = 1;
    else if (vin < vin_ready_fall) supply_ready = 0;
    if (en !== 1'b1) steps_enabled = 0;
    else if (steps_enabled <= bias_steps) steps_enabled++;
    biased = steps_enabled > bias_steps && supply_ready;
    pulled_down = en !== 1'b1;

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
    i_saturated = f_pass * (1.0 + pass_lambda_at(f_pass) * (v_sd - pass_vsd));
    if (i_saturated < 0.0) i_saturated = 0.0;
    i_bleed_now = biased ? i_bleed : 0.0;
    i_pull = pulled_down ? v_out / r_pull : 0.0;

    // Let the pass device leave saturation near VIN, where r_dropout is its resistance at full drive.
    knee = i_saturated * r_dropout + 1e-9;
    i_pass = i_saturated * $tanh(v_sd / knee);
    g_out = (i_saturated / knee) * (1.0 - $tanh(v_sd / knee) ** 2) + (pulled_down ? 1.0 / r_pull : 0.0);

    // drain diode for current pushed into VOUT
    i_reverse = 0.0;
    if (v_out > vin) begin
      x_reverse = v_out - vin;
      i_reverse = reverse_current(x_reverse);
      g_out += (i_reverse + diode_is) / diode_nvt;
    end

    // Estimate the load's conductance from its last change, because the testbench may hang a resistor on vout.
    if (driven - driven_last > 1e-6 || driven - driven_last < -1e-6) begin
      g_load = (i_load - i_load_last) / (driven - driven_last);
      if (!(g_load > 0.0 && g_load < 1e3)) g_load = 0.0;
      i_load_last = i_load;
      driven_last = driven;
    end
    g_out += g_load;

    // derivatives
    dv_in_slow = w_u_now * (vin - v_in_slow);
    dv_sg = (i_sink + i_miller) / c_gate;
    // Let c_miller follow the slow supply with the gate, so that the supply reaches vout by the feed-through alone.
    dv_miller = i_miller / c_miller + dv_in_slow;
    dv_out = (i_pass - i_bleed_now - i_pull - i_reverse + i_miller - i_load) / c_out;

    // forward Euler step, implicit in the output's own conductance
    last_in_slow = v_in_slow;
    last_sg = v_sg;
    last_miller = v_miller;
    last_out = v_out;
    v_in_slow = v_in_slow + dt * dv_in_slow;
    v_sg = v_sg + dt * dv_sg;
    v_miller = v_miller + dt * dv_miller;
    v_out = v_out + dt * dv_out / (1.0 + dt * g_out / c_out);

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

    // rest once settled, but never while the bias start-up is being counted
    if ((en !== 1'b1 || steps_enabled > bias_steps) && settled(v_out - last_out) && settled(v_sg - last_sg)
        && settled(v_miller - last_miller) && settled(v_in_slow - last_in_slow)) begin
      resting = 1;
    end

    // Pass the supply ripple above the crossover. Drive vout nonblocking, so that a testbench sampling at this
    // instant reads the previous step in either simulator. Leave it alone on entering a rest, so that a load that
    // follows vout does not wake the model again for a change below SETTLED.
    driven = v_out + feedthrough * (vin - v_in_slow);
    if (!resting && driven != vout) vout <= driven;
  end
  /* verilator lint_on BLKSEQ */

endmodule
