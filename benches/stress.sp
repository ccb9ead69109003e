Canalmixer device stress over power-up, mode changes and the largest rf input
.include ../cells/canalmixer.sp
.param vdd=3.6
.param ramp=0
.param rf_peak=0.3557 $ -5 dbm available from 50 ohm, the largest rf input

* supply ramp and lp toggles in the first analysis, a flat supply in the records
vsupply vcc 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vmode lp_src 0 pwl(0 0 1.5u 0 1.502u {vdd*ramp} 2.5u {vdd*ramp} 2.502u 0)
rmode_a lp_src lp_a 1k
rmode_b vcc lp_b 1k

* lo at 0 dBm and rf at the largest input in the records only
brf rfsrc 0 v = (1 - ramp) * min(time/0.5e-9, 1) * rf_peak * sin(2*pi*28.0e9*time)
blo losrc 0 v = (1 - ramp) * min(time/0.5e-9, 1) * 0.6325 * sin(2*pi*26e9*time)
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

* xhl powers up with lp low and toggles to lp and back, xlp has lp tied to vcc
xhl rf_a lo_a ifout_a lp_a vcc 0 canalmixer
xlp rf_b lo_b ifout_b lp_b vcc 0 canalmixer

.include stress_save.inc

* both modes with lo and rf on, from a dc operating point, fine step over one 2 ns period.
* the records run first: after the ramp the second dc solution of the two copies lost itself in nan at fast_hot
.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
echo lo and rf records
tran 0.5p 6n 3.9n 0.5p
set record_plot = $curplot
.endc
.include stress_probes.inc

* power-up and toggles, coarse step
.control
alterparam ramp=1
reset
echo power-up and lp toggles
tran 2n 3.5u 0 2n uic
set ramp_plot = $curplot
.endc
.include stress_probes.inc

.control
let vce_max_v = 0
foreach class rf quad tail cascode balun buffer bias
  let ramp_worst = {$ramp_plot}.stress_{$class}
  let record_worst = {$record_plot}.stress_{$class}
  echo vce_{$class}_ramp_v = $&ramp_worst
  echo vce_{$class}_record_v = $&record_worst
  if ramp_worst > vce_max_v
    let vce_max_v = ramp_worst
  end
  if record_worst > vce_max_v
    let vce_max_v = record_worst
  end
end
print vce_max_v
.endc
.end
