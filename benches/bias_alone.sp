Canalmixer bias cell alone, start-up from a supply ramp into its loads, both modes
.include ../cells/bias.sp
.param vdd=3.3
.param vcc_ramp_us=1

* what each output drives in the circuit, copied from the other blocks' schematics. the rf stage's
* collector node and its two feeds come out as vcc3, rc3_top and rs3_top, so that its branch
* current and the share of it that hl_n leaves in the lp resistor can be read on ammeters outside
.subckt bias_loads vb_cb vlo vcas vtail vbal vbuf hl_n vcc3 rc3_top rs3_top vcc gnd

* mixer_core: cb bases on vb_cb, their emitters through the micromixer input, and the pull-down
xrb3 vb_cb b3 gnd rppd w=2u l=0.55u
xq3 c3 b3 e3 gnd npn13G2 Nx=4
xr3 e3 in gnd rppd w=4.6u l=0.5u
xq1 in in e1 gnd npn13G2 Nx=2
xr1 e1 gnd gnd rppd w=4.6u l=0.5u
xrb4 vb_cb b4 gnd rppd w=2u l=0.55u
xq4 c4 b4 c2 gnd npn13G2 Nx=4
xq2 c2 in e2 gnd npn13G2 Nx=2
xr2 e2 gnd gnd rppd w=4.6u l=0.5u
xrpb vb_cb gnd gnd rppd w=1u l=76u
xcpb vb_cb gnd cap_cmim w=37u l=37u

* mixer_core: collector resistors and the rc switches on hl_n
xrc3 rc3_top c3 gnd rppd w=4u l=6.75u
xrs3 rs3_top vcc3 gnd rppd w=2u l=4.85u
xms3 vcc3 hl_n vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=220u pd=220u
xcs3 vcc3 vcc cap_cmim w=20u l=20u
xrc4 vcc4 c4 gnd rppd w=4u l=6.75u
xrs4 vcc vcc4 gnd rppd w=2u l=4.85u
xms4 vcc4 hl_n vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=220u pd=220u
xcs4 vcc4 vcc cap_cmim w=20u l=20u
xcc3 c3 ea cap_cmim w=26u l=26u
xcc4 c4 eb cap_cmim w=26u l=26u

* mixer_core: quad bases on vlo, the quad and its loads
xrbp lop vlo gnd rppd w=1u l=7.4u
xrbn lon vlo gnd rppd w=1u l=7.4u
xcpl vlo vcc cap_cmim w=26u l=26u
xq5 outp lop ea gnd npn13G2 Nx=1
xq6 outn lon ea gnd npn13G2 Nx=1
xq7 outn lop eb gnd npn13G2 Nx=1
xq8 outp lon eb gnd npn13G2 Nx=1
xrlp vcc outp gnd rppd w=2u l=3.01u
xrln vcc outn gnd rppd w=2u l=3.01u

* mixer_core: tail cascode bases on vcas, with their pull-down
xqca ea vcas ta gnd npn13G2 Nx=1
xqcb eb vcas tb gnd npn13G2 Nx=1
xrpc vcas gnd gnd rppd w=1u l=76u
xcpc vcas vcc cap_cmim w=26u l=26u

* mixer_core: tail mirror diode and tails on vtail
xqref vtail vtail refe gnd npn13G2 Nx=1
xrref refe gnd gnd rppd w=1u l=7.5u
xqta ta vtail tae gnd npn13G2 Nx=2
xrta tae gnd gnd rppd w=4u l=5.6u
xqtb tb vtail tbe gnd npn13G2 Nx=2
xrtb tbe gnd gnd rppd w=4u l=5.6u

* lo_balun: reference diode on vbal, its emitter resistor and decoupling, and the two mirror bases.
* a resistor stands in for what sits above each mirror collector, so the mirrors keep about their
* circuit vce and do not heat at the full supply
xqbal vbal vbal bal_emitter gnd npn13G2 Nx=1
xrbal bal_emitter gnd gnd rppd w=1u l=3.85u
xcbal vbal gnd cap_cmim w=26u l=26u
xrbase vbal ce_base gnd rppd w=1u l=7.42u
rce vcc ce_collector 700
xqce ce_collector ce_base ce_emitter gnd npn13G2 Nx=2
xrce ce_emitter gnd gnd rppd w=4u l=0.96u
rsink vcc sink_collector 700
xqsink sink_collector vbal sink_emitter gnd npn13G2 Nx=2
xrsink sink_emitter gnd gnd rppd w=4u l=0.96u

* if_buffer: reference device on vbuf with vbuf_fb tied to vbuf, its resistor and capacitor, and
* the ce base through its bias resistor. a resistor stands in for the cascode and follower above the ce
xrcomp vbuf buf_ref_base gnd rppd w=1u l=230u
xqbuf vbuf buf_ref_base buf_ref_emitter gnd npn13G2 Nx=1
xrbuf buf_ref_emitter gnd gnd rppd w=2u l=2.741u
xcvbuf vbuf gnd cap_cmim w=80u l=80u
xrbias vbuf buf_ce_base gnd rppd w=1u l=11.3u
rbce vcc buf_ce_collector 200
xqbce buf_ce_collector buf_ce_base buf_ce_emitter gnd npn13G2 Nx=8
xrdegen buf_ce_emitter gnd gnd rppd w=40u l=1.71u

