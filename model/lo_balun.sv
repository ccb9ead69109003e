// lo balun: differential drive of the quad bases and its common-mode residue
module lo_balun (
    input  logic clk,
    input  real  v_lo,
    output real  v_differential,
    output real  v_common
);
  real step_s;
  real lo_hz;
  real gain;        // quad run, lo swing at the quad bases over the lo emf
  real cm_real;     // offsets run, balun common mode over differential, in phase
  real cm_quad;     // offsets run, the same in quadrature
  real v_present;
  real v_previous;

  initial begin
    v_present = 0.0;
    v_previous = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("lo_hz=%f", lo_hz)) $fatal(1, "lo_hz missing");
    if (!$value$plusargs("balun_gain=%f", gain)) $fatal(1, "balun_gain missing");
    if (!$value$plusargs("balun_cm_re=%f", cm_real)) $fatal(1, "balun_cm_re missing");
    if (!$value$plusargs("balun_cm_im=%f", cm_quad)) $fatal(1, "balun_cm_im missing");
  end

  // the input changes before each edge, so the derivative is taken from two registered samples
  always @(posedge clk) begin
    v_previous <= v_present;
    v_present <= v_differential;
  end

  assign v_differential = gain * v_lo;

  // the quadrature part follows the derivative, which holds for the lo tone alone
  assign v_common = cm_real * v_present
                  + cm_quad * (v_present - v_previous) / (2.0 * 3.14159265358979 * lo_hz * step_s);
endmodule
