// the part of the rf current that passes the coupling capacitors into the quad rather than rc
module current_division (
    input  logic clk,
    input  real  i_rf,
    output real  i_quad
);
  real step_s;
  real share;       // quad run, quad emitter current over collector current
  real d3;          // quad run, the division's own cubic, in phase
  real d3q;         // quad run, the same in quadrature
  real d5;          // compression run, what the cubic leaves of one -8 dBm tone's compression
  real present, previous, quadrature;

  initial begin
    present = 0.0;
    previous = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("share=%f", share)) $fatal(1, "share missing");
    if (!$value$plusargs("division_d3=%f", d3)) $fatal(1, "division_d3 missing");
    if (!$value$plusargs("division_d3q=%f", d3q)) $fatal(1, "division_d3q missing");
    if (!$value$plusargs("division_d5=%f", d5)) $fatal(1, "division_d5 missing");
  end

  always @(posedge clk) begin
    previous <= present;
    present <= i_rf;
  end

  // the quad's emitter resistance follows its current, so the share bends with the rf current
  assign quadrature = (present - previous) / (2.0 * 3.14159265358979 * 28e9 * step_s);
  assign i_quad = share * (i_rf - d3 * i_rf * i_rf * i_rf - 3.0 * d3q * i_rf * i_rf * quadrature
                           - d5 * i_rf * i_rf * i_rf * i_rf * i_rf);
endmodule
