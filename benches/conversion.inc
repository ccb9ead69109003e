.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

* three rf tones at -30 dBm available, lo at 0 dBm, both ramped in over 0.5 ns
brf rfsrc 0 v = min(time/0.5e-9, 1) * 0.02 * (sin(2*pi*26.5e9*time) + sin(2*pi*28.0e9*time) + sin(2*pi*29.5e9*time))
rrf rfsrc rf 50
cpadrf rf 0 40f
blo losrc 0 v = min(time/0.5e-9, 1) * 0.6325 * sin(2*pi*26e9*time)
rlo losrc lo 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={lp_level}

* 8 ns settle, then one 2 ns period that every tone and the lo fill exactly.
* the if side still drifts after 4 ns as the lo shifts the bias, which moved the 26.5 ghz gain by 0.07 db
.save v(ifout) v(vcc) i(vsupply) @q.xdut.xchip.xcore.xq3.qnpn13g2[ic]
.tran 1p 10n 7.9n 0.5p

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
run
meas tran rf_branch_a avg @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] from=8n to=10n
let rf_branch_ma = rf_branch_a*1000
print rf_branch_ma
linearize v(ifout) v(vcc) i(vsupply)
wrdata record.dat v(ifout) v(vcc) i(vsupply)
.endc
