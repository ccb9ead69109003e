// the part of the rf current that passes the coupling capacitors into the quad rather than rc
module current_division (
    input  real i_rf,
    output real i_quad
);
  real share;       // rf_stage run, quad emitter current over collector current

  initial if (!$value$plusargs("share=%f", share)) $fatal(1, "share missing");

  assign i_quad = share * i_rf;
endmodule
