Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
working concrete cases by hand from the kit's model cards. A second reading of the plan against
the specification added cases R1 and R2. A review of the first landed circuit added cases 10 to
14, and a review of the circuit as first signed off, with a reading of the revised plan, added
cases 15 to 27. Runs of the datasheet's operating conditions added case 28. The table keeps each
failing case, its severity, the fix and the testbench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At 3.6 V and -40 C the tail and Q3/Q4 pass 1.4 V collector-emitter once the LO peak
       (0.12 V) and a -10 dBm RF trough (0.1 V) lift the quad emitter.
     - blocks vce_max
     - Bias currents at about +900 ppm/K referenced to rppd, so every stack voltage is VCC less
       a temperature-flat sum. NPN cascode on each tail, base 0.58 V below vlo.
     - stress bench at every corner at 3.6 V, worst Vce printed per device class: RF stage
       1.31 V, quad 1.34 V, tail 1.02 V at slow_cold (signoff run, extracted core)
   * - 2
     - An NPN follower cannot hold vb_cb (2.27 V) at 3.0 V and -40 C, so the RF current, Rin
       and IIP3 collapse.
     - blocks iip3_hl, bias_stability
     - vb_cb driven by an HV PMOS current source and follower with at least 0.3 V of headroom.
     - stability bench prints the RF branch current and the vb_cb headroom; conversion_hl at
       slow_cold
   * - 3
     - The IF follower sees the RL drop plus its Vbe (about 1.25 V) plus 0.2 V of IF swing.
     - blocks vce_max
     - About 40 ohm of rppd in the follower collector, bypassed below the IF band.
     - stress bench, buffer class: 1.375 V at slow_cold and 3.6 V in the LP record, the worst of
       the circuit (signoff run, extracted core)
   * - 4
     - S11 misses -8 dB in LP at slow_cold once the internal emitter resistance and the DC block's
       reactance are counted.
     - blocks s11_lp
     - Nx 4 RF devices, about 82 ohm external emitter resistors, at least 2 pF DC block. Once
       the DC block's plates were extracted, Q1 and Q2 went to Nx 2 with 69 ohm emitter
       resistors, which takes 8 fF off the input and keeps the branch near 100 ohm.
     - s11_hl and s11_lp at every corner on the extracted core, with rin_ohm at 28 GHz
   * - 5
     - LP gain at 29.5 GHz on the slow corner closes at 3.2 to 3.8 dB by the plan's own terms.
     - blocks gain_lp_29g5
     - RL 400 ohm, load node budget 50 fF, LP buffer at half current, Rc held at its HL value at
       RF by a bypass capacitor in both modes.
     - conversion_lp at slow_cold gave 6.71 dB at 29.5 GHz. quad_switching (26 GHz, 150 mV a
       side) gave a conversion factor of 0.548 (1.29 dB under 2/pi) at tt and 0.598 (0.55 dB)
       at slow_cold. rf_share gave 0.89 of Q3's current into the quad in both modes at tt and
       slow_cold (signoff sim, schematic)
   * - 6
     - The IF buffer cannot give -2 dB and a high IIP3 at 5 mA.
     - blocks iip3_hl
     - 10 mA HL output stack, Nx 8 follower and CE, follower emitter resistor and CE
       degeneration.
     - the model bench's buffer run prints the buffer's own IM3 at -5 dBm per tone at the IF
       port, and iip3_hl runs at every corner
   * - 7
     - A mode change from LP to HL restores Rc within 1 ns while the RF current needs about 12 ns
       to rise, and the supply ramp leaves open bases, so Q3 and Q4 see about 2 V.
     - blocks the 1.4 V rule
     - Rc switch gate ordered and slowed, pull-downs on vb_cb and the cascode base, the bias
       running before VCC passes 2 V.
     - stress bench (1 us ramp to 3.6 V, lp toggled both ways, whole run)
   * - 8
     - Balun common-mode imbalance leaks about -39 dBm of LO to the IF port.
     - minor
     - The model's LO feedthrough includes the balun common-mode term.
     - The leakage bench runs its own LO-only transient without mismatch, with a common-mode
       tone that separates the balun's common-mode path from the drawn quad's residue. The
       model is compared with the LO-only transients of two mismatch samples (finding 19), and
       the transient's LO bin is compared with conversion_hl's in the datasheet
   * - 9
     - The stress bench with a ramp, toggles and two records is far slower than a plain record.
     - minor
     - CPU budget updated.
     - CI time recorded in the README
   * - R1
     - The model's quad is linear in RF current, so switching IM3 is missing and iip3_hl can
       pass while the circuit misses -2 dBm.
     - blocks iip3_hl
     - A quad IM3 term fitted from a two-tone transient of the transistor quad with the real
       balun, and the extracted two-tone make target.
     - The model bench fits the quad's cubic, in phase and in quadrature, from a two-tone
       transient of the extracted quad driven by the transistor balun at each corner and mode.
       ``make two-tone`` runs the extracted circuit, and the datasheet gives both IIP3 figures
   * - R2
     - With lp tied to VCC at power-up a gate that starts at 0 V turns the Rc switch on while the
       bias comes up in LP, so Q3 and Q4 see about 1.95 V.
     - blocks the 1.4 V rule
     - The Rc switch gate follows VCC at power-up and falls only once the HL current is up, so
       LP current never meets the low Rc.
     - stress bench powers up one copy with lp low and one with lp tied to VCC. The RF stage
       stays at or under 1.38 V over the ramp and both toggles at every corner at 3.6 V
   * - 10
     - A two-tone record at 28.0 and 28.5 GHz repeats every 2 ns, so on one period the two IF
       tones and their IM3 products fall in adjacent 0.5 GHz bins, and the spectrum code's
       neighbour test refuses every such record.
     - blocks iip3_hl, iip3_lp
     - Two-tone records span two periods (4 ns, 0.25 GHz bins).
     - The model bench's two-tone runs, the quad fit and ``make two-tone`` take 4 ns records, and
       the IP3 fit's tests use them (synthetic sweep within 0.5 dB, tones in either order, 6 dB
       gain error, truncated and non-coherent records, wrong slope)
   * - 11
     - Once the core is extracted, probes through a MIM's internals and decks that instantiate the
       core's wire loads void their runs, and a multi-emitter HBT drawn as repeated cells loses
       its probe name.
     - blocks iip3_hl, iip3_lp, model_gain
     - Probes use names that survive extraction, block decks carry no wire loads, every
       multi-emitter HBT is drawn as one device.
     - Every deck ran once at tt on the extracted core before the layout key went in, with no
       ngspice error, no transient operating point and no failed gmin step (signoff sim on a
       copy of the configuration with the key). quad_switching and rf_share now take the
       coupling-cap current from HBT currents at the quad emitter node, and the noise and
       quad_switching decks carry no wire loads. Every HBT keeps its schematic name after
       extraction
   * - 12
     - The core's wire-load estimate holds routes that lie outside the drawn core. Dropping all of
       it with the extracted core flatters S11 and the 29.5 GHz gain.
     - blocks s11_lp, gain_lp_29g5
     - The estimate is split, and the routes between blocks stay until the top level is drawn.
     - The estimate held only routes between blocks, so it stays whole as routes_mixer_core
       in the top level, and the core's own wiring comes from its extraction. conversion and S11
       run at every corner on the extracted core with the routes kept (signoff run)
   * - 13
     - A 60/40 PTAT to Vbe/R mix assumed a Vbe slope of -2 mV/K. At the measured slope the
       currents rise at about +1250 ppm/K and Q3 ends near 1.41 V at 3.6 V and -40 C with the LO
       and RF ripple.
     - blocks vce_max
     - The split follows the measured Vbe slope of the bias device.
     - bias_reference gave +891 ppm/K at tt. Stress at slow_cold and 3.6 V gave 1.47 V on the LP
       cascode Q4 in the records, and 1.36 V once the LP part of Rc was raised to put LP at the
       HL collector-emitter voltage (signoff run, schematic)
   * - 14
     - The second LO harmonic reached the IF port at -25.6 dBm (LP, tt, schematic), because the
       push-pull buffer does not cancel the quad's common mode at 52 GHz.
     - serious for the datasheet (the LO-to-IF row is the fundamental)
     - A 0.4 pF shunt capacitor at the buffer output places a pole near 18 GHz. The design aims
       the harmonic under -30 dBm.
     - lo2_ifout_dbm from conversion_hl and conversion_lp: -30.6 to -36.5 dBm over the three
       corners on the extracted core (-34.3 to -38.4 dBm on the schematic core)
   * - 15
     - The input match does not hold over the specification's range: LP S11 is -7.66 dB at ss MOS
       with wcs passives at 85 C, -7.84 dB at ff MOS with wcs at 27 C, and HL -8.30 dB at slow and
       hot, because VT/I rises with temperature and about 47 fF sits behind the pad.
     - blocks s11_lp
     - A fourth corner, slow_hot. The emitter resistors went from 69 to 43 ohm, which raises the
       shunt conductance, and 103 ohm in series with the Q3 and Q4 bases makes the Q3 emitter
       inductive, which cancels about 8 fF. The 2 pF DC block stays (its bottom plate is 18 fF of
       the capacitance). Design target -8.5 dB at every corner and crossing.
     - s11_hl and s11_lp at four corners (the clean-clone .ci/run of commit 48efe9a, extracted core): -9.08 dB (HL, fast_hot) and -9.09 dB (LP, slow_hot); core_match -9.60 dB; -9.01 dB at worst over the crossings (make crossings), with g_in_ms and c_in_ff printed
   * - 16
     - LP gain at 29.5 GHz is 4.48 dB at slow and hot at 3.0 V.
     - blocks gain_lp_29g5 at slow_hot
     - The lower input resistance and RL of 425 ohm raise every gain. Design target 5.5 dB for
       every gain at every corner and crossing.
     - conversion_lp at slow_hot: 5.96 dB at 29.5 GHz (the clean-clone .ci/run of commit 48efe9a); 6.17 dB at worst over the crossings
   * - 17
     - The 1.4 V rule held only up to -10 dBm: at -6 dBm the LP IF follower reached 1.46 V and an
       HL quad device 1.445 V (slow_cold, 3.6 V).
     - blocks vce_max at the inputs the datasheet covers
     - The datasheet states a largest RF input of -5 dBm and the stress bench drives it in both
       modes. The LP follower keeps its HL headroom through a switched collector resistance, and
       vlo gives the quad its room.
     - stress at four corners at 3.6 V and -5 dBm: 1.354 V at worst (slow_cold, IF follower, the clean-clone .ci/run of commit 48efe9a); 1.365 V over the crossings
   * - 18
     - The model's linearity is optimistic and follows the corners wrongly, and its quad carries no
       tail current in the linearity sweeps.
     - serious for iip3 and p1db credibility
     - The quad carries its tails in every run and each pair stops at zero emitter current. Every
       cubic comes from the whole circuit at the fit power with the LO on, on the side worse at the
       IF port, and the division has its own cubic. A compressed tone sets a fifth-order term in
       the division and the buffer. make two-tone runs both modes at tt, slow_hot and slow_cold,
       and make p1db HL at tt and slow_cold.
     - make two-tone and make p1db in the clean clone of commit 48efe9a beside the model bench of
       its .ci/run: the model lies 0.10 to 0.62 dB below the transistors' IIP3 and 0.08 and 0.26 dB
       below their P1dB
   * - 19
     - The leakage bench's 1 dB check of the model against its own LO-only transient cannot fail.
     - serious, a check that cannot fail
     - For seeds 1 and 4, the highest and the lowest model leakage over the 30 samples, the
       leakage bench runs the LO-only transient with the sample's mismatch and fails when the
       model is more than 3 dB away. The deck's DC operating point must first repeat the tail
       currents and output offset of the sample's mismatch deck, so both carry the same draw.
     - the leakage bench at tt (the clean-clone .ci/run of commit 48efe9a): seed 1 -1.35 dB, seed 4 +0.31 dB
   * - 20
     - The buffer's vbuf reference loop is never opened by the stability bench.
     - gap in a row that the specification names
     - The vbuf loop comes out as a port pair of canalmixer_open and the stability bench opens it
       in both modes. Design target 55 deg.
     - stability at four corners: vbuf loop 86.4 to 92.9 deg, pm_deg 68.7 deg at worst (the clean-clone .ci/run of commit 48efe9a)
   * - 21
     - The drawn quad's outputs ran on different metals, and the LO at the IF port rose from -69 to
       -55 dBm on extraction.
     - minor
     - outp and outn are routed as mirror images on the same metals with equal lengths, and the
       layout script reads every size from the schematic.
     - drc and lvs of signoff/mixer_core.toml (the clean-clone .ci/run of commit 48efe9a); LO at the IF port -42.1 dBm at tt in HL, set by the base resistors (finding 15), not by the routing
   * - 22
     - The conversion record started after 4 ns while the IF output still drifted. vlo's drop
       carries the vcas pull-down current. Q1 and Q2 comments called them below the knee.
     - serious for the gain figures' accuracy
     - The record starts after 8 ns. Comments follow the sizes.
     - conversion_hl at slow_hot with an 8 ns and a 24 ns settle: 0.009 dB apart at 26.5 GHz (Design notes, Model)
   * - 23
     - An LP power of 62 mW at tt becomes about 70.5 mW at the ss_bcs crossing.
     - margin target wrong
     - The LP buffer stack runs at 4.5 mA, which puts LP at about 56.5 mW at tt.
     - conversion_lp: 56.5 mW at tt (the clean-clone .ci/run of commit 48efe9a); 64.2 mW at the ss_bcs crossing (make crossings)
   * - 24
     - The input budget left out the DC block's series reactance, and the block's plates and route
       use most of 30 fF.
     - blocks the S11 margin and the band
     - As 15: the block stays at 2 pF and the capacitance left is tuned by the Q3 base resistance.
     - as 15
   * - 25
     - A window of 40 to 48 ohm cannot be held, and rin_ohm is the real part of the impedance, not
       the shunt resistance.
     - the budget could not catch a miss
     - The S11 benches and core_match print the shunt conductance and capacitance behind the pad at
       29.5 GHz (g_in_ms, c_in_ff).
     - as 15
   * - 26
     - The follower cannot keep full current while the CE halves, and moving the load drop only
       trades the quad's Vce against the follower's.
     - blocks the largest-input rule
     - 48.5 ohm more follower collector resistance in LP, shorted in HL by an HV PMOS on hl_n,
       and vlo for the quad.
     - as 17
   * - 27
     - Power-down by turning the currents off breaks the 1.4 V rule.
     - blocks the power-down mode as first planned
     - Not built yet: the mode belongs to later work.
     - not built yet
   * - 28
     - A supply ramp under 1 us, a mode change under signal or a -5 dBm input stepped on in LP
       takes an HBT above 1.4 V.
     - datasheet wrong
     - Conditions stated in the datasheet.
     - one-off runs (Design notes, Device stress), no bench
