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
xmpd ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmpa ref_gate ptat_gate vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xcref ref_gate vcc cap_cmim w=26u l=26u $ dominant pole, and ref_gate follows a supply ramp

* vbe/r share
* the follower drives the pair's bases and the vbe/r resistor, so the resistor takes nothing from the pair
xmf vbe_gate ref_gate ref_o gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
xr2 ref_i gnd gnd rppd w=1u l=150u $ 39 kohm, 19 uA
xmvd vbe_gate vbe_gate vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* nmos bias
xmnfv sink_gate vbe_gate vcc vcc sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmnfp sink_gate ptat_gate vcc vcc sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmnd sink_gate sink_gate gnd gnd sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* start-up
* the keeper wins until the pair's bases reach a vbe, and the kick then pulls the ptat mirror on
xmkeep stopped gnd vcc vcc sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 4 uA
xmsense stopped ref_i gnd gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u $ 20 uA at one vbe
xcstop stopped vcc cap_cmim w=8u l=8u $ stopped follows a fast supply ramp ahead of the keeper
xmkick kick stopped gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrkick ptat_gate kick gnd rppd w=1u l=77u $ 20 kohm limits the kick current
xmrunn running stopped gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrunp running stopped vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vb_cb follows the supply until the reference runs.
* the rf stack then conducts from about two vbe, so on a ramp of 1 us or longer q3 and q4 never hold
* the supply with no current
xmvbup vb_cb running vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ holds vb_cb near the supply against the core pull-down

* current outputs to the other blocks
* each output sums a copy of the vbe/r gate and a copy of the ptat gate, 20 uA each per 10 um
xmtailv vtail vbe_gate vcc vcc sg13_hv_pmos w=57.5u l=2u ng=6 as=13.8p ad=10.9p ps=79.5u pd=59.8u $ 0.22 mA
xmtailp vtail ptat_gate vcc vcc sg13_hv_pmos w=57.5u l=2u ng=6 as=13.8p ad=10.9p ps=79.5u pd=59.8u
xmbalv vbal vbe_gate vcc vcc sg13_hv_pmos w=77.5u l=2u ng=8 as=17.6p ad=14.7p ps=101u pd=80.5u $ 0.30 mA
xmbalp vbal ptat_gate vcc vcc sg13_hv_pmos w=77.5u l=2u ng=8 as=17.6p ad=14.7p ps=101u pd=80.5u
xmbufv vbuf vbe_gate vcc vcc sg13_hv_pmos w=58u l=2u ng=6 as=13.9p ad=11.1p ps=79.9u pd=60.1u $ 0.225 mA in both modes, lp holds 4.5 mA in the buffer
xmbufp vbuf ptat_gate vcc vcc sg13_hv_pmos w=58u l=2u ng=6 as=13.9p ad=11.1p ps=79.9u pd=60.1u
xmbufhlv buffer_hl vbe_gate vcc vcc sg13_hv_pmos w=71u l=2u ng=6 as=17.1p ad=13.5p ps=97.9u pd=73.5u $ 0.275 mA more in hl
xmbufhlp buffer_hl ptat_gate vcc vcc sg13_hv_pmos w=71u l=2u ng=6 as=17.1p ad=13.5p ps=97.9u pd=73.5u
xsbuf vbuf lp_buf buffer_hl vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xsbufhold vbuf rc_off buffer_hl vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ keeps hl current until the follower resistance is up
xlkbuf buffer_hl lp_buf gnd gnd sg13_hv_nmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the idle hl copy in lp, so it has a dc path with the reference off

* vlo and vcas from one resistor string
xrlo vcc vlo gnd rppd w=1u l=5.8u $ 1.57 kohm, about 0.44 v
xrcas vlo vcas gnd rppd w=1u l=8.5u $ 2.27 kohm, 0.58 V
xmsink vcas sink_gate gnd gnd sg13_hv_nmos w=75u l=2u ng=4 as=19.9p ad=14.2p ps=115u pd=76.5u $ 150 uA, the core pull-down adds about 106 uA

