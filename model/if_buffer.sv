// ce/cc if buffer: differential load voltage to the 50 ohm if port
module if_buffer (
    input  logic clk,
    input  real  v_in,
    output real  v_if
);
  real step_s;
  real gain;        // load run, ac gain at the if into 50 ohm
  real pole_hz;     // load run, ac gain from the if to 26 GHz
  real g3;          // quad run, two tones through the whole circuit
  real g5;          // compression run, what the cubic leaves of one -8 dBm tone's compression
  real alpha;
  real v_filtered;

  initial begin
    v_filtered = 0.0;
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_s missing");
    if (!$value$plusargs("buffer_gain=%f", gain)) $fatal(1, "buffer_gain missing");
    if (!$value$plusargs("buffer_pole_hz=%f", pole_hz)) $fatal(1, "buffer_pole_hz missing");
    if (!$value$plusargs("buffer_g3=%f", g3)) $fatal(1, "buffer_g3 missing");
    if (!$value$plusargs("buffer_g5=%f", g5)) $fatal(1, "buffer_g5 missing");
    alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * step_s);
  end

  always @(posedge clk) v_filtered <= v_filtered + alpha * (v_in - v_filtered);

  assign v_if = gain * v_filtered - g3 * v_filtered * v_filtered * v_filtered
              - g5 * v_filtered * v_filtered * v_filtered * v_filtered * v_filtered;
endmodule
