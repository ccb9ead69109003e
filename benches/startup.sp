Canalmixer bias start-up from a supply ramp, both modes
.include ../cells/canalmixer.sp
.param vdd=3.3
.param vcc_ramp_us=1

* xhl starts with lp low, xlp with lp tied to vcc
vsupply vcc 0 dc {vdd} pwl(0 0 {vcc_ramp_us*1e-6} {vdd})
rmode_a lp_a 0 1k
rmode_b vcc lp_b 1k
rrf_a rf_a 0 50
rrf_b rf_b 0 50
rlo_a lo_a 0 50
rlo_b lo_b 0 50
rif_a ifout_a 0 50
rif_b ifout_b 0 50

xhl rf_a lo_a ifout_a lp_a vcc 0 canalmixer
xlp rf_b lo_b ifout_b lp_b vcc 0 canalmixer lp_start=1

.save v(vcc) @q.xhl.xchip.xcore.xq3.qnpn13g2[ic] @q.xhl.xchip.xcore.xqta.qnpn13g2[ic] @q.xlp.xchip.xcore.xq3.qnpn13g2[ic] @q.xlp.xchip.xcore.xqta.qnpn13g2[ic]
.tran 10n {vcc_ramp_us*1e-6 + 20e-6} uic

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
* the dc operating point is the value every current must end at
op
let dc_hl_rf = @q.xhl.xchip.xcore.xq3.qnpn13g2[ic]*1000
let dc_hl_tail = @q.xhl.xchip.xcore.xqta.qnpn13g2[ic]*1000
let dc_lp_rf = @q.xlp.xchip.xcore.xq3.qnpn13g2[ic]*1000
let dc_lp_tail = @q.xlp.xchip.xcore.xqta.qnpn13g2[ic]*1000
set dc_hl_rf = "$&dc_hl_rf"
set dc_hl_tail = "$&dc_hl_tail"
set dc_lp_rf = "$&dc_lp_rf"
set dc_lp_tail = "$&dc_lp_tail"

run
let hl_rf = @q.xhl.xchip.xcore.xq3.qnpn13g2[ic]
let hl_tail = @q.xhl.xchip.xcore.xqta.qnpn13g2[ic]
let lp_rf = @q.xlp.xchip.xcore.xq3.qnpn13g2[ic]
let lp_tail = @q.xlp.xchip.xcore.xqta.qnpn13g2[ic]
let supply = v(vcc)
let ramp_end = vecmax((supply lt 0.999*vecmax(supply))*time)

* a current counts as settled once it stays within 2% of its final value
let settle_us = 0
let started = 1
foreach probe hl_rf hl_tail lp_rf lp_tail
  let current = {$probe}
  let final_ma = current[length(current) - 1]*1000
  let settle = (vecmax((abs(current*1000 - final_ma) gt 0.02*abs(final_ma))*time) - ramp_end)*1e6
  echo settle_{$probe}_us = $&settle
  echo final_{$probe}_ma = $&final_ma
  if settle > settle_us
    let settle_us = settle
  end
  if final_ma < 0.2
    let started = 0
  end
  set final_{$probe} = "$&final_ma"
end

* every current must end within 2% of the operating point
let drift = 0
foreach ratio $final_hl_rf/$dc_hl_rf $final_hl_tail/$dc_hl_tail $final_lp_rf/$dc_lp_rf $final_lp_tail/$dc_lp_tail
  let off = abs($ratio - 1)
  if off > drift
    let drift = off
  end
end
echo end_drift = $&drift
if drift > 0.02
  let started = 0
end

* a bias that never started, or ends away from its operating point, fails with a figure far past any limit
if started = 0
  let settle_us = 1000
end
print settle_us
.endc
.end