* if_buffer: the follower's lp switch on hl_n
xrlow vcc collector_lp gnd rppd w=20u l=3.46u
xmlow collector_lp hl_n vcc vcc sg13_hv_pmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
.ends bias_loads

vsupply vcc 0 dc {vdd} pwl(0 0 {vcc_ramp_us*1e-6} {vdd})

* hl starts with lp low, lp with lp tied to vcc
rmode_hl lp_hl 0 1k
rmode_lp vcc lp_lp 1k
xbias_hl lp_hl vb_cb_hl vb_cb_hl ref_hl ref_hl vlo_hl vcas_hl vtail_hl vbal_hl vbuf_hl hl_n_hl vcc 0 bias
xbias_lp lp_lp vb_cb_lp vb_cb_lp ref_lp ref_lp vlo_lp vcas_lp vtail_lp vbal_lp vbuf_lp hl_n_lp vcc 0 bias

* each output's current on an ammeter: vb_cb by the rf branch current it sets, hl_n by the share
* of that current left in the lp part of rc
vm_hl_vb_cb vcc3_hl rc3_hl 0
vm_hl_vlo vlo_hl vlo_load_hl 0
vm_hl_vcas vcas_hl vcas_load_hl 0
vm_hl_vtail vtail_hl vtail_load_hl 0
vm_hl_vbal vbal_hl vbal_load_hl 0
vm_hl_vbuf vbuf_hl vbuf_load_hl 0
vm_hl_hl_n vcc rs3_hl 0
xload_hl vb_cb_hl vlo_load_hl vcas_load_hl vtail_load_hl vbal_load_hl vbuf_load_hl hl_n_hl vcc3_hl rc3_hl rs3_hl vcc 0 bias_loads
vm_lp_vb_cb vcc3_lp rc3_lp 0
vm_lp_vlo vlo_lp vlo_load_lp 0
vm_lp_vcas vcas_lp vcas_load_lp 0
vm_lp_vtail vtail_lp vtail_load_lp 0
vm_lp_vbal vbal_lp vbal_load_lp 0
vm_lp_vbuf vbuf_lp vbuf_load_lp 0
vm_lp_hl_n vcc rs3_lp 0
xload_lp vb_cb_lp vlo_load_lp vcas_load_lp vtail_load_lp vbal_load_lp vbuf_load_lp hl_n_lp vcc3_lp rc3_lp rs3_lp vcc 0 bias_loads

.save v(vcc) i(vm_hl_vb_cb) i(vm_hl_vlo) i(vm_hl_vcas) i(vm_hl_vtail) i(vm_hl_vbal) i(vm_hl_vbuf) i(vm_hl_hl_n)
+ i(vm_lp_vb_cb) i(vm_lp_vlo) i(vm_lp_vcas) i(vm_lp_vtail) i(vm_lp_vbal) i(vm_lp_vbuf) i(vm_lp_hl_n)
.tran 10n {vcc_ramp_us*1e-6 + 20e-6} uic

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
* the dc operating point is the value every current must end at
op
set operating = ( )
foreach output hl_vb_cb hl_vlo hl_vcas hl_vtail hl_vbal hl_vbuf hl_hl_n lp_vb_cb lp_vlo lp_vcas lp_vtail lp_vbal lp_vbuf lp_hl_n
  let dc_ma = i(vm_{$output})*1000
  echo {$output}_ma = $&dc_ma
  set operating = ( $operating $&dc_ma )
end

run
let supply = v(vcc)
let ramp_end = vecmax((supply lt 0.999*vecmax(supply))*time)

* a current counts as settled once it stays within 2% of its final value. an output has started
* once its final current is above its floor, which for vlo is a few quad base currents
compose operating_ma values $operating
compose floor_ma values 0.2 0.0005 0.02 0.05 0.05 0.05 0.05 0.2 0.0005 0.02 0.05 0.05 0.05 0.05
let settle_us = 0
let started = 1
let drift = 0
let index = 0
foreach output hl_vb_cb hl_vlo hl_vcas hl_vtail hl_vbal hl_vbuf hl_hl_n lp_vb_cb lp_vlo lp_vcas lp_vtail lp_vbal lp_vbuf lp_hl_n
  let current = i(vm_{$output})
  let final_ma = current[length(current) - 1]*1000
  let settle = (vecmax((abs(current*1000 - final_ma) gt 0.02*abs(final_ma))*time) - ramp_end)*1e6
  echo settle_{$output}_us = $&settle
  if settle > settle_us
    let settle_us = settle
  end
  if final_ma < floor_ma[index]
    let started = 0
  end
  let off = abs(final_ma/operating_ma[index] - 1)
  if off > drift
    let drift = off
  end
  let index = index + 1
end

* every current must end within 2% of the operating point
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
