Canalmixer if buffer, two if tones of current into the load nodes, lo off
* circuit.inc holds the corner, the cells and the run's parameters: lp_level, amplitude (current
* per tone), and settle and stop_time in seconds
.include circuit.inc

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

rrf rf 0 50
cpadrf rf 0 40f
rlo lo 0 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={lp_level}

* the quad's if current stands in as a current source at the load nodes, two tones at 2.0 and 2.5 GHz
bload xdut.xchip.outn xdut.xchip.outp i = min(time/0.5e-9, 1) * amplitude * (sin(2*pi*2.0e9*time) + sin(2*pi*2.5e9*time))

.save v(xdut.xchip.outp) v(xdut.xchip.outn) v(ifout)

.control
set num_threads=1
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
tran 2p $&stop_time $&settle 2p
let v_load = v(xdut.xchip.outp) - v(xdut.xchip.outn)
let v_if = v(ifout)
linearize v_load v_if
wrdata record.dat v_load v_if
.endc
.end
