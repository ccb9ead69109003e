// gilbert quad: each pair steers its tail and its share of the rf current by a tanh of its base drive
module quad (
    input  logic clk,
    input  real v_lo,
    input  real i_quad,
    output real i_out
);
  real vt2;         // 2 kT/q at the corner temperature
  real efficiency;  // quad run, conversion factor over that of an ideal tanh pair
  real step_s;
  real b3;          // quad run, two tones with the lo on, in phase
  real b3q;         // quad run, the same in quadrature
  real tail_a;      // dc tail currents, quad run or the offsets run of a mismatch sample
  real tail_b;
  real offset_a;    // offsets run, pair offsets at the quad bases
  real offset_b;
  real steer_a, steer_b;
  real rf_a, rf_b;
  real emitter_a, emitter_b;
  real half, half_previous, quadrature;

  initial begin
    half = 0.0;
    half_previous = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("quad_vt2=%f", vt2)) $fatal(1, "quad_vt2 missing");
    if (!$value$plusargs("quad_efficiency=%f", efficiency)) $fatal(1, "quad_efficiency missing");
    if (!$value$plusargs("quad_b3=%f", b3)) $fatal(1, "quad_b3 missing");
    if (!$value$plusargs("quad_b3q=%f", b3q)) $fatal(1, "quad_b3q missing");
    if (!$value$plusargs("tail_a=%f", tail_a)) $fatal(1, "tail_a missing");
    if (!$value$plusargs("tail_b=%f", tail_b)) $fatal(1, "tail_b missing");
    if (!$value$plusargs("offset_a=%f", offset_a)) $fatal(1, "offset_a missing");
    if (!$value$plusargs("offset_b=%f", offset_b)) $fatal(1, "offset_b missing");
  end

  assign steer_a = $tanh((v_lo + offset_a) / vt2);
  assign steer_b = $tanh((v_lo + offset_b) / vt2);

  // the rf current splits in antiphase between the pairs, and each pair adds its own cubic,
  // whose quadrature part comes from the 28 GHz derivative of two registered samples
  always @(posedge clk) begin
    half_previous <= half;
    half <= i_quad / 2.0;
  end

  assign quadrature = (half - half_previous) / (2.0 * 3.14159265358979 * 28e9 * step_s);
  assign rf_a = efficiency * (half - b3 * half * half * half - 3.0 * b3q * half * half * quadrature);
  assign rf_b = -rf_a;

  // a pair cuts off once an rf peak takes its whole tail
  assign emitter_a = tail_a + rf_a > 0.0 ? tail_a + rf_a : 0.0;
  assign emitter_b = tail_b + rf_b > 0.0 ? tail_b + rf_b : 0.0;

  // outp minus outn; a tail mismatch is commutated by the lo
  assign i_out = steer_a * emitter_a - steer_b * emitter_b;
endmodule
