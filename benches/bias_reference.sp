Canalmixer bias reference over temperature
.include ../cells/canalmixer.sp
.param vdd=3.3

vsupply vcc 0 {vdd}
rmode lp 0 1k
rrf rf 0 50
rlo lo 0 50
rif ifout 0 50

xdut rf lo ifout lp vcc 0 canalmixer

* iref is the tail reference that the bias cell delivers into the core's diode
.control
* no transient operating point: a failed dc solution ends the run
optran 1 1 1 0 10u 0
foreach celsius -40 27 85
  option temp=$celsius
  set label = $celsius
  if $celsius < 0
    set label = m40
  end
  op
  let iref = @q.xdut.xchip.xcore.xqref.qnpn13g2[ic]*1e6
  let ptat = @q.xdut.xchip.xbias.xqa.qnpn13g2[ic]*1e6
  let vbe = v(xdut.ref)
  let rf_branch = @q.xdut.xchip.xcore.xq3.qnpn13g2[ic]*1000
  echo iref_{$label}_ua = $&iref
  echo ptat_{$label}_ua = $&ptat
  echo vbe_{$label}_v = $&vbe
  echo rf_branch_{$label}_ma = $&rf_branch
  set iref_{$label} = "$&iref"
  set vbe_{$label} = "$&vbe"
end

let tc_ppm_k = ($iref_85 - $iref_m40)/125/$iref_27*1e6
let vbe_slope_mv_k = ($vbe_85 - $vbe_m40)/125*1000
print tc_ppm_k vbe_slope_mv_k
.endc
.end
