Canalmixer two-tone intermodulation, high-linearity mode
.include ../cells/canalmixer.sp
.param vdd=3.3
.param lp_level=0
.param pin_dbm=-20
.param rf_emf={2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

* rf tones at 28.0 and 28.5 GHz, each pin_dbm available, lo at 0 dBm, ramped in over 0.5 ns
brf rfsrc 0 v = min(time/0.5e-9, 1) * {rf_emf} * (sin(2*pi*28.0e9*time) + sin(2*pi*28.5e9*time))
rrf rfsrc rf 50
cpadrf rf 0 40f
blo losrc 0 v = min(time/0.5e-9, 1) * 0.6325 * sin(2*pi*26e9*time)
rlo losrc lo 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={lp_level}

* 12 ns settle, then two 2 ns periods, so that the if tones and the im3 products fall on
* 0.25 GHz bins with an empty bin between them. the if output drifts after the lo ramps in,
* and after a 4 ns settle the drift leaks to within 30 dB of the im3 products, which the fit
* then takes for floor. by 12 ns only a slow ramp is left
.save v(ifout) @q.xdut.xchip.xcore.xq3.qnpn13g2[ic]
.tran 0.5p 16n 11.9n 0.5p

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
run
meas tran rf_branch_a avg @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] from=12n to=16n
let rf_branch_ma = rf_branch_a*1000
print rf_branch_ma
linearize v(ifout)
wrdata record.dat v(ifout)
.endc
.end
