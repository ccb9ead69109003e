Canalmixer share of the rf stage collector current that reaches the quad, both modes
.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
rmode_a lp_a 0 1k
rmode_b vcc lp_b 1k
vrf rfsrc 0 dc 0 ac 1
rrf_a rfsrc rf_a 50
rrf_b rfsrc rf_b 50
cpadrf_a rf_a 0 40f
cpadrf_b rf_b 0 40f
rlo_a lo_a 0 50
rlo_b lo_b 0 50
rif_a ifout_a 0 50
rif_b ifout_b 0 50

xhl rf_a lo_a ifout_a lp_a vcc 0 canalmixer
xlp rf_b lo_b ifout_b lp_b vcc 0 canalmixer

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
op
* dc value of each fixed collector resistor, from its drop and q3's current
let rc_hl = (v(xhl.xchip.xcore.vcc3) - v(xhl.xchip.xcore.c3))/@q.xhl.xchip.xcore.xq3.qnpn13g2[ic]
let rc_lp = (v(xlp.xchip.xcore.vcc3) - v(xlp.xchip.xcore.c3))/@q.xlp.xchip.xcore.xq3.qnpn13g2[ic]
ac lin 3 26.5g 29.5g
* coupling-cap current from the drop across its 55 mohm series resistance
foreach mode hl lp
  let coupled = (v(x{$mode}.xchip.xcore.c3) - v(x{$mode}.xchip.xcore.xcc3.1))/0.055
  let resistor = (v(x{$mode}.xchip.xcore.c3) - v(x{$mode}.xchip.xcore.vcc3))/op1.rc_{$mode}
  let share = mag(coupled)/mag(coupled + resistor)
  meas ac quad_share_{$mode} find share at=28g
end
.endc
.end
