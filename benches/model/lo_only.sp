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

xdut rf lo ifout lp vcc 0 canalmixer

* a common-mode tone at 26.5 GHz into both quad bases, which the 4 ns record keeps apart from the lo,
* shows the common-mode path to the if port on its own
bcommonp 0 xdut.xchip.lop i = min(time/0.5e-9, 1) * common_current * sin(2*pi*26.5e9*time)
bcommonn 0 xdut.xchip.lon i = min(time/0.5e-9, 1) * common_current * sin(2*pi*26.5e9*time)

.save v(xdut.xchip.lop) v(xdut.xchip.lon) v(ifout) @q.xdut.xchip.xcore.xqta.qnpn13g2[ic]

.control
set num_threads=1
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
tran 0.5p $&stop_time $&settle 0.5p

* the operating point may come from true gmin stepping, so the tail current shows that the bias runs
meas tran tail_a avg @q.xdut.xchip.xcore.xqta.qnpn13g2[ic] from=$&settle to=$&stop_time
let tail_ma = tail_a*1000
print tail_ma
if tail_ma < 0.5
  echo error: the tail carries $&tail_ma mA, so the bias reference is off
  quit 1
end
let v_lo_differential = v(xdut.xchip.lop) - v(xdut.xchip.lon)
let v_lo_common = (v(xdut.xchip.lop) + v(xdut.xchip.lon))/2
let v_if = v(ifout)
linearize v_lo_differential v_lo_common v_if
wrdata record.dat v_lo_differential v_lo_common v_if
.endc
.end
