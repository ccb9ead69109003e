Canalmixer core input match, extracted core alone, both modes
.include ../cells/bias.sp
.param vdd=3.3
.param lp_level=0

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rf 50
cpadrf rf 0 40f

xcore rf lop lon outp outn vb_cb vlo vtail vcas hl_n vcc 0 mixer_core
xbias lp vb_cb vb_cb ref ref vlo vcas vtail vbal vbuf hl_n vcc 0 bias
* dc start of the bias cell's logic at the levels of lp_level, as cells/canalmixer.sp explains
.nodeset v(xbias.hl)={vdd*(1-lp_level)} v(xbias.lp_buf)={vdd*lp_level} v(xbias.stopped)=0 v(xbias.running)={vdd}
.nodeset v(xbias.sensed)={vdd*(1-lp_level)} v(xbias.rf_low)={vdd*lp_level} v(xbias.rf_up)={vdd*(1-lp_level)}
.nodeset v(hl_n)={vdd*lp_level} v(xbias.rc_on)={vdd*(1-lp_level)} v(xbias.rc_off)={vdd*lp_level}

* lo off, so the quad sits at balance with lop and lon at vlo through the core's bias resistors.
* each base sees roughly what the balun presents: 1 pF into its 300 ohm load and a cascode collector
clop lop lop_load 1p
rlop lop_load 0 300
cclop lop_load 0 20f
clon lon lon_load 1p
rlon lon_load 0 300
cclon lon_load 0 20f

* balun and buffer reference diodes on the bias outputs
xqbal vbal vbal bal_emitter 0 npn13G2 Nx=1
xrbal bal_emitter 0 0 rppd w=1u l=3.85u
xrbuf vbuf buf_base 0 rppd w=1u l=230u
xqbuf vbuf buf_base buf_emitter 0 npn13G2 Nx=1
xrbufe buf_emitter 0 0 rppd w=2u l=2.74u

.ac lin 31 26.5g 29.5g

.control
* each mode gets its own operating point; two copies in one solve failed gmin stepping at fast_hot
run
let s11 = db(2*v(rf)/v(rfsrc) - 1)
meas ac s11_hl_db max s11 from=26.5g to=29.5g
let yin = ((v(rfsrc) - v(rf))/50 - j(2*pi*frequency*40e-15*v(rf)))/v(rf)
let gin = real(yin)*1000
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac g_in_hl_ms find gin at=29.5g
meas ac c_in_hl_ff find cin at=29.5g
print @q.xcore.xq3.qnpn13g2[ic]
alterparam lp_level=1
reset
run
let s11 = db(2*v(rf)/v(rfsrc) - 1)
meas ac s11_lp_db max s11 from=26.5g to=29.5g
let yin = ((v(rfsrc) - v(rf))/50 - j(2*pi*frequency*40e-15*v(rf)))/v(rf)
let gin = real(yin)*1000
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac g_in_lp_ms find gin at=29.5g
meas ac c_in_lp_ff find cin at=29.5g
print @q.xcore.xq3.qnpn13g2[ic]
let worst = ac1.s11_hl_db
if s11_lp_db > worst
  let worst = s11_lp_db
end
echo "s11_max_db = $&worst"
.endc
.end
