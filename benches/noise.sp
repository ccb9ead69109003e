Canalmixer ssb noise figure estimate with the quad frozen at lo phases
.include ../cells/canalmixer.sp
.param vdd=3.3

* the balun is left out so that a source can hold the quad at one lo phase (0.18 V peak a side);
* the same source carries the lo in the transient that sets the conversion gain

vsupply vcc 0 {vdd}
rmode lp 0 1k
brf rfsrc 0 v = min(time/0.5e-9, 1) * 0.02 * sin(2*pi*28.0e9*time)
vrfac rfsrc rfac dc 0 ac 1
rrf rfac rf 50 noisy=0
cpadrf rf 0 40f
vfrozen lop lon dc 0 sin(0 0.36 26e9)
cpadif ifout 0 40f
rif ifout 0 50 noisy=0

xcore rf lop lon outp outn vb_cb vlo vtail vcas hl_n vcc 0 mixer_core
xbuffer outp outn ifout vbuf vbuf hl_n vcc 0 if_buffer
xbias lp vb_cb vb_cb ref ref vlo vcas vtail vbal vbuf hl_n vcc 0 bias
* dc start of the bias cell's logic at its hl levels, as cells/canalmixer.sp explains
.nodeset v(xbias.hl)={vdd} v(xbias.lp_buf)=0 v(xbias.stopped)=0 v(xbias.running)={vdd} v(xbias.sensed)={vdd}
.nodeset v(xbias.rf_low)=0 v(xbias.rf_up)={vdd} v(hl_n)=0 v(xbias.rc_on)={vdd} v(xbias.rc_off)=0
rbal vbal 0 4k


.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
tran 1p 6n 3.9n 0.5p
let ifc = v(ifout)*cos(2*pi*2e9*time)
let ifs = v(ifout)*sin(2*pi*2e9*time)
meas tran if_c integ ifc from=4n to=6n
meas tran if_s integ ifs from=4n to=6n
let if_amplitude = sqrt(if_c^2 + if_s^2)/1e-9
let gain_db = 20*log10(if_amplitude/0.01)
print gain_db

* output noise at the 2 GHz if, averaged over eight lo phases from 0 to 180 degrees;
* the source and the if load are noiseless, so this is the noise that the mixer adds
let conversion = (if_amplitude/0.01)^2
set conversion = $&conversion
set noise_sum = 0
foreach phase 11.25 33.75 56.25 78.75 101.25 123.75 146.25 168.75
  let frozen = 0.36*cos($phase*pi/180)
  alter @vfrozen[dc] = $&frozen
  noise v(ifout) vrfac lin 1 2e9 2e9
  let total = $noise_sum + onoise_spectrum^2
  set noise_sum = $&total
end
let added_w = $noise_sum/8/50
let nf_ssb_db = 10*log10(2 + added_w/(1.380649e-23*290*$conversion))
print nf_ssb_db
.endc
.end
