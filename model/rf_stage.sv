// micromixer rf stage: source emf to the differential collector current of q3 and q4
module rf_stage (
    input  logic clk,
    input  real  v_source,
    output real  i_rf
);
  real step_s;
  real gm;          // rf_stage run, small-signal tones
  real pole_hz;     // rf_stage run, small-signal tones
  real g3;          // rf_stage run, two tones with the lo off, in phase
  real g3q;         // rf_stage run, the same in quadrature
  real limit;       // rf_stage run, dc branch current
  real alpha;
  real v_filtered;
  real v_previous;
  real quadrature;
  real drive;

  initial begin
    v_filtered = 0.0;
    v_previous = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("rf_gm=%f", gm)) $fatal(1, "rf_gm missing");
    if (!$value$plusargs("rf_pole_hz=%f", pole_hz)) $fatal(1, "rf_pole_hz missing");
    if (!$value$plusargs("rf_g3=%f", g3)) $fatal(1, "rf_g3 missing");
    if (!$value$plusargs("rf_g3q=%f", g3q)) $fatal(1, "rf_g3q missing");
    if (!$value$plusargs("rf_limit=%f", limit)) $fatal(1, "rf_limit missing");
    alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * step_s);
  end

  // input network and gm roll-off as one pole
  always @(posedge clk) begin
    v_previous <= v_filtered;
    v_filtered <= v_filtered + alpha * (v_source - v_filtered);
  end

  // the 28 GHz quadrature of the drive, from its derivative
  assign quadrature = (v_filtered - v_previous) / (2.0 * 3.14159265358979 * 28e9 * step_s);

  // cubic with a quadrature part, which puts the measured phase on the im3, then a soft limit
  // at the branch current
  assign drive = gm * v_filtered - g3 * v_filtered * v_filtered * v_filtered
               - 3.0 * g3q * v_filtered * v_filtered * quadrature;
  assign i_rf = limit * $tanh(drive / limit);
endmodule
