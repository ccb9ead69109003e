.subckt if_buffer outp outn ifout vbuf vbuf_fb hl_n vcc gnd

* follower
* xrlow keeps the follower at its hl vce when lp halves the stack current. its switch shares
* hl_n with the rc switch, and the bias cell holds the hl stack current until hl_n is up
xrlow vcc collector_lp gnd rppd w=20u l=3.46u $ 48.5 ohm, lp only
xmlow collector_lp hl_n vcc vcc sg13_hv_pmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u $ 13 ohm on at tt, 10.5 ohm with xrlow
xrcollector collector_lp follower_collector gnd rppd w=20u l=3.12u $ 44 ohm, 0.55 v off the follower vce at 10 ma with the switch
xcbypass follower_collector gnd cap_cmim w=115u l=115u $ 20 pf, bypass corner 0.16 ghz in hl
xqfollow follower_collector outp follower_emitter gnd npn13G2 Nx=8 $ 10 ma at 1.25 ma per stripe, below the knee
* most of the gain is the ce current developed across this resistor, which lets the ce run with
* 13 ohm of degeneration. a smaller value costs im3 and adds capacitance on outn.
xremitter follower_emitter drive gnd rppd w=20u l=2.56u $ 37 ohm, follower output resistance

* cascoded common emitter
xqcascode drive cascode_base cascode_emitter gnd npn13G2 Nx=8 $ takes the output swing
xqce cascode_emitter ce_base ce_emitter gnd npn13G2 Nx=8 $ 20:1 mirror of vbuf
xrdegen ce_emitter gnd gnd rppd w=40u l=1.71u $ 13 ohm, rppd so that the mirror ratio tracks rref

* input coupling
xccouple outn ce_base cap_cmim w=37u l=37u $ 2 pf against 3 kohm, corner 27 mhz
xrbias vbuf ce_base gnd rppd w=1u l=11.3u $ 3 kohm, keeps the load on outn above 2 kohm

* output stack reference
* rcomp drops the reference base current, 1/20 of the ce base current, across 20 times rbias, so
* the base current drop of rbias cancels over beta. vbuf needs its own capacitor to keep the loop stable.
xrcomp vbuf_fb ref_base gnd rppd w=1u l=230u $ 60 kohm, 20 times rbias
xqref vbuf ref_base ref_emitter gnd npn13G2 Nx=1
xrref ref_emitter gnd gnd rppd w=2u l=2.74u $ 390 ohm, sets 10 ma at 0.5 ma in vbuf
xcvbuf vbuf gnd cap_cmim w=80u l=80u $ 10 pf, loop crossover well below the rcomp pole

* cascode base
xrtop vcc cascode_base gnd rppd w=1u l=19u $ 5.0 kohm, base near 0.53 vcc splits the stack vce
xrbottom cascode_base gnd gnd rppd w=1u l=22.4u $ 5.9 kohm
xccascode cascode_base gnd cap_cmim w=58u l=58u $ 5 pf

* output low-pass and dc block
* the quad's common mode at twice the lo is not cancelled by the push-pull pair, so it is filtered here
* the dc block's bottom plate adds about 0.16 pf on the same node as drawn
xcfilter drive gnd cap_cmim w=12.7u l=12.7u $ 0.24 pf, pole near 18 ghz with the output resistance and the load
xcblock drive ifout cap_cmim w=141u l=141u $ 30 pf, 0.1 db into 50 ohm at 0.5 ghz

.ends if_buffer
