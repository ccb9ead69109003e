.subckt lo_balun lo lop lon vbal vcc gnd

* input
xrshunt lo gnd gnd rppd w=4u l=1.5u $ 115 ohm, sets the input near 70 ohm
xcin lo lo_ac cap_cmim w=26u l=26u $ 1 pf dc block
xrseries lo_ac cb_emitter gnd rppd w=2u l=0.81u $ 140 ohm, sets the cb gain equal to the ce side
xcbase lo_ac ce_base cap_cmim w=5.5u l=5.5u $ 45 ff with cshunt and the base divides the ce drive to about 0.6
xcshunt ce_base gnd cap_cmim w=2.9u l=2.9u $ 13 ff, with the drawn base wiring

* reference and mirror
xqref vbal vbal ref_emitter gnd npn13G2 Nx=1 $ 0.3 mA reference diode
xrref ref_emitter gnd gnd rppd w=1u l=3.85u $ 1.07 k against 80 ohm gives 2.8 mA per branch
xcbal vbal gnd cap_cmim w=26u l=26u
xrbase vbal ce_base gnd rppd w=1u l=7.42u $ 2 k

* common emitter branch
xq1 ce_collector ce_base ce_emitter gnd npn13G2 Nx=2 $ 2.8 mA, 1.4 mA per nx near peak ft
xre1 ce_emitter gnd gnd rppd w=4u l=0.96u $ 80 ohm
xq2 ce_out ce_cascode_base ce_collector gnd npn13G2 Nx=2 $ same as q1
xrload1 ce_drop ce_out gnd rppd w=4u l=4.35u $ 300 ohm, pole near the lo with the quad
xrdrop1 vcc ce_drop gnd rppd w=4u l=2.35u $ 170 ohm bypassed, keeps q1 and q2 under 1.4 V
xcdrop1 ce_drop gnd cap_cmim w=26u l=26u
xcout1 ce_out lon cap_cmim w=26u l=26u $ 1 pf against 40 ff of quad

* common base branch
xq5 cb_emitter vbal sink_emitter gnd npn13G2 Nx=2 $ mirror of q1
xre5 sink_emitter gnd gnd rppd w=4u l=0.96u $ same as re1
xq3 cb_collector cb_base cb_emitter gnd npn13G2 Nx=2 $ same as q1
xq4 cb_out cb_cascode_base cb_collector gnd npn13G2 Nx=2 $ same as q1
xrload2 cb_drop cb_out gnd rppd w=4u l=4.35u $ same as rload1
xrdrop2 vcc cb_drop gnd rppd w=4u l=0.65u $ 60 ohm, three devices share the rest
xcdrop2 cb_drop gnd cap_cmim w=26u l=26u
xcout2 cb_out lop cap_cmim w=26u l=26u $ same as cout1

* cascode and base divider
* xmdiv opens the divider when vbal carries no current, which leaves every device off
xrdiv1 vcc cb_cascode_base gnd rppd w=1u l=14.65u
xrdiv2 cb_cascode_base ce_cascode_base gnd rppd w=1u l=4.58u
xrdiv3 ce_cascode_base cb_base gnd rppd w=1u l=3.92u
xrdiv4 cb_base divider_diode gnd rppd w=1u l=14.0u $ 0.25 mA, ten times the base currents
xqdiv divider_diode divider_diode divider_enable gnd npn13G2 Nx=1 $ tracks the branch vbe over temperature
xmdiv divider_enable vbal gnd gnd sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=83u pd=62u $ under 35 mV at 0.25 mA
xccas1 cb_cascode_base gnd cap_cmim w=26u l=26u
xccas2 ce_cascode_base gnd cap_cmim w=26u l=26u
xccb cb_base gnd cap_cmim w=36u l=36u $ 2 pf, the cb base must be a good ac ground

.ends lo_balun
