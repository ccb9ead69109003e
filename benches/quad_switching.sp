Canalmixer quad conversion factor at 150 mV of lo per side
.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
rmode lp 0 1k

* real rf stage, bias and buffer; the balun is replaced by 150 mV peak per side at the quad bases
brf rfsrc 0 v = min(time/0.5e-9, 1) * 0.02 * sin(2*pi*28.0e9*time)
rrf rfsrc rf 50
cpadrf rf 0 40f
blop lopsrc 0 v = min(time/0.5e-9, 1) * 0.15 * sin(2*pi*26e9*time)
blon lonsrc 0 v = -min(time/0.5e-9, 1) * 0.15 * sin(2*pi*26e9*time)
clop lopsrc lop 10p
clon lonsrc lon 10p
cpadif ifout 0 40f
rif ifout 0 50

xcore rf lop lon outp outn vb_cb vlo vtail vcas hl_n vcc 0 mixer_core
xbuffer outp outn ifout vbuf vbuf hl_n vcc 0 if_buffer
xbias lp vb_cb vb_cb ref ref vlo vcas vtail vbal vbuf hl_n vcc 0 bias
* dc start of the bias cell's logic at its hl levels, as cells/canalmixer.sp explains
.nodeset v(xbias.hl)={vdd} v(xbias.lp_buf)=0 v(xbias.stopped)=0 v(xbias.running)={vdd} v(xbias.sensed)={vdd}
.nodeset v(xbias.rf_low)=0 v(xbias.rf_up)={vdd} v(hl_n)=0 v(xbias.rc_on)={vdd} v(xbias.rc_off)=0
rbal vbal 0 4k

.save v(outp) v(outn) v(lop) v(lon) @q.xcore.xq5.qnpn13g2[ie] @q.xcore.xq6.qnpn13g2[ie] @q.xcore.xqca.qnpn13g2[ic]
.save @q.xcore.xq7.qnpn13g2[ie] @q.xcore.xq8.qnpn13g2[ie] @q.xcore.xqcb.qnpn13g2[ic]
.tran 1p 6n 3.9n 0.5p

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
run
let period = 2e-9
* coupling capacitor currents from the device currents at each quad emitter node, so the probe survives extraction
let rfa = @q.xcore.xqca.qnpn13g2[ic] + @q.xcore.xq5.qnpn13g2[ie] + @q.xcore.xq6.qnpn13g2[ie]
let rfb = @q.xcore.xqcb.qnpn13g2[ic] + @q.xcore.xq7.qnpn13g2[ie] + @q.xcore.xq8.qnpn13g2[ie]
let rfd = rfa - rfb
let ifd = v(outp) - v(outn)
let lod = v(lop) - v(lon)
let rfc = rfd*cos(2*pi*28e9*time)
let rfs = rfd*sin(2*pi*28e9*time)
let ifc = ifd*cos(2*pi*2e9*time)
let ifs = ifd*sin(2*pi*2e9*time)
let loc = lod*cos(2*pi*26e9*time)
let los = lod*sin(2*pi*26e9*time)
meas tran rf_c integ rfc from=4n to=6n
meas tran rf_s integ rfs from=4n to=6n
meas tran if_c integ ifc from=4n to=6n
meas tran if_s integ ifs from=4n to=6n
meas tran lo_c integ loc from=4n to=6n
meas tran lo_s integ los from=4n to=6n
let rf_ma = 2/period*sqrt(rf_c^2 + rf_s^2)*1000
let if_mv = 2/period*sqrt(if_c^2 + if_s^2)*1000
let lo_side_mv = 2/period*sqrt(lo_c^2 + lo_s^2)*1000/2
* quad current gain with the nominal 400 ohm loads, ideally 2/pi
let quad_cf = if_mv/(400*rf_ma)
let quad_loss_db = 20*log10(quad_cf*pi/2)
print rf_ma if_mv lo_side_mv quad_cf quad_loss_db
.endc
.end
