* canalmixer core: micromixer rf stage, coupling caps, gilbert quad, tails and loads

.subckt mixer_core rf lop lon outp outn vb_cb vlo vtail vcas hl_n vcc gnd

* rf dc block
xcin rf in cap_cmim w=37u l=37u $ 2 pF, -j2.7 ohm at 29.5 GHz

* micromixer input: q1 diode and q3 common base in parallel at the input
xq1 in in e1 gnd npn13G2 Nx=2 $ little junction area on the input, internal re 14 ohm, 0.6 of ikf in hl
xr1 e1 gnd gnd rppd w=4.6u l=0.5u $ 43 ohm, raises the input conductance in lp at 85 C
xq3 c3 b3 e3 gnd npn13G2 Nx=4
xr3 e3 in gnd rppd w=4.6u l=0.5u
* base resistance makes the q3 emitter inductive, which tunes out part of the input capacitance
xrb3 vb_cb b3 gnd rppd w=2u l=0.55u $ 103 ohm

* mirror and its cascode
xq2 c2 in e2 gnd npn13G2 Nx=2
xr2 e2 gnd gnd rppd w=4.6u l=0.5u
xq4 c4 b4 c2 gnd npn13G2 Nx=4 $ keeps q2 near 1.05 V
xrb4 vb_cb b4 gnd rppd w=2u l=0.55u $ matches q3, which keeps c3 and c4 alike at the lo

* collector resistors, lp part shorted in hl
xrc3 vcc3 c3 gnd rppd w=4u l=6.75u $ 456 ohm fixed part, takes the drop that the emitter resistors gave up
xrs3 vcc vcc3 gnd rppd w=2u l=4.85u $ 655 ohm, lp only, lp sits at the hl vce
xms3 vcc3 hl_n vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=220u pd=220u $ about 60 ohm on
xcs3 vcc3 vcc cap_cmim w=20u l=20u $ holds rc at its hl value at rf in both modes
xrc4 vcc4 c4 gnd rppd w=4u l=6.75u
xrs4 vcc vcc4 gnd rppd w=2u l=4.85u
xms4 vcc4 hl_n vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=220u pd=220u
xcs4 vcc4 vcc cap_cmim w=20u l=20u

* coupling to the quad emitters
xcc3 c3 ea cap_cmim w=26u l=26u $ 1 pF, 5.5 ohm at 29.5 GHz
xcc4 c4 eb cap_cmim w=26u l=26u

* quad
xq5 outp lop ea gnd npn13G2 Nx=1 $ fast switching at 0.55 mA
xq6 outn lon ea gnd npn13G2 Nx=1
xq7 outn lop eb gnd npn13G2 Nx=1
xq8 outp lon eb gnd npn13G2 Nx=1
xrbp lop vlo gnd rppd w=1u l=7.4u $ 2 kohm lo bias
xrbn lon vlo gnd rppd w=1u l=7.4u

* loads
xrlp vcc outp gnd rppd w=2u l=3.01u $ 425 ohm, 0.47 V drop, sized for the lp gain at 85 C
xrln vcc outn gnd rppd w=2u l=3.01u

* tails with cascodes
xqca ea vcas ta gnd npn13G2 Nx=1 $ takes the lo lift and rf swing of the quad emitter
xqta ta vtail tae gnd npn13G2 Nx=2 $ 1.1 mA, five times the reference
xrta tae gnd gnd rppd w=4u l=5.6u $ 382 ohm, 0.42 V drop
xqcb eb vcas tb gnd npn13G2 Nx=1
xqtb tb vtail tbe gnd npn13G2 Nx=2
xrtb tbe gnd gnd rppd w=4u l=5.6u
xqref vtail vtail refe gnd npn13G2 Nx=1 $ 0.22 mA from the bias cell
xrref refe gnd gnd rppd w=1u l=7.5u $ 2 kohm, drop matched to the tails

* bias node pull-downs and decoupling
xrpb vb_cb gnd gnd rppd w=1u l=76u $ 20 kohm, holds q3 and q4 off without bias
xcpb vb_cb gnd cap_cmim w=37u l=37u $ 2 pF
xrpc vcas gnd gnd rppd w=1u l=76u $ 20 kohm
xcpc vcas vcc cap_cmim w=26u l=26u
xcpl vlo vcc cap_cmim w=26u l=26u

.ends mixer_core
