Canalmixer IF buffer gain and output IP3, extracted buffer alone, both modes
.param vdd=3.3

* the core's loads: xrlp and xrln of mixer_core (425 ohm rppd to vcc), each carrying half of both
* quad tails, 2 x 0.55 mA at the operating point, with the bias law of +900 ppm/K
.param quad_ma=1.1
* the bias cell's buffer reference (xmbufv and xmbufp, and xmbufhlv and xmbufhlp in hl)
.param vbuf_hl_ma=0.5
.param vbuf_lp_ma=0.225
* each if tone as a differential quad current, a -10 dBm output per tone or so
.param tone_ma=0.15

vsupply vcc 0 {vdd}
vhl hl_n_hl 0 0
vlp hl_n_lp 0 {vdd}

xrlp_hl vcc outp_hl 0 rppd w=2u l=3.01u
xrln_hl vcc outn_hl 0 rppd w=2u l=3.01u
xrlp_lp vcc outp_lp 0 rppd w=2u l=3.01u
xrln_lp vcc outn_lp 0 rppd w=2u l=3.01u
bquadp_hl outp_hl 0 i = {quad_ma}*1m*(1 + 900u*(temper - 27))
bquadn_hl outn_hl 0 i = {quad_ma}*1m*(1 + 900u*(temper - 27))
bquadp_lp outp_lp 0 i = {quad_ma}*1m*(1 + 900u*(temper - 27))
bquadn_lp outn_lp 0 i = {quad_ma}*1m*(1 + 900u*(temper - 27))

* if signal, ac for the gains and two tones at 1.9 and 2.1 GHz for the im3, ramped in over 2 ns
iacp_hl outp_hl 0 dc 0 ac 1m 180
iacn_hl outn_hl 0 dc 0 ac 1m 0
iacp_lp outp_lp 0 dc 0 ac 1m 180
iacn_lp outn_lp 0 dc 0 ac 1m 0
btonep_hl 0 outp_hl i = {tone_ma}*1m*min(time/2n, 1)*(sin(2*pi*1.9g*time) + sin(2*pi*2.1g*time))
btonen_hl outn_hl 0 i = {tone_ma}*1m*min(time/2n, 1)*(sin(2*pi*1.9g*time) + sin(2*pi*2.1g*time))
btonep_lp 0 outp_lp i = {tone_ma}*1m*min(time/2n, 1)*(sin(2*pi*1.9g*time) + sin(2*pi*2.1g*time))
btonen_lp outn_lp 0 i = {tone_ma}*1m*min(time/2n, 1)*(sin(2*pi*1.9g*time) + sin(2*pi*2.1g*time))

* buffer reference fed by a current source, with the loop closed as in the whole circuit
bvbuf_hl vcc vbuf_hl i = {vbuf_hl_ma}*1m*(1 + 900u*(temper - 27))
bvbuf_lp vcc vbuf_lp i = {vbuf_lp_ma}*1m*(1 + 900u*(temper - 27))

cpad_hl ifout_hl 0 40f
rload_hl ifout_hl 0 50
cpad_lp ifout_lp 0 40f
rload_lp ifout_lp 0 50

xhl outp_hl outn_hl ifout_hl vbuf_hl vbuf_hl hl_n_hl vcc 0 if_buffer
xlp outp_lp outn_lp ifout_lp vbuf_lp vbuf_lp hl_n_lp vcc 0 if_buffer

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
op
let stack_hl_ma = @q.xhl.xqce.qnpn13g2[ic]*1000
let stack_lp_ma = @q.xlp.xqce.qnpn13g2[ic]*1000
let follower_hl_ma = @q.xhl.xqfollow.qnpn13g2[ic]*1000
let follower_lp_ma = @q.xlp.xqfollow.qnpn13g2[ic]*1000
let vce_follower_hl_v = v(xhl.follower_collector) - v(xhl.follower_emitter)
let vce_follower_lp_v = v(xlp.follower_collector) - v(xlp.follower_emitter)
let vce_cascode_hl_v = v(xhl.drive) - v(xhl.cascode_emitter)
let vce_ce_hl_v = v(xhl.cascode_emitter) - v(xhl.ce_emitter)
print stack_hl_ma stack_lp_ma follower_hl_ma follower_lp_ma vce_follower_hl_v vce_follower_lp_v vce_cascode_hl_v vce_ce_hl_v

ac lin 3 0.5g 3.5g
let gain_hl = db(v(ifout_hl)/(v(outp_hl) - v(outn_hl)))
let gain_lp = db(v(ifout_lp)/(v(outp_lp) - v(outn_lp)))
let gain_hl_0g5_db = gain_hl[0]
let gain_hl_2g0_db = gain_hl[1]
let gain_hl_3g5_db = gain_hl[2]
let gain_lp_0g5_db = gain_lp[0]
let gain_lp_2g0_db = gain_lp[1]
let gain_lp_3g5_db = gain_lp[2]
print gain_hl_0g5_db gain_hl_2g0_db gain_hl_3g5_db gain_lp_0g5_db gain_lp_2g0_db gain_lp_3g5_db
let low = vecmin(gain_hl)
if vecmin(gain_lp) < low
  let low = vecmin(gain_lp)
end
echo "gain_db_min = $&low"

* two-tone: 10 ns settle, then one 10 ns period of both tones and their im3 products
tran 2.5p 20n 10n 2.5p
linearize v(ifout_hl) v(ifout_lp)
let last = length(time) - 2
let t = time[0,last]
let tones = vector(4)
let tones[0] = 1.9e9
let tones[1] = 2.1e9
let tones[2] = 1.7e9
let tones[3] = 2.3e9
foreach mode hl lp
  let w = v(ifout_{$mode})[0,last]
  let p = vector(4)
  let k = 0
  while k < 4
    let re = mean(w*cos(2*pi*tones[k]*t))
    let im = mean(w*sin(2*pi*tones[k]*t))
    let p[k] = 10*log10(2*(re^2 + im^2)/50/1m)
    let k = k + 1
  end
  let fund = (p[0] + p[1])/2
  let im3 = (p[2] + p[3])/2
  let oip3 = fund + (fund - im3)/2
  echo "tone_{$mode}_dbm = $&fund"
  echo "im3_{$mode}_dbm = $&im3"
  echo "oip3_{$mode}_dbm = $&oip3"
end
.endc
.end
