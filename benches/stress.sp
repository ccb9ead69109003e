Canalmixer device stress over power-up, mode changes and a -10 dBm tone
.include ../cells/canalmixer.sp
.param vdd=3.6

* 1 us supply ramp; xhl powers up with lp low and toggles, xlp powers up with lp tied to vcc
vsupply vcc 0 pwl(0 0 1u {vdd})
vmode lp_src 0 pwl(0 0 1.5u 0 1.502u {vdd} 2.5u {vdd} 2.502u 0 3.6u 0 3.602u {vdd})
rmode_a lp_src lp_a 1k
rmode_b vcc lp_b 1k

* lo at 0 dBm and rf at -10 dBm during one record in each mode (from 3.5 us and from 4.5 us)
venv env 0 pwl(0 0 3.5u 0 3.5005u 1 3.507u 1 3.5075u 0 4.5u 0 4.5005u 1 4.507u 1)
brf rfsrc 0 v = v(env) * 0.2 * sin(2*pi*28.0e9*time)
blo losrc 0 v = v(env) * 0.6325 * sin(2*pi*26e9*time)
rrf_a rfsrc rf_a 50
rrf_b rfsrc rf_b 50
rlo_a losrc lo_a 50
rlo_b losrc lo_b 50
cpadrf_a rf_a 0 40f
cpadrf_b rf_b 0 40f
cpadlo_a lo_a 0 40f
cpadlo_b lo_b 0 40f
cpadif_a ifout_a 0 40f
cpadif_b ifout_b 0 40f
rif_a ifout_a 0 50
rif_b ifout_b 0 50

xhl rf_a lo_a ifout_a lp_a vcc 0 canalmixer
xlp rf_b lo_b ifout_b lp_b vcc 0 canalmixer

.include stress_save.inc
.tran 1p 4.507u uic

.control
run
.endc
.include stress_probes.inc
.control
let vce_max_v = 0
foreach class rf quad tail cascode balun buffer bias
  let worst = xhl_{$class}
  let other = xlp_{$class}
  if other > worst
    let worst = other
  end
  echo vce_{$class}_v = $&worst
  if worst > vce_max_v
    let vce_max_v = worst
  end
end
print vce_max_v
.endc
.end
