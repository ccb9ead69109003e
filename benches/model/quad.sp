Canalmixer quad driven by the balun, two rf tones with the lo on
* circuit.inc holds the corner, the cells and the run's parameters: lp_level, tone1 and tone2 in Hz,
* amplitude (emf per tone), lo_amplitude (emf), and settle and stop_time in seconds
.include circuit.inc

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

brf rfsrc 0 v = min(time/0.5e-9, 1) * amplitude * (sin(2*pi*tone1*time) + sin(2*pi*tone2*time))
rrf rfsrc rf 50
cpadrf rf 0 40f
blo losrc 0 v = min(time/0.5e-9, 1) * lo_amplitude * sin(2*pi*26e9*time)
rlo losrc lo 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={lp_level}

.save v(xdut.xchip.lop) v(xdut.xchip.lon) v(xdut.xchip.outp) v(xdut.xchip.outn) v(ifout)
.save @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] @q.xdut.xchip.xcore.xq4.qnpn13g2[ic]
.save @q.xdut.xchip.xcore.xqca.qnpn13g2[ic] @q.xdut.xchip.xcore.xqcb.qnpn13g2[ic]
.save @q.xdut.xchip.xcore.xq5.qnpn13g2[ie] @q.xdut.xchip.xcore.xq6.qnpn13g2[ie]
.save @q.xdut.xchip.xcore.xq7.qnpn13g2[ie] @q.xdut.xchip.xcore.xq8.qnpn13g2[ie]
.save @q.xdut.xchip.xcore.xq5.qnpn13g2[ic] @q.xdut.xchip.xcore.xq6.qnpn13g2[ic]
.save @q.xdut.xchip.xcore.xq7.qnpn13g2[ic] @q.xdut.xchip.xcore.xq8.qnpn13g2[ic]

.control
set num_threads=1
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
tran 0.5p $&stop_time $&settle 0.5p

let i_rf = @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] - @q.xdut.xchip.xcore.xq4.qnpn13g2[ic]
* coupling capacitor currents from the device currents at each quad emitter node
let i_quad_a = @q.xdut.xchip.xcore.xqca.qnpn13g2[ic] + @q.xdut.xchip.xcore.xq5.qnpn13g2[ie] + @q.xdut.xchip.xcore.xq6.qnpn13g2[ie]
let i_quad_b = @q.xdut.xchip.xcore.xqcb.qnpn13g2[ic] + @q.xdut.xchip.xcore.xq7.qnpn13g2[ie] + @q.xdut.xchip.xcore.xq8.qnpn13g2[ie]
let i_quad = i_quad_a - i_quad_b
* pair emitter currents, whose mean is the tail because the coupling capacitors carry no dc
let i_emitter_a = -(@q.xdut.xchip.xcore.xq5.qnpn13g2[ie] + @q.xdut.xchip.xcore.xq6.qnpn13g2[ie])
let i_emitter_b = -(@q.xdut.xchip.xcore.xq7.qnpn13g2[ie] + @q.xdut.xchip.xcore.xq8.qnpn13g2[ie])
* collector currents drawn from outp less those drawn from outn
let i_out = @q.xdut.xchip.xcore.xq5.qnpn13g2[ic] + @q.xdut.xchip.xcore.xq8.qnpn13g2[ic] - @q.xdut.xchip.xcore.xq6.qnpn13g2[ic] - @q.xdut.xchip.xcore.xq7.qnpn13g2[ic]
let v_lo_differential = v(xdut.xchip.lop) - v(xdut.xchip.lon)
let v_lo_common = (v(xdut.xchip.lop) + v(xdut.xchip.lon))/2
let v_load = v(xdut.xchip.outp) - v(xdut.xchip.outn)
let v_if = v(ifout)
linearize i_rf i_quad i_emitter_a i_emitter_b i_out v_lo_differential v_lo_common v_load v_if
wrdata record.dat i_rf i_quad i_emitter_a i_emitter_b i_out v_lo_differential v_lo_common v_load v_if
.endc
.end
