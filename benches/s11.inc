.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
vmode modesrc 0 {lp_level*vdd}
rmode modesrc lp 1k

* lo off, so the quad sits at balance
vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rf 50
cpadrf rf 0 40f
rlo lo 0 50
cpadlo lo 0 40f
cpadif ifout 0 40f
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer lp_start={lp_level}

.ac lin 31 26.5g 29.5g

.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
run
let gamma = 2*v(rf)/v(rfsrc) - 1
let s11db = db(gamma)
meas ac s11_max_db max s11db from=26.5g to=29.5g
* impedance into the chip behind its pad
let ichip = (v(rfsrc) - v(rf))/50 - j(2*pi*frequency*40e-15*v(rf))
let rin = real(v(rf)/ichip)
meas ac rin_ohm find rin at=28g
* shunt conductance and capacitance behind the pad, dc block included
let yin = ichip/v(rf)
let gin = real(yin)*1000
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac g_in_ms find gin at=29.5g
meas ac c_in_ff find cin at=29.5g
* the curve stays in the run folder for the datasheet plot
wrdata s11.dat s11db
.endc
