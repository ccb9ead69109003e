Canalmixer DC mismatch of the quad, tails and LO balun, LO off
.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
rmode lp 0 1k

* hl mode, lo quiet except in the ac analysis
rrf rf 0 50
cpadrf rf 0 40f
vlo losrc 0 dc 0 ac 1
rlo losrc lo 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer

* differential current into the quad bases, swept to find each pair's balance
iquad xdut.xchip.lon xdut.xchip.lop dc 0

.control
* a failed operating point must end the run, so the transient fallback is off and errors are fatal
optran 1 1 1 0 10u 0
set strict_errorhandling

op
let tail_a = @q.xdut.xchip.xcore.xqta.qnpn13g2[ic]
let tail_b = @q.xdut.xchip.xcore.xqtb.qnpn13g2[ic]
let tail_ma = tail_a*1000
let tail_b_ma = tail_b*1000
let tail_mismatch_pct = 200*(tail_a - tail_b)/(tail_a + tail_b)
* the balun is capacitively coupled, so its dc imbalance is that of the quad base bias
let balun_dc_mv = (v(xdut.xchip.lop) - v(xdut.xchip.lon))*1000
let out_offset_mv = (v(xdut.xchip.outp) - v(xdut.xchip.outn))*1000
* a missing vector leaves found at zero
foreach figure tail_ma tail_b_ma tail_mismatch_pct balun_dc_mv out_offset_mv
  let found = 0
  let found = length($figure)
  if found = 0
    echo error: $figure was not computed
    quit 1
  end
  print $figure
end

* a self-biased reference in its zero state gives no tail current
if tail_ma < 0.5
  echo error: the tail carries $&tail_ma mA, so the bias reference is off
  quit 1
end

* pair balance
* each pair is balanced on its own collector currents, because with equal tails the quad output
* does not follow lop minus lon. only the difference of the two pair offsets reaches the output
save @q.xdut.xchip.xcore.xq5.qnpn13g2[ic] @q.xdut.xchip.xcore.xq6.qnpn13g2[ic] @q.xdut.xchip.xcore.xq7.qnpn13g2[ic] @q.xdut.xchip.xcore.xq8.qnpn13g2[ic] xdut.xchip.lop xdut.xchip.lon
dc iquad -20u 20u 0.25u
let drive_mv = (v(xdut.xchip.lop) - v(xdut.xchip.lon))*1000
let pair_a = @q.xdut.xchip.xcore.xq5.qnpn13g2[ic] - @q.xdut.xchip.xcore.xq6.qnpn13g2[ic]
let pair_b = @q.xdut.xchip.xcore.xq7.qnpn13g2[ic] - @q.xdut.xchip.xcore.xq8.qnpn13g2[ic]
meas dc pair_a_offset_mv find drive_mv when pair_a=0
meas dc pair_b_offset_mv find drive_mv when pair_b=0
let quad_offset_mv = pair_a_offset_mv - pair_b_offset_mv
foreach figure pair_a_offset_mv pair_b_offset_mv quad_offset_mv
  let found = 0
  let found = length($figure)
  if found = 0
    echo error: $figure was not measured
    quit 1
  end
end
print pair_a_offset_mv pair_b_offset_mv quad_offset_mv

* balun at 26 GHz
ac lin 1 26g 26g
let ratio = -v(xdut.xchip.lop)/v(xdut.xchip.lon)
let common = (v(xdut.xchip.lop) + v(xdut.xchip.lon))/2
let differential = v(xdut.xchip.lop) - v(xdut.xchip.lon)
let balun_cm_db = db(common/differential)
let balun_amp_db = db(ratio)
let balun_phase_deg = cph(ratio)*180/pi
let balun_cm_re = real(common/differential)
let balun_cm_im = imag(common/differential)
foreach figure balun_cm_db balun_amp_db balun_phase_deg balun_cm_re balun_cm_im
  let found = 0
  let found = length($figure)
  if found = 0
    echo error: $figure was not computed
    quit 1
  end
  print $figure
end
.endc
.end