* rf stack replica
* q3r is a diode whose loop closes through vb_fb, so vb_cb sits at the stack voltage of its own current.
* the replica runs at 1/13 of the core current in about 20 times the emitter resistance, which makes up
* for its lower current density and for the re of the nx 2 q1
xq1r rep_in rep_in rep_e1 gnd npn13G2 Nx=1
xr1r rep_e1 gnd gnd rppd w=1u l=3.25u $ 900 ohm, 2.64 and 1.30 mA in the core at tt
xq3r vb_cb vb_fb rep_e3 gnd npn13G2 Nx=1
xr3r rep_e3 rep_in gnd rppd w=1u l=3.05u $ 850 ohm

* vb_cb feed
* the feed also carries the core's 20 kohm pull-down, whose current is mostly two vbe over a resistor.
* that part comes from the vbe/r gate alone, so the replica current keeps the law of the other outputs
xmfeedv vb_cb vbe_gate vcc vcc sg13_hv_pmos w=67.6u l=2u ng=8 as=15.4p ad=12.9p ps=88.3u pd=70.7u $ lp share and the pull-down
xmfeedp vb_cb ptat_gate vcc vcc sg13_hv_pmos w=39.2u l=2u ng=4 as=10.4p ad=7.45p ps=61u pd=40.8u
xmfeedhlv feed_hl vbe_gate vcc vcc sg13_hv_pmos w=23.2u l=2u ng=4 as=6.15p ad=4.41p ps=37.7u pd=24.7u $ hl share
xmfeedhlp feed_hl ptat_gate vcc vcc sg13_hv_pmos w=25.4u l=2u ng=4 as=6.73p ad=4.83p ps=41.1u pd=26.9u
xsfeedmode vb_cb lp_buf feed_hl vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsfeedhold vb_cb rc_off feed_hl vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ keeps hl current until rc is up
xlkfeed feed_hl lp_buf gnd gnd sg13_hv_nmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the idle hl share in lp, a few ua against the copy's 50 ua

* rc switch sense
* a small copy of the rc switch with its source at the supply, so the hold above opens with the rc switch
xmrcs rc_on hl_n vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrck rc_on vcc gnd gnd sg13_hv_nmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 3 uA
xmrcn rc_off rc_on gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrcp rc_off rc_on vcc vcc sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the weak pull-up and the cap let the hl share fade out once rc is up, so q3 leaves saturation without a dip in current
xcrc rc_off gnd cap_cmim w=26u l=26u

* rf current sense
* qs never saturates: its cascode gate sits on vb_cb and the comparison is made on the pmos side.
* a saturated hbt here stopped every transient at its first time point
xqs sense_c rep_in sense_e gnd npn13G2 Nx=1
xrs sense_e gnd gnd rppd w=1u l=81u $ 21 kohm, about 15 uA in hl
xmscas sense_p vb_cb sense_c gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp sense_p sense_p vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsm sensed sense_p vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsth sensed sink_gate gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 uA threshold
xmslk sensed vcc gnd gnd sg13_hv_nmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ under 1 ua, a dc path with the reference off
xmslp sensed lp_buf gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lp holds rf_up low, so hl_n needs no series mode switch
xmlown rf_low sensed gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlowp rf_low sensed vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmupn rf_up rf_low gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmupp rf_up rf_low vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rc switch gate
* hl_n rises at once and falls through a few ua sink only with the rf current up,
* which the sense allows in hl alone, so rc drops well after the current has risen
xmhlp1 hl_n hl vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lp lifts hl_n at once
xmhlp2 hl_n rf_up vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhln hl_n rf_up hl_sink gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhlk hl_sink vcc gnd gnd sg13_hv_nmos w=0.5u l=50u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ always on, about 3 ua, so hl_sink has a dc path in every state
xchl hl_n vcc cap_cmim w=26u l=26u

.ends bias
