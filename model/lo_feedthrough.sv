// balun common mode through the quad to the if port, the fixed part of the lo leakage
module lo_feedthrough (
    input  logic clk,
    input  real  v_common,
    output real  v_if
);
  real step_s;
  real lo_hz;
  real cm_real;     // lo-only run, if port over the common mode at the quad bases, in phase
  real cm_quad;     // lo-only run, the same in quadrature
  real v_previous;

  initial begin
    v_previous = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("lo_hz=%f", lo_hz)) $fatal(1, "lo_hz missing");
    if (!$value$plusargs("feed_cm_re=%f", cm_real)) $fatal(1, "feed_cm_re missing");
    if (!$value$plusargs("feed_cm_im=%f", cm_quad)) $fatal(1, "feed_cm_im missing");
  end

  always @(posedge clk) v_previous <= v_common;

  assign v_if = cm_real * v_common
              + cm_quad * (v_common - v_previous) / (2.0 * 3.14159265358979 * lo_hz * step_s);
endmodule
