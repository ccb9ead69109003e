* canalmixer bias: reference, start-up, rf stack replica, vlo and vcas, mirrors, mode decode

.subckt bias lp vb_cb vb_fb ref_o ref_i vlo vcas vtail vbal vbuf hl_n vcc gnd

* mode pin
xrlp lp gnd gnd rppd w=1u l=190u $ 50 kohm, open pin selects hl
xmi1n lpb lp gnd gnd sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xmi1p lpb lp vcc vcc sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
xmi2n lpd lpb gnd gnd sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xmi2p lpd lpb vcc vcc sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u

* reference, ptat plus vbe/r
xqa ref_o ref_o gnd gnd npn13G2 Nx=1
xr2 ref_o gnd gnd rppd w=1u l=71u $ 18.4 kohm takes the vbe/r share, about 43 uA
xqb refc ref_i refe gnd npn13G2 Nx=8
xr1 refe gnd gnd rppd w=1u l=1.25u $ 390 ohm sets the ptat share
xrd pg refc gnd rppd w=1u l=44u $ 11.5 kohm, keeps qb under 1.4 V at 3.6 V
xmpd pg pg vcc vcc sg13_hv_pmos w=90u l=2u ng=6 as=27p ad=27p ps=112u pd=112u $ 100 uA unit
xmpa ref_o pg vcc vcc sg13_hv_pmos w=90u l=2u ng=6 as=27p ad=27p ps=112u pd=112u
xcpg pg vcc cap_cmim w=10u l=10u

* start-up
* the weak pull-up wins only while nbias carries no current, and the kick device then pulls pg down
xmoffup off gnd vcc vcc sg13_hv_pmos w=1u l=20u as=0.5p ad=0.5p ps=3u pd=3u $ about 5 uA
xmoffdn off nbias gnd gnd sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=6u pd=6u $ 20 uA copy of nbias
xmkick pgk off gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=6u pd=6u
xrkick pg pgk gnd rppd w=1u l=77u $ 20 kohm limits the kick current

* current outputs to the other blocks
xmtail vtail pg vcc vcc sg13_hv_pmos w=198u l=2u ng=12 as=60p ad=60p ps=230u pd=230u $ 0.22 mA
xmbal vbal pg vcc vcc sg13_hv_pmos w=270u l=2u ng=16 as=81p ad=81p ps=310u pd=310u $ 0.30 mA
xmbuf1 vbuf pg vcc vcc sg13_hv_pmos w=225u l=2u ng=14 as=68p ad=68p ps=260u pd=260u $ 0.25 mA in both modes
xmbuf2 bufhl pg vcc vcc sg13_hv_pmos w=225u l=2u ng=14 as=68p ad=68p ps=260u pd=260u $ 0.25 mA more in hl
xsbuf vbuf lpd bufhl vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=6p ad=6p ps=24u pd=24u

* vlo and vcas from one resistor string
xrlo vcc vlo gnd rppd w=1u l=8.8u $ 2.34 kohm, 0.6 V at 0.256 mA
xrcas vlo vcas gnd rppd w=1u l=8.5u $ 2.27 kohm, 0.58 V
xmsink vcas nbias gnd gnd sg13_hv_nmos w=30u l=2u ng=2 as=9p ad=9p ps=36u pd=36u $ 150 uA, the core pull-down adds about 106 uA
xmnfeed nbias pg vcc vcc sg13_hv_pmos w=45u l=2u ng=3 as=14p ad=14p ps=54u pd=54u $ 50 uA
xmnd nbias nbias gnd gnd sg13_hv_nmos w=10u l=2u as=3p ad=3p ps=13u pd=13u

* rc switch gate
* hl_n has no capacitance to ground, so on a supply ramp it follows vcc and rc starts high.
* it falls through a 2.5 uA sink that runs only with the reference, so rc drops after the current is up
xmhlup hl_n lpb vcc vcc sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=13u pd=13u
xmhlsw hl_n lpb hlsink gnd sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xmhlsink hlsink nbias gnd gnd sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u $ 1/20 of nbias

* rf stack replica, 1:4 of q1 and q3 with the q2 mirror as the sense
xq1r inr inr e1r gnd npn13G2 Nx=1
xr1r e1r gnd gnd rppd w=1u l=1u $ 330 ohm, four times the core resistor
xq3r c3r vb_fb e3r gnd npn13G2 Nx=1
xr3r e3r inr gnd rppd w=1u l=1u
xq2r err inr e2r gnd npn13G2 Nx=1
xr2r e2r gnd gnd rppd w=1u l=1u
xrc3r vcc3r c3r gnd rppd w=1u l=5.2u $ four times the core rc
xrs3r vcc vcc3r gnd rppd w=1u l=8.7u
xms3r vcc3r hl_n vcc vcc sg13_hv_pmos w=25u l=0.45u ng=3 as=8p ad=8p ps=31u pd=31u

* vb_cb driver, current source and pmos follower
* the error node is the dominant pole of the loop
xmrep1 err pg vcc vcc sg13_hv_pmos w=293u l=2u ng=18 as=88p ad=88p ps=330u pd=330u $ 0.325 mA
xmrep2 rephl pg vcc vcc sg13_hv_pmos w=293u l=2u ng=18 as=88p ad=88p ps=330u pd=330u $ 0.325 mA more in hl
xsrep err lpd rephl vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=6p ad=6p ps=24u pd=24u
xcerr err gnd cap_cmim w=60u l=60u $ 5 pF
xmsrc vb_cb pg vcc vcc sg13_hv_pmos w=270u l=2u ng=16 as=81p ad=81p ps=310u pd=310u $ 0.30 mA, covers the core pull-down and base currents
xmfol gnd err vb_cb vb_cb sg13_hv_pmos w=20u l=0.45u ng=2 as=6p ad=6p ps=24u pd=24u

.ends bias
