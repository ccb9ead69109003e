* canalmixer bias: reference, start-up, rf stack replica, vlo and vcas, mirrors, mode decode

.subckt bias lp vb_cb vb_fb ref_o ref_i vlo vcas vtail vbal vbuf hl_n vcc gnd

* mode pin
xrlp lp gnd gnd rppd w=1u l=190u $ 50 kohm, open pin selects hl
xmi1n hl lp gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi1p hl lp vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi2n lp_buf hl gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2p lp_buf hl vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* delta-vbe pair
* the nmos cascodes hold both collectors near one vbe, so neither device sees the supply
xqa collector_a ref_i gnd gnd npn13G2 Nx=1
xqb collector_b ref_i emitter_b gnd npn13G2 Nx=8
xr1 emitter_b gnd gnd rppd w=1u l=10.2u $ 2.7 kohm, 20 uA ptat
xmca ref_gate ref_gate collector_a gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
xmcb ptat_gate ref_gate collector_b gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
xmpd ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmpa ref_gate ptat_gate vcc vcc sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xcref ref_gate vcc cap_cmim w=26u l=26u $ dominant pole, and ref_gate follows a supply ramp

* vbe/r share
* the follower drives the pair's bases and the vbe/r resistor, so the resistor takes nothing from the pair
xmf mirror_gate ref_gate ref_o gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
xr2 ref_i gnd gnd rppd w=1u l=150u $ 39 kohm, 19 uA

* ptat share summed into the mirror
xmpp ptat_sink ptat_gate vcc vcc sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmnp ptat_sink ptat_sink gnd gnd sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmns mirror_gate ptat_sink gnd gnd sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmpg mirror_gate mirror_gate vcc vcc sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u $ 40 uA unit

* nmos bias
xmnfeed sink_gate mirror_gate vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmnd sink_gate sink_gate gnd gnd sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* start-up
* the kick holds while the ptat branch is idle and feeds ref_gate directly, so the sense never sees its
* own current. alive sits low whenever the pair is off, in dc and on a supply ramp alike
xmalive alive ptat_gate vcc vcc sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmkeep alive vcc gnd gnd sg13_hv_nmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 3 uA
xmkick kick alive vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrkick kick ref_gate gnd rppd w=1u l=77u $ 20 kohm limits the kick current

* vb_cb follows the supply until the reference runs.
* the rf stack then conducts from about two vbe, so q3 and q4 never hold the supply with no current
xmvbup vb_cb alive vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ holds vb_cb near the supply against the core pull-down

* current outputs to the other blocks
xmtail vtail mirror_gate vcc vcc sg13_hv_pmos w=110u l=2u ng=6 as=26.4p ad=20.9p ps=150u pd=112u $ 0.22 mA
xmbal vbal mirror_gate vcc vcc sg13_hv_pmos w=150u l=2u ng=8 as=34.1p ad=28.5p ps=191u pd=153u $ 0.30 mA
xmbuf vbuf mirror_gate vcc vcc sg13_hv_pmos w=125u l=2u ng=6 as=30p ad=23.8p ps=170u pd=127u $ 0.25 mA in both modes
xmbufhl buffer_hl mirror_gate vcc vcc sg13_hv_pmos w=125u l=2u ng=6 as=30p ad=23.8p ps=170u pd=127u $ 0.25 mA more in hl
xsbuf vbuf lp_buf buffer_hl vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* vlo and vcas from one resistor string
xrlo vcc vlo gnd rppd w=1u l=8.8u $ 2.34 kohm, 0.6 V at 0.256 mA
xrcas vlo vcas gnd rppd w=1u l=8.5u $ 2.27 kohm, 0.58 V
xmsink vcas sink_gate gnd gnd sg13_hv_nmos w=75u l=2u ng=4 as=19.9p ad=14.2p ps=115u pd=76.5u $ 150 uA, the core pull-down adds about 106 uA

* rf stack replica, 1:16 of q1, q3 and q2 in emitter resistance
* the replica runs at 1/13 of the core current to make up for its lower current density,
* so its rc is 13 times the core's and both saturate together while rc is high
xq1r rep_in rep_in rep_e1 gnd npn13G2 Nx=1
xr1r rep_e1 gnd gnd rppd w=1u l=4.89u $ 1.32 kohm, sixteen times the core resistor
xq3r rep_c3 vb_fb rep_e3 gnd npn13G2 Nx=1
xr3r rep_e3 rep_in gnd rppd w=1u l=4.89u
xq2r rep_c2 rep_in rep_e2 gnd npn13G2 Nx=1
xr2r rep_e2 gnd gnd rppd w=1u l=4.89u
xmc2r error vb_cb rep_c2 gnd sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u $ gate on vb_cb holds q2r near vbc = 0, out of saturation
xrc3r rep_rc rep_c3 gnd rppd w=1u l=17.6u $ 13 times the core rc
xrs3r vcc rep_rc gnd rppd w=1u l=29u
xms3r rep_rc hl_n vcc vcc sg13_hv_pmos w=7.7u l=0.45u as=2.62p ad=2.62p ps=16.1u pd=16.1u

* vb_cb driver, current source and pmos follower
* the error node is the dominant pole of the loop
xmrep error mirror_gate vcc vcc sg13_hv_pmos w=51.4u l=2u ng=2 as=17.5p ad=9.77p ps=104u pd=52.2u $ lp share
xmrephl error_hl mirror_gate vcc vcc sg13_hv_pmos w=41.2u l=2u ng=2 as=14p ad=7.83p ps=83.8u pd=42u $ hl share
xsrepmode error lp_buf error_hl vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrephold error hl_n error_hl vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ keeps hl current until rc is up
xcerr error vcc cap_cmim w=60u l=60u $ 5 pF to the supply, so vb_cb rises with the reference on a supply ramp
xmsrc vb_cb mirror_gate vcc vcc sg13_hv_pmos w=85u l=2u ng=6 as=20.4p ad=16.1p ps=116u pd=87.3u $ 0.17 mA, covers the core pull-down and base currents
xmfol gnd error vb_cb vb_cb sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* rf current sense
* qs never saturates: its cascode gate sits on vb_cb and the comparison is made on the pmos side.
* a saturated hbt here stopped every transient at its first time point
xqs sense_c rep_in sense_e gnd npn13G2 Nx=1
xrs sense_e gnd gnd rppd w=1u l=81u $ 21 kohm, about 15 uA in hl
xmscas sense_p vb_cb sense_c gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp sense_p sense_p vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsm sensed sense_p vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsth sensed sink_gate gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 uA threshold
xmlown rf_low sensed gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlowp rf_low sensed vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmupn rf_up rf_low gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmupp rf_up rf_low vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rc switch gate
* hl_n rises at once and falls through a 2 uA sink only in hl with the rf current up,
* so rc drops well after the current has risen
xmhlp1 hl_n hl vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhlp2 hl_n rf_up vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhln1 hl_n hl hl_stack1 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhln2 hl_stack1 rf_up hl_stack2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhln3 hl_stack2 sink_gate gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchl hl_n vcc cap_cmim w=26u l=26u

.ends bias
