// drives the model with up to three rf tones and the lo from 50 ohm sources, and writes the last
// record_s of the if port as time and voltage columns, as ngspice's wrdata does
module testbench;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  real v_rf = 0.0;
  real v_lo = 0.0;
  real v_ifout;

  real step_s, stop_s, record_s, pin_dbm, lo_dbm, lo_hz;
  real tone_hz[3];
  real rf_emf, lo_emf, time_s, ramp;
  int steps, first_recorded, file;
  string path;

  canalmixer_model dut (.clk(clk), .v_rf(v_rf), .v_lo(v_lo), .v_ifout(v_ifout));

  initial begin
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("stop_s=%f", stop_s)) $fatal(1, "stop_s missing");
    if (!$value$plusargs("record_s=%f", record_s)) $fatal(1, "record_s missing");
    if (!$value$plusargs("pin_dbm=%f", pin_dbm)) $fatal(1, "pin_dbm missing");
    if (!$value$plusargs("lo_dbm=%f", lo_dbm)) $fatal(1, "lo_dbm missing");
    if (!$value$plusargs("lo_hz=%f", lo_hz)) $fatal(1, "lo_hz missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "out missing");
    foreach (tone_hz[index]) tone_hz[index] = 0.0;
    void'($value$plusargs("tone1_hz=%f", tone_hz[0]));
    void'($value$plusargs("tone2_hz=%f", tone_hz[1]));
    void'($value$plusargs("tone3_hz=%f", tone_hz[2]));

    // emf amplitude of a source that delivers the available power into 50 ohm
    rf_emf = 2.0 * $sqrt(2.0 * 50.0 * 1e-3 * $pow(10.0, pin_dbm / 10.0));
    lo_emf = 2.0 * $sqrt(2.0 * 50.0 * 1e-3 * $pow(10.0, lo_dbm / 10.0));
    steps = int'(stop_s / step_s);
    first_recorded = steps - int'(record_s / step_s);
    if (first_recorded < 0) $fatal(1, "record_s is longer than stop_s");

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    for (int index = 0; index <= steps; index++) begin
      time_s = index * step_s;
      ramp = time_s < 0.5e-9 ? time_s / 0.5e-9 : 1.0;
      v_rf = 0.0;
      foreach (tone_hz[tone])
        if (tone_hz[tone] > 0.0) v_rf += ramp * rf_emf * $sin(2.0 * PI * tone_hz[tone] * time_s);
      v_lo = ramp * lo_emf * $sin(2.0 * PI * lo_hz * time_s);
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      if (index >= first_recorded) $fwrite(file, "%.9e %.9e\n", time_s, v_ifout);
    end
    $fclose(file);
    $finish;
  end
endmodule
