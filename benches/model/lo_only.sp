Canalmixer lo feedthrough to the if port, lo alone
* circuit.inc holds the corner, the cells, lo_amplitude (emf), common_current (peak, each side)
* and settle and stop_time in seconds
.include circuit.inc

vsupply vcc 0 {vdd}
rmode lp 0 1k

rrf rf 0 50
cpadrf rf 0 40f
blo losrc 0 v = min(time/0.5e-9, 1) * lo_amplitude * sin(2*pi*26e9*time)
rlo losrc lo 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

* the kit draws each device's mismatch in instance order as the netlist is expanded, so a kit
* device placed ahead of xdut would give this deck another draw than the mismatch deck's
xdut rf lo ifout lp vcc 0 canalmixer

* a common-mode tone at 26.5 GHz into both quad bases, which the 4 ns record keeps apart from the lo,
* shows the common-mode path to the if port on its own
bcommonp 0 xdut.xchip.lop i = min(time/0.5e-9, 1) * common_current * sin(2*pi*26.5e9*time)
bcommonn 0 xdut.xchip.lon i = min(time/0.5e-9, 1) * common_current * sin(2*pi*26.5e9*time)

.save v(xdut.xchip.lop) v(xdut.xchip.lon) v(ifout) v(xdut.xchip.outp) v(xdut.xchip.outn)
.save @q.xdut.xchip.xcore.xqta.qnpn13g2[ic] @q.xdut.xchip.xcore.xqtb.qnpn13g2[ic]

.control
set num_threads=1
* a failed operating point must end the run, so the transient fallback is off and errors are fatal
optran 1 1 1 0 10u 0
set strict_errorhandling

* dc figures of the mismatch deck
* every source is zero at t=0, so this is the mismatch deck's dc circuit, and under the same seed
* these figures must repeat that deck's own
op
let tail_ma = @q.xdut.xchip.xcore.xqta.qnpn13g2[ic]*1000
let tail_b_ma = @q.xdut.xchip.xcore.xqtb.qnpn13g2[ic]*1000
let out_offset_mv = (v(xdut.xchip.outp) - v(xdut.xchip.outn))*1000
print tail_ma tail_b_ma out_offset_mv

tran 0.5p $&stop_time $&settle 0.5p

* the operating point may come from true gmin stepping, so the tail current shows that the bias runs
meas tran tail_a avg @q.xdut.xchip.xcore.xqta.qnpn13g2[ic] from=$&settle to=$&stop_time
let tail_lo_ma = tail_a*1000
print tail_lo_ma
if tail_lo_ma < 0.5
  echo error: the tail carries $&tail_lo_ma mA, so the bias reference is off
  quit 1
end
let v_lo_differential = v(xdut.xchip.lop) - v(xdut.xchip.lon)
let v_lo_common = (v(xdut.xchip.lop) + v(xdut.xchip.lon))/2
let v_if = v(ifout)
linearize v_lo_differential v_lo_common v_if
wrdata record.dat v_lo_differential v_lo_common v_if
.endc
.end
