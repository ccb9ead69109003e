// canalmixer signal path: rf stage, division, quad, loads, buffer, and the lo feedthrough beside them
module canalmixer_model (
    input  logic clk,
    input  real  v_rf,
    input  real  v_lo,
    output real  v_ifout
);
  real i_rf, i_quad, i_out, v_load, v_buffer;
  real v_lo_differential, v_lo_common, v_feed;

  rf_stage u_rf_stage (.clk(clk), .v_source(v_rf), .i_rf(i_rf));
  current_division u_division (.clk(clk), .i_rf(i_rf), .i_quad(i_quad));
  lo_balun u_balun (.clk(clk), .v_lo(v_lo), .v_differential(v_lo_differential), .v_common(v_lo_common));
  quad u_quad (.clk(clk), .v_lo(v_lo_differential), .i_quad(i_quad), .i_out(i_out));
  load u_load (.clk(clk), .i_out(i_out), .v_out(v_load));
  if_buffer u_buffer (.clk(clk), .v_in(v_load), .v_if(v_buffer));
  lo_feedthrough u_feed (.clk(clk), .v_differential(v_lo_differential), .v_common(v_lo_common), .v_if(v_feed));

  assign v_ifout = v_buffer + v_feed;
endmodule
