Canalmixer LO balun swing at the quad bases, balun alone, 0 dBm LO at 26 GHz
.include ../cells/lo_balun.sp
.param vdd=3.3

* every bias current of the whole circuit is a ptat plus vbe/r sum referenced to rppd, so each
* stand-in source scales as 260 ohm over the corner's rppd sheet resistance and rises 900 ppm/K
* from 27 C. with the tt values below this gives the whole circuit's operating point within 1% at
* tt, slow_cold and fast_hot and about 4% high at slow_hot (schematic operating point, lo off)
.param rppd_scale={260/rsh_rppd}

vsupply vcc 0 {vdd}

* 0 dBm available from 50 ohm is 0.632 V peak open circuit
vlo losrc 0 dc 0 sin(0 0.6325 26g)
rlo losrc lo 50
cpadlo lo 0 40f

xdut lo lop lon vbal vcc 0 lo_balun

* bias cell output, 0.300 mA into vbal at tt
bbal vcc vbal i = {0.300m*rppd_scale} * (1 + 900u*(temper - 27))

* quad bases as the core has them: q5 and q7 on lop, q6 and q8 on lon, each 2 kohm to vlo
xq5 quad_collector lop ea 0 npn13G2 Nx=1
xq6 quad_collector lon ea 0 npn13G2 Nx=1
xq7 quad_collector lop eb 0 npn13G2 Nx=1
xq8 quad_collector lon eb 0 npn13G2 Nx=1
xrbp lop vlo 0 rppd w=1u l=7.4u
xrbn lon vlo 0 rppd w=1u l=7.4u
xcpl vlo vcc cap_cmim w=26u l=26u

* tails of 1.1075 mA per pair at tt, as the tail cascodes carry them
btaila ea 0 i = {1.1075m*rppd_scale} * (1 + 900u*(temper - 27))
btailb eb 0 i = {1.1075m*rppd_scale} * (1 + 900u*(temper - 27))

* vlo from the bias cell's 1.57 kohm xrlo with 0.278 mA at tt, 0.437 V below vcc
xrlo vcc vlo 0 rppd w=1u l=5.8u
bvlo vlo 0 i = {0.278m*rppd_scale} * (1 + 900u*(temper - 27))

* the core's two loads carry both pairs, so the collectors sit at the whole circuit's load drop
* (0.47 V at tt). the collectors are held there as an ac ground
xrlp vcc quad_collector 0 rppd w=2u l=3.01u
xrln vcc quad_collector 0 rppd w=2u l=3.01u
cquad quad_collector 0 100p

.save v(vcc) v(lop) v(lon) v(vlo) v(quad_collector)
.save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq5.qnpn13g2[ic]
* the output coupling capacitors settle through the 2 kohm base resistors in about 2 ns. the saved
* part starts half a nanosecond before the first window, which keeps its first step out of the integrals
.tran 0.5p 9n 6.5n 0.5p

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
run

* bias state, against the whole circuit's 0.437 V, 0.47 V and 2.9 mA per branch at tt
let vlo_drop = v(vcc)[0] - v(vlo)[0]
let collector_drop = v(vcc)[0] - v(quad_collector)[0]
meas tran ce_current avg @q.xdut.xq1.qnpn13g2[ic] from=8n to=9n
meas tran cb_current avg @q.xdut.xq5.qnpn13g2[ic] from=8n to=9n
let ce_ma = ce_current*1000
let cb_ma = cb_current*1000
print vlo_drop collector_drop ce_ma cb_ma

* fundamental of each side over 26 whole lo periods
let record = 1n
let clop = v(lop)*cos(2*pi*26g*time)
let slop = v(lop)*sin(2*pi*26g*time)
let clon = v(lon)*cos(2*pi*26g*time)
let slon = v(lon)*sin(2*pi*26g*time)
meas tran lop_c integ clop from=8n to=9n
meas tran lop_s integ slop from=8n to=9n
meas tran lon_c integ clon from=8n to=9n
meas tran lon_s integ slon from=8n to=9n
let swing_lop_mv = 2/record*sqrt(lop_c^2 + lop_s^2)*1000
let swing_lon_mv = 2/record*sqrt(lon_c^2 + lon_s^2)*1000
let swing_mv_min = swing_lop_mv
if swing_lon_mv < swing_lop_mv
  let swing_mv_min = swing_lon_mv
end

* departure of the two sides from antiphase
let difference = ph(lop_c + j(lop_s)) - ph(lon_c + j(lon_s))
let phase_error_deg = difference*180/pi - 180
if phase_error_deg > 180
  let phase_error_deg = phase_error_deg - 360
end
if phase_error_deg < -180
  let phase_error_deg = phase_error_deg + 360
end

* the previous nanosecond against the record, to show that the state has settled
meas tran early_c integ clop from=7n to=8n
meas tran early_s integ slop from=7n to=8n
let settle_pct = 100*(2/record*sqrt(early_c^2 + early_s^2)*1000/swing_lop_mv - 1)
print swing_lop_mv swing_lon_mv swing_mv_min phase_error_deg settle_pct
.endc
.end
