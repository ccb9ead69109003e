Canalmixer share of the rf stage collector current that reaches the quad, both modes
.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
rmode_a lp_a 0 1k
rmode_b vcc lp_b 1k
brf rfsrc 0 v = min(time/0.5e-9, 1) * 0.002 * sin(2*pi*28.0e9*time)
rrf_a rfsrc rf_a 50
rrf_b rfsrc rf_b 50
cpadrf_a rf_a 0 40f
cpadrf_b rf_b 0 40f
rlo_a lo_a 0 50
rlo_b lo_b 0 50
rif_a ifout_a 0 50
rif_b ifout_b 0 50

xhl rf_a lo_a ifout_a lp_a vcc 0 canalmixer
xlp rf_b lo_b ifout_b lp_b vcc 0 canalmixer lp_start=1

.save @q.xhl.xchip.xcore.xq3.qnpn13g2[ic] @q.xhl.xchip.xcore.xqca.qnpn13g2[ic] @q.xhl.xchip.xcore.xq5.qnpn13g2[ie] @q.xhl.xchip.xcore.xq6.qnpn13g2[ie]
.save @q.xlp.xchip.xcore.xq3.qnpn13g2[ic] @q.xlp.xchip.xcore.xqca.qnpn13g2[ic] @q.xlp.xchip.xcore.xq5.qnpn13g2[ie] @q.xlp.xchip.xcore.xq6.qnpn13g2[ie]

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
* lo off, a small 28 GHz tone, one 2 ns period after the coupling caps settle
tran 0.5p 6n 3.9n 0.5p
foreach mode hl lp
  * the current through the coupling cap is what the quad emitter node passes on, from device
  * currents alone, so the probe survives extraction
  let quad = @q.x{$mode}.xchip.xcore.xqca.qnpn13g2[ic] + @q.x{$mode}.xchip.xcore.xq5.qnpn13g2[ie] + @q.x{$mode}.xchip.xcore.xq6.qnpn13g2[ie]
  let collector = @q.x{$mode}.xchip.xcore.xq3.qnpn13g2[ic]
  let quad_c = quad*cos(2*pi*28e9*time)
  let quad_s = quad*sin(2*pi*28e9*time)
  let collector_c = collector*cos(2*pi*28e9*time)
  let collector_s = collector*sin(2*pi*28e9*time)
  meas tran qc integ quad_c from=4n to=6n
  meas tran qs integ quad_s from=4n to=6n
  meas tran cc integ collector_c from=4n to=6n
  meas tran cs integ collector_s from=4n to=6n
  let quad_share_{$mode} = sqrt(qc^2 + qs^2)/sqrt(cc^2 + cs^2)
  print quad_share_{$mode}
end
.endc
.end
