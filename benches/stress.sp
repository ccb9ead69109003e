Canalmixer device stress over power-up, mode changes and the largest rf input
.include ../cells/canalmixer.sp
.param vdd=3.6
.param ramp=0
.param tied=0
.param rf_peak=0.3557 $ -5 dbm available from 50 ohm, the largest rf input

* one mixer, run four times: a record in each mode, then a ramp with lp toggled and one with lp tied
* to vcc. two copies in one deck lost their dc solution in nan at some corners, a single copy never did
vsupply vcc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vtoggle toggle 0 pwl(0 0 1.5u 0 1.502u {vdd*ramp} 2.5u {vdd*ramp} 2.502u 0)
bmode lp_src 0 v = tied * v(vcc) + (1 - tied) * v(toggle)
rmode lp_src lp 1k

* lo at 0 dBm and rf at the largest input in the records only
brf rfsrc 0 v = (1 - ramp) * min(time/0.5e-9, 1) * rf_peak * sin(2*pi*28.0e9*time)
blo losrc 0 v = (1 - ramp) * min(time/0.5e-9, 1) * 0.6325 * sin(2*pi*26e9*time)
rrf rfsrc rf 50
rlo losrc lo 50
cpadrf rf 0 40f
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={tied}

.include stress_save.inc

* each mode with lo and rf on, from a dc operating point, fine step over one 2 ns period
.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
echo hl record
tran 0.5p 6n 3.9n 0.5p
set record_hl_plot = $curplot
.endc
.include stress_probes.inc

.control
alterparam tied=1
reset
echo lp record
tran 0.5p 6n 3.9n 0.5p
set record_lp_plot = $curplot
.endc
.include stress_probes.inc

* power-up with lp low, toggled to lp and back, coarse step
.control
alterparam ramp=1
alterparam tied=0
reset
echo power-up and lp toggles
tran 2n 3.5u 0 2n uic
set toggle_plot = $curplot
.endc
.include stress_probes.inc

* power-up with lp tied to vcc
.control
alterparam tied=1
reset
echo power-up in lp
tran 2n 3.5u 0 2n uic
set tied_plot = $curplot
.endc
.include stress_probes.inc

.control
let vce_max_v = 0
foreach class rf quad tail cascode balun buffer bias
  let hl_worst = {$record_hl_plot}.stress_{$class}
  let lp_worst = {$record_lp_plot}.stress_{$class}
  let toggle_worst = {$toggle_plot}.stress_{$class}
  let tied_worst = {$tied_plot}.stress_{$class}
  echo vce_{$class}_record_hl_v = $&hl_worst
  echo vce_{$class}_record_lp_v = $&lp_worst
  echo vce_{$class}_toggle_v = $&toggle_worst
  echo vce_{$class}_tied_v = $&tied_worst
  let vce_max_v = max(vce_max_v, max(max(hl_worst, lp_worst), max(toggle_worst, tied_worst)))
end
print vce_max_v
.endc
.end
