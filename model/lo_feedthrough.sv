// lo reaching the if port beside the quad's conversion: the balun common mode through the quad,
// and a fixed residue of the drawn quad that follows the differential drive
module lo_feedthrough (
    input  logic clk,
    input  real  v_differential,
    input  real  v_common,
    output real  v_if
);
  localparam real PI = 3.14159265358979;

  real step_s;
  real lo_hz;
  real cm_real;     // lo-only run, if port over a common-mode tone at the quad bases, in phase
  real cm_quad;     // lo-only run, the same in quadrature
  real fixed_real;  // lo-only run, the rest of the lo at the if port over the differential drive
  real fixed_quad;
  real common_present, common_previous;
  real differential_present, differential_previous;

  initial begin
    common_present = 0.0;
    common_previous = 0.0;
    differential_present = 0.0;
    differential_previous = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("lo_hz=%f", lo_hz)) $fatal(1, "lo_hz missing");
    if (!$value$plusargs("feed_cm_re=%f", cm_real)) $fatal(1, "feed_cm_re missing");
    if (!$value$plusargs("feed_cm_im=%f", cm_quad)) $fatal(1, "feed_cm_im missing");
    if (!$value$plusargs("feed_fixed_re=%f", fixed_real)) $fatal(1, "feed_fixed_re missing");
    if (!$value$plusargs("feed_fixed_im=%f", fixed_quad)) $fatal(1, "feed_fixed_im missing");
  end

  // the inputs change before each edge, so each derivative is taken from two registered samples
  always @(posedge clk) begin
    common_previous <= common_present;
    common_present <= v_common;
    differential_previous <= differential_present;
    differential_present <= v_differential;
  end

  assign v_if = cm_real * common_present
              + cm_quad * (common_present - common_previous) / (2.0 * PI * lo_hz * step_s)
              + fixed_real * differential_present
              + fixed_quad * (differential_present - differential_previous) / (2.0 * PI * lo_hz * step_s);
endmodule
