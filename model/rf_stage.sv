// micromixer rf stage: source emf to the differential collector current of q3 and q4
module rf_stage (
    input  logic clk,
    input  real  v_source,
    output real  i_rf
);
  real step_s;
  real gm;          // rf_stage run, small-signal tones
  real pole_hz;     // rf_stage run, small-signal tones
  real g3;          // rf_stage run, two tones with the lo off
  real limit;       // rf_stage run, dc branch current
  real alpha;
  real v_filtered;
  real drive;

  initial begin
    v_filtered = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("rf_gm=%f", gm)) $fatal(1, "rf_gm missing");
    if (!$value$plusargs("rf_pole_hz=%f", pole_hz)) $fatal(1, "rf_pole_hz missing");
    if (!$value$plusargs("rf_g3=%f", g3)) $fatal(1, "rf_g3 missing");
    if (!$value$plusargs("rf_limit=%f", limit)) $fatal(1, "rf_limit missing");
    alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * step_s);
  end

  // input network and gm roll-off as one pole
  always @(posedge clk) v_filtered <= v_filtered + alpha * (v_source - v_filtered);

  // cubic, then a soft limit at the branch current
  assign drive = gm * v_filtered - g3 * v_filtered * v_filtered * v_filtered;
  assign i_rf = limit * $tanh(drive / limit);
endmodule
