Canalmixer bias loop gains, both modes
.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
rmode_a lp_a 0 1k
rmode_b vcc lp_b 1k
rrf_a rf_a 0 50
rrf_b rf_b 0 50
rlo_a lo_a 0 50
rlo_b lo_b 0 50
rif_a ifout_a 0 50
rif_b ifout_b 0 50

* each loop opened by a series voltage and a shunt current probe (Tian), driver side first
xhl rf_a lo_a ifout_a lp_a vcc 0 vbo_a vbi_a refo_a refi_a vbufo_a vbufi_a canalmixer_open
xlp rf_b lo_b ifout_b lp_b vcc 0 vbo_b vbi_b refo_b refi_b vbufo_b vbufi_b canalmixer_open lp_start=1
vvb_a vbi_a vbo_a dc 0 ac 0
ivb_a 0 vbo_a dc 0 ac 0
vref_a refi_a refo_a dc 0 ac 0
iref_a 0 refo_a dc 0 ac 0
vvbuf_a vbufi_a vbufo_a dc 0 ac 0
ivbuf_a 0 vbufo_a dc 0 ac 0
vvb_b vbi_b vbo_b dc 0 ac 0
ivb_b 0 vbo_b dc 0 ac 0
vref_b refi_b refo_b dc 0 ac 0
iref_b 0 refo_b dc 0 ac 0
vvbuf_b vbufi_b vbufo_b dc 0 ac 0
ivbuf_b 0 vbufo_b dc 0 ac 0

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
op
let rf_branch_hl_ma = @q.xhl.xcore.xq3.qnpn13g2[ic]*1000
let rf_branch_lp_ma = @q.xlp.xcore.xq3.qnpn13g2[ic]*1000
let vb_headroom_hl_v = v(vcc) - v(vbo_a)
let vb_headroom_lp_v = v(vcc) - v(vbo_b)
let replica_hl_ua = @q.xhl.xbias.xq1r.qnpn13g2[ic]*1e6
let replica_lp_ua = @q.xlp.xbias.xq1r.qnpn13g2[ic]*1e6
print rf_branch_hl_ma rf_branch_lp_ma vb_headroom_hl_v vb_headroom_lp_v replica_hl_ua replica_lp_ua

* per loop, one run with the voltage probes and one with the current probes
* the smallest margin lives in the const plot, because each ac run opens a new plot
set op_plot = $curplot
setplot const
let pm_deg = 180
setplot $op_plot
foreach loop vb ref vbuf
  alter @v{$loop}_a[acmag] = 1
  alter @v{$loop}_b[acmag] = 1
  ac dec 20 1k 100g
  set voltage_run = $curplot
  alter @v{$loop}_a[acmag] = 0
  alter @v{$loop}_b[acmag] = 0
  alter @i{$loop}_a[acmag] = 1
  alter @i{$loop}_b[acmag] = 1
  ac dec 20 1k 100g
  alter @i{$loop}_a[acmag] = 0
  alter @i{$loop}_b[acmag] = 0

  foreach side a b
    let tv = -{$voltage_run}.v({$loop}o_{$side})/{$voltage_run}.v({$loop}i_{$side})
    let ti = -(1 + i(v{$loop}_{$side}))/i(v{$loop}_{$side})
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let gain = mag(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    let dc_gain_db = db(gain[0])
    echo t0_{$loop}_{$side}_db = $&dc_gain_db
    if gain[0] > 1
      meas ac ugf_{$loop}_{$side} when gain=1 fall=1
      meas ac phase_{$loop}_{$side} find phase when gain=1 fall=1
      let margin = 180 + phase_{$loop}_{$side}
    else
      * a loop that cannot hold its own node, or a run with no operating point, has no margin
      let margin = 0
    end
    echo pm_{$loop}_{$side}_deg = $&margin
    if margin < pm_deg
      let pm_deg = margin
    end
  end
end
print pm_deg
.endc
.end
