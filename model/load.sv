// resistive loads with the output node capacitance, differential
module load (
    input  logic clk,
    input  real  i_out,
    output real  v_out
);
  real step_s;
  real resistance;  // load run, ac impedance at the if
  real pole_hz;     // load run, ac impedance from the if to 26 GHz
  real alpha;
  real v_state;

  initial begin
    v_state = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("load_r=%f", resistance)) $fatal(1, "load_r missing");
    if (!$value$plusargs("load_pole_hz=%f", pole_hz)) $fatal(1, "load_pole_hz missing");
    alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * step_s);
  end

  // collector current into outp lowers it, so the differential voltage is inverted
  always @(posedge clk) v_state <= v_state + alpha * (-resistance * i_out - v_state);

  assign v_out = v_state;
endmodule
