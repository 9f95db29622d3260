// rapldo model testbench
`timescale 1ps/1ps

// A setting of 0 s makes a #0 on purpose, so Verilator's warning on delays that may be zero is off here.
/* verilator lint_off ZERODLY */
module rapldo_tb;

  parameter int STEP_PS = 200;

  real    vin, vref, i_load, vout;
  logic   en, fast;

  real    vin_level, rload, iload, t_enable, t_disable, t_toggle, t_stop, vin_step, t_vin_step, t_vin_ramp, t_sample;
  string  fast_text, en_text;
  logic   en_high;
  bit     has_step, has_disable, has_toggle, has_ramp;
  string  trace_path;
  int     trace;
  longint sample_ps, samples;

  rapldo #(
      .STEP_PS(STEP_PS)
  ) dut (
      .vin(vin),
      .vref(vref),
      .en(en),
      .fast(fast),
      .i_load(i_load),
      .vout(vout)
  );

  assign i_load = (rload > 0.0 ? vout / rload : 0.0) + iload;

  function automatic longint picoseconds(real seconds);
    return longint'(seconds * 1e12);
  endfunction

  function automatic longint steps_to(real seconds);
    return longint'(seconds * 1e12 / STEP_PS);
  endfunction

  function automatic logic level_of(string text);
    if (text == "0") return 1'b0;
    if (text == "1") return 1'b1;
    if (text == "x") return 1'bx;
    return 1'bz;
  endfunction

  initial begin
    // read the run settings
    vin_level = 3.0;
    vref = 1.2;
    rload = 1.2e3;
    iload = 0.0;
    t_enable = 2e-6;
    t_stop = 10e-6;
    vin_step = 0.0;
    t_vin_step = 0.0;
    t_sample = 1e-9;
    fast_text = "0";
    en_text = "1";
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "rapldo_tb: no trace file, give +trace=FILE");
    void'($value$plusargs("vin=%g", vin_level));
    void'($value$plusargs("vref=%g", vref));
    void'($value$plusargs("rload=%g", rload));
    void'($value$plusargs("iload=%g", iload));
    void'($value$plusargs("t_enable=%g", t_enable));
    void'($value$plusargs("t_stop=%g", t_stop));
    void'($value$plusargs("vin_step=%g", vin_step));
    void'($value$plusargs("t_sample=%g", t_sample));
    void'($value$plusargs("fast=%s", fast_text));
    void'($value$plusargs("en_high=%s", en_text));
    has_step = $value$plusargs("t_vin_step=%g", t_vin_step) != 0;
    has_disable = $value$plusargs("t_disable=%g", t_disable) != 0;
    has_toggle = $value$plusargs("t_toggle=%g", t_toggle) != 0;
    has_ramp = $value$plusargs("t_vin_ramp=%g", t_vin_ramp) != 0;
    if (rload < 0.0) $fatal(1, "rapldo_tb: +rload must be positive, or 0 for none, not %g", rload);
    if (!(t_stop > 0.0)) $fatal(1, "rapldo_tb: +t_stop must be positive, not %g", t_stop);
    if (!(t_sample > 0.0)) $fatal(1, "rapldo_tb: +t_sample must be positive, not %g", t_sample);
    if (vin_step != 0.0 && !has_step) $fatal(1, "rapldo_tb: +vin_step needs +t_vin_step");
    if (has_toggle && !(t_toggle > 0.0)) $fatal(1, "rapldo_tb: +t_toggle must be positive, not %g", t_toggle);
    if (has_ramp && !(t_vin_ramp > 0.0)) $fatal(1, "rapldo_tb: +t_vin_ramp must be positive, not %g", t_vin_ramp);
    if (fast_text != "0" && fast_text != "1" && fast_text != "x" && fast_text != "z")
      $fatal(1, "rapldo_tb: +fast must be 0 or 1 (x or z to test the model), not %s", fast_text);
    if (en_text != "1" && en_text != "x" && en_text != "z")
      $fatal(1, "rapldo_tb: +en_high must be 1, x or z, not %s", en_text);
    en_high = level_of(en_text);

    // start disabled in the chosen range
    vin = has_ramp ? 0.0 : vin_level;
    en = 1'b0;
    fast = level_of(fast_text);

    // Change the inputs half a step off the model's grid, so that no simulator can order such a change against a
    // model step of the same instant.
    fork
      begin
        #(steps_to(t_enable) * STEP_PS);
        #(STEP_PS / 2);
        en = en_high;
        if (has_toggle)
          forever begin
            #(steps_to(t_toggle) * STEP_PS);
            en = en === 1'b0 ? en_high : 1'b0;
          end
      end
      if (has_disable) begin
        #(steps_to(t_disable) * STEP_PS);
        #(STEP_PS / 2);
        en = 1'b0;
      end
      if (has_step) begin
        #(steps_to(t_vin_step) * STEP_PS);
        #(STEP_PS / 2);
        vin = vin_level + vin_step;
      end
      // ramp VIN up, hold it and ramp it down, each over t_vin_ramp
      if (has_ramp) begin
        #(STEP_PS / 2);
        for (longint step = 1; step <= steps_to(t_vin_ramp); step++) begin
          #(STEP_PS);
          vin = vin_level * step / steps_to(t_vin_ramp);
        end
        #(steps_to(t_vin_ramp) * STEP_PS);
        for (longint step = steps_to(t_vin_ramp) - 1; step >= 0; step--) begin
          #(STEP_PS);
          vin = vin_level * step / steps_to(t_vin_ramp);
        end
      end
    join_none

    // write the trace
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "rapldo_tb: cannot write trace file %s", trace_path);
    $fwrite(trace, "time v(en) v(vout) v(vin)\n");
    sample_ps = picoseconds(t_sample);
    samples = picoseconds(t_stop) / sample_ps;
    for (longint sample = 0; sample <= samples; sample++) begin
      $fwrite(trace, "%e %e %e %e\n", $realtime * 1e-12, en === 1'b1 ? vin : 0.0, vout, vin);
      if (sample < samples) #(sample_ps);
    end
    $fclose(trace);
    $finish;
  end

endmodule
