Canalmixer loads and if buffer, ac current into the load nodes, lo off
* circuit.inc holds the corner, the cells and lp_level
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

* 1 A into outp and out of outn, as the quad would draw it from outn and return it to outp
iload xdut.xchip.outn xdut.xchip.outp dc 0 ac 1

.control
set num_threads=1
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
ac lin 8 0.5g 4g
let z_re = real((v(xdut.xchip.outp) - v(xdut.xchip.outn))/2)
let z_im = imag((v(xdut.xchip.outp) - v(xdut.xchip.outn))/2)
let h_re = real(v(ifout)/(v(xdut.xchip.outp) - v(xdut.xchip.outn)))
let h_im = imag(v(ifout)/(v(xdut.xchip.outp) - v(xdut.xchip.outn)))
wrdata if_band.dat z_re z_im h_re h_im
ac lin 3 25g 27g
let z_re = real((v(xdut.xchip.outp) - v(xdut.xchip.outn))/2)
let z_im = imag((v(xdut.xchip.outp) - v(xdut.xchip.outn))/2)
let h_re = real(v(ifout)/(v(xdut.xchip.outp) - v(xdut.xchip.outn)))
let h_im = imag(v(ifout)/(v(xdut.xchip.outp) - v(xdut.xchip.outn)))
wrdata lo_band.dat z_re z_im h_re h_im
.endc
.end
