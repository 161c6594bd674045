// Testbench of the Ebemix model: one or two RF tones from the 100 ohm source, an optional
// supply tone, and the differential IF written out over a window.
`timescale 1ps/1fs

module ebemix_bench;

  localparam real PI = 3.141592653589793;

  logic clock = 1'b0;
  real rfp = 0.0, rfn = 0.0, vdd = 0.0;
  real ifp, ifn;

  ebemix_model model (.clock(clock), .rfp(rfp), .rfn(rfn), .vdd(vdd), .ifp(ifp), .ifn(ifn));

  // source EMF per half for each tone, their frequencies, supply tone, window in ps
  real emf_first = 0.0, emf_second = 0.0;
  real first_hz = 900e6, second_hz = 910e6;
  real supply_volts = 0.0, supply_hz = 10e6;
  real pin_gain, pin_phase, vdd_nominal;
  int start_ps, stop_ps;
  int out;

  initial begin : setup
    string scalars_path, out_path, name;
    int file, status;
    real value;

    if (!$value$plusargs("scalars=%s", scalars_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("start=%d", start_ps) || !$value$plusargs("stop=%d", stop_ps))
      $fatal(1, "bench: +scalars= +out= +start= +stop= are needed");
    void'($value$plusargs("emf1=%f", emf_first));
    void'($value$plusargs("emf2=%f", emf_second));
    void'($value$plusargs("f1=%f", first_hz));
    void'($value$plusargs("f2=%f", second_hz));
    void'($value$plusargs("supply=%f", supply_volts));

    // the pins' share of the source EMF, from the same parameter file as the model
    pin_gain = -1.0;
    file = $fopen(scalars_path, "r");
    if (file == 0) $fatal(1, "bench: cannot open %s", scalars_path);
    name = "";
    while (name != "end") begin
      status = $fscanf(file, "%s %f\n", name, value);
      if (status != 2) $fatal(1, "bench: %s is garbled after %s", scalars_path, name);
      if (name == "pin_gain") pin_gain = value;
      if (name == "pin_phase") pin_phase = value;
      if (name == "vdd") vdd_nominal = value;
    end
    $fclose(file);
    if (pin_gain <= 0.0) $fatal(1, "bench: %s has no pin_gain", scalars_path);

    vdd = vdd_nominal;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "bench: cannot open %s", out_path);
  end

  // inputs, for the instant half a step later when the model samples them
  always begin
    #0.5 clock = 1'b0;
    begin : inputs
      real time_s, pin_diff;
      time_s = ($realtime + 0.5) * 1e-12;
      pin_diff = pin_gain * 2.0 * (emf_first * $sin(2.0 * PI * first_hz * time_s + pin_phase)
                                   + emf_second * $sin(2.0 * PI * second_hz * time_s + pin_phase));
      rfp = pin_diff / 2.0;
      rfn = -pin_diff / 2.0;
      vdd = vdd_nominal + supply_volts * $sin(2.0 * PI * supply_hz * time_s);
    end
    #0.5 clock = 1'b1;
  end

  always @(negedge clock) begin
    if ($realtime >= start_ps && $realtime < stop_ps)
      $fwrite(out, "%.6e %.9e %.9e\n", $realtime * 1e-12, ifp - ifn, rfp - rfn);
    if ($realtime >= stop_ps) begin
      $fclose(out);
      $finish;
    end
  end

endmodule
