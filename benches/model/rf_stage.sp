Canalmixer rf stage, lo off
* circuit.inc holds the corner, the cells and the run's parameters: lp_level, tone1 to tone3 in Hz,
* amplitude (emf per tone) and settle and record in seconds
.include circuit.inc

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

brf rfsrc 0 v = min(time/0.5e-9, 1) * amplitude * (sin(2*pi*tone1*time) + sin(2*pi*tone2*time) + sin(2*pi*tone3*time))
rrf rfsrc rf 50
cpadrf rf 0 40f
rlo lo 0 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={lp_level}

.save v(rfsrc)
.save @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] @q.xdut.xchip.xcore.xq4.qnpn13g2[ic]

.control
set num_threads=1
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
tran 0.5p $&stop_time $&settle 0.5p
meas tran branch_a avg @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] from=$&settle to=$&stop_time
print branch_a

let i_rf = @q.xdut.xchip.xcore.xq3.qnpn13g2[ic] - @q.xdut.xchip.xcore.xq4.qnpn13g2[ic]
let v_source = v(rfsrc)
linearize i_rf v_source
wrdata record.dat i_rf v_source
.endc
.end
