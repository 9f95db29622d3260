// rapldo model testbench
`timescale 1ps/1ps

module rapldo_tb;

  localparam int     STEP_PS = 10;
  localparam longint SAMPLE_PS = 1000;

  real    vin, vref, i_load, vout;
  logic   en, fast;

  real    vin_level, rload, t_enable, t_stop, vin_step, t_vin_step;
  int     fast_level;
  bit     has_step;
  string  trace_path;
  int     trace;
  longint samples;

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

  assign i_load = vout / rload;

  function automatic longint picoseconds(real seconds);
    return longint'(seconds * 1e12);
  endfunction

  function automatic int steps_to(real seconds);
    return int'(seconds * 1e12 / STEP_PS);
  endfunction

  initial begin
    // read the run settings
    vin_level = 3.0;
    vref = 1.2;
    rload = 1.2e3;
    t_enable = 2e-6;
    t_stop = 10e-6;
    vin_step = 0.0;
    t_vin_step = 0.0;
    fast_level = 0;
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "rapldo_tb: no trace file, give +trace=FILE");
    void'($value$plusargs("vin=%g", vin_level));
    void'($value$plusargs("vref=%g", vref));
    void'($value$plusargs("rload=%g", rload));
    void'($value$plusargs("t_enable=%g", t_enable));
    void'($value$plusargs("t_stop=%g", t_stop));
    void'($value$plusargs("vin_step=%g", vin_step));
    void'($value$plusargs("fast=%d", fast_level));
    has_step = $value$plusargs("t_vin_step=%g", t_vin_step) != 0;
    if (!(rload > 0.0)) $fatal(1, "rapldo_tb: +rload must be positive, not %g", rload);
    if (!(t_stop > 0.0)) $fatal(1, "rapldo_tb: +t_stop must be positive, not %g", t_stop);
    if (vin_step != 0.0 && !has_step) $fatal(1, "rapldo_tb: +vin_step needs +t_vin_step");
    if (fast_level != 0 && fast_level != 1) $fatal(1, "rapldo_tb: +fast must be 0 or 1, not %0d", fast_level);

    // start disabled in the chosen range
    vin = vin_level;
    en = 1'b0;
    fast = fast_level == 1;

    // Change the inputs half a step off the model's grid, so that no simulator can order such a change against a
    // model step of the same instant.
    fork
      begin
        repeat (steps_to(t_enable)) #(STEP_PS);
        #(STEP_PS / 2);
        en = 1'b1;
      end
      if (has_step) begin
        repeat (steps_to(t_vin_step)) #(STEP_PS);
        #(STEP_PS / 2);
        vin = vin_level + vin_step;
      end
    join_none

    // write the trace
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "rapldo_tb: cannot write trace file %s", trace_path);
    $fwrite(trace, "time v(en) v(vout)\n");
    samples = picoseconds(t_stop) / SAMPLE_PS;
    for (longint sample = 0; sample <= samples; sample++) begin
      $fwrite(trace, "%e %e %e\n", $realtime * 1e-12, en === 1'b1 ? vin : 0.0, vout);
      if (sample < samples) #(SAMPLE_PS);
    end
    $fclose(trace);
    $finish;
  end

endmodule
