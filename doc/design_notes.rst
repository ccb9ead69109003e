Design notes
============

The design
----------

Canalmixer is built from four blocks: the mixer core (micromixer RF stage, coupling capacitors,
quad, tails and loads), the CE/CB LO balun, the CE/CC IF buffer and the bias cell. All four are
drawn, with every part of each active within 20 um of a well or substrate tie (LU.a and LU.b). The
whole circuit runs on the extracted core, LO balun and IF buffer with the bias cell as a schematic,
and the routes between the blocks are estimated wire loads. Every whole-circuit figure in this part
comes from ``signoff run signoff/canalmixer.toml`` in the clean-clone .ci/run of commit d1c30a3, on
that circuit. The crossings and the transistor two-tone and P1dB sweeps were last run on the
core-only extraction (the clean clone of commit 48efe9a and ``make crossings`` at commit fe017c2),
and are named as such where they appear.

Input stage
   Q1 (diode) and Q3 (common base) sit in parallel at the input behind the 2 pF DC block, each
   with a 43 ohm emitter resistor, and Q2 mirrors Q1 under its cascode Q4. Q1 and Q2 are Nx 2,
   which keeps junction capacitance off the input, and run at 0.5 to 0.7 of their knee current
   (ikf 4.5 mA) in HL. Q3 and Q4 are Nx 4. 103 ohm in series with each cascode base makes the
   Q3 emitter look inductive, which cancels part of the capacitance behind the pad. The
   collector resistors are 456 ohm, plus 655 ohm switched in for LP by an HV PMOS on hl_n.

Quad and loads
   The quad runs on its own 1.1 mA tails through 1 pF coupling capacitors, with 425 ohm loads.
   vlo sits about 0.44 V below VCC, which gives the quad its room at the largest RF input.

IF buffer
   The follower on outp and the cascoded CE on outn share one stack of 10 mA in HL and 4.5 mA in
   LP. The follower's collector resistance is 44 ohm plus 48.5 ohm that an HV PMOS on hl_n
   shorts in HL, so the follower keeps its HL headroom in LP.

Bias cell
   A delta-Vbe reference and a Vbe/R branch give currents of about +900 ppm/K, referenced to
   rppd. A 1:13 replica of the RF stack sets vb_cb. The mode pin is decoded by HV CMOS
   inverters, and hl_n orders every mode change so that no collector resistance drops before
   its current has risen.

.. list-table:: Operating point at tt (conversion and stability benches)
   :header-rows: 1

   * - Quantity
     - HL
     - LP
   * - RF branch (Q3) current
     - 2.64 mA
     - 1.30 mA
   * - Quad tail current, each pair
     - 1.1 mA
     - 1.1 mA
   * - IF buffer stack
     - 10 mA
     - 4.5 mA
   * - DC power
     - 86.3 mW
     - 56.5 mW

The design margins over the whole range are every gain at least 5.5 dB, S11 at most -8.5 dB,
the largest collector-emitter voltage at most 1.37 V at the -5 dBm largest input, and every phase
margin at least 55 deg. At the four corners every one holds but the LP gain at 29.5 GHz, which
the drawn balun and buffer took from 5.96 to 5.10 dB at slow_hot. The crossings column is that of
the core-only extraction and has not been rerun on the drawn balun and buffer.

.. list-table:: Design margins (worst of the four corners on the extracted core, balun and buffer; worst of the seven crossings on the core-only extraction)
   :header-rows: 1

   * - Figure
     - Target
     - Four corners
     - Crossings
   * - Every gain, HL
     - at least 5.5 dB
     - 6.75 dB (29.5 GHz, slow_hot)
     - 8.00 dB (29.5 GHz, slow_hot_3v6)
   * - Every gain, LP
     - at least 5.5 dB
     - 5.10 dB (29.5 GHz, slow_hot), missed
     - 6.17 dB (29.5 GHz, slow_hot_3v6)
   * - S11, HL
     - at most -8.5 dB
     - -9.08 dB (fast_hot)
     - -9.01 dB (ss_bcs)
   * - S11, LP
     - at most -8.5 dB
     - -9.09 dB (slow_hot)
     - -9.14 dB (slow_hot_3v6)
   * - S11, core alone (core_match)
     - at most -8.5 dB
     - -9.60 dB (fast_hot)
     - -9.52 dB (ss_bcs)
   * - Largest Vce at 3.6 V and -5 dBm
     - at most 1.37 V
     - 1.355 V (slow_cold, IF follower)
     - 1.365 V (ff_wcs, Q4)
   * - Phase margin (vb_cb, reference and vbuf loops)
     - at least 55 deg
     - 68.7 deg (fast_hot, reference loop)
     - 68.9 deg (fast_hot_3v0)
   * - LP power at 3.3 V and 27 C
     - under 65 mW
     - 56.4 mW (tt)
     - 64.2 mW (ss_bcs)

The LP power at the ss_bcs crossing is 1.14 times its tt figure, because every current follows
rppd.

Linearity, model agreement and leakage are judged on the model, whose cubics come from the whole
circuit at the fit power and whose fifth-order terms come from one compressed tone. The model's
IIP3 is +0.89 dBm in HL and -2.62 dBm in LP at worst (slow_cold), and its P1dB -9.08 dBm.
model_gain is 0.35 dB. The LO at the IF port is -43.3 dBm at worst over 30 samples at tt. On the
core-only extraction the model stayed 0.10 to 0.62 dB below the transistors' own two-tone IIP3 in
both modes at tt, slow_hot and slow_cold, and 0.08 and 0.26 dB below their P1dB at tt and
slow_cold. Those sweeps have not been rerun on the drawn balun and buffer.

Failures and fixes
------------------

Each entry is a failure met while designing a block, with its cause and the fix that was kept,
grouped by block. Figures come from ngspice at the named corner, on the schematic unless the
entry names the extracted core.


Mixer core
~~~~~~~~~~

Input match over the operating range
   The first signed-off core met S11 at its three corners but gave -7.66 dB in LP at ss with wcs
   passives and 85 C, because VT/I of each branch rises with temperature and the input measured
   16.7 mS and 47.9 fF behind the pad there (s11_lp, slow_hot, extracted core of the first
   drawn layout). 18.3 fF of it is the DC block's bottom plate. Three attempts were recorded on
   copies of that extracted netlist with devices changed (ngspice on the signoff run folder of
   s11_lp at slow_hot):

   1. 150 ohm in series with the Q3 base alone cut the capacitance to 39.3 fF, but its real part
      took the conductance to 14.8 mS, so S11 only reached -7.70 dB. Q3 and Q4 at Nx 2 left the
      capacitance at 47.3 fF and lowered the conductance, so the Q3 junctions are not where the
      capacitance sits.
   2. Emitter resistors of 47 ohm with 150 ohm on both cascode bases gave -8.89 dB, but the base
      resistors cost 0.33 dB of LP gain at 29.5 GHz and raised the LO at the IF port from -58.8 to
      -48.5 dBm (conversion_lp, slow_hot).
   3. Emitter resistors of 43 ohm (w=4.6u l=0.5u) with 103 ohm on both bases give -9.10 dB in LP
      at slow_hot and -9.08 dB in HL at fast_hot on the redrawn, extracted core (signoff run),
      with the replica resistors and the HL feed share retuned to hold 2.64 and 1.30 mA at tt.

   A 1 pF DC block would have gained another 0.36 dB, but the 2 pF block is kept for the
   38 GHz band, whose match needs the smaller series reactance.

Emitter resistors shorter than the kit draws
   The 47 ohm resistors were first written as w=4u l=0.45u. The kit's rppd cell draws no body
   shorter than 0.5 um (rule Rppd.e), so LVS found a size mismatch. Every emitter resistor is now
   at l=0.5u, with the width setting the value.

LO at the IF port through the cascode base resistors
   The base resistors let the quad emitters' swing at twice the LO, which reaches c3 and c4
   through the coupling capacitors, move the Q3 and Q4 bases, so the two RF branches draw
   unequal currents at 52 GHz and the quad turns them into LO at the IF port. Without them the
   redrawn core gives -53.4 dBm at tt in HL, with them -42.1 dBm (conversion_hl at tt). Equal
   resistors on both bases keep it 1.5 to 4 dB lower than one on Q3 alone. The leakage row keeps
   about 9 dB of margin.

LP gain at 85 C
   LP at 29.5 GHz gave 4.48 dB at slow_hot (first signed-off circuit). The lower input
   resistance raised it to 5.53 dB, the base resistors took 0.3 dB back, and RL of 430 ohm
   instead of 400 ohm brought it to 6.03 dB (conversion_lp, slow_hot, signoff run, extracted
   core). The quad then sits 33 mV lower and the follower 33 mV higher, which the follower's
   collector resistance takes up. RL is now 425 ohm (w=2u l=3.01u), which gives the follower
   5 mV back (Device stress) and leaves 5.96 dB.

Rc switch too weak
   The first LP switch (HV PMOS, 20 um wide) measured about 320 ohm on at tt, so the
   HL collector resistance came out near 630 ohm and Q3 sat at 0.35 V collector-emitter.
   The HV PMOS has a low transconductance factor, so the switch was widened to 100 um
   (about 60 ohm on) and the fixed part of Rc cut to 355 ohm to keep about 420 ohm in HL.

IF buffer
~~~~~~~~~

Gain and IM3 with the planned degeneration
   With no follower emitter resistor and 3 ohm of CE degeneration the buffer gave -2.5 dB
   and an output IP3 of +12.7 dBm, because the CE current swung from 1.6 to 26 mA at about
   -9 dBm per tone. A 37 ohm follower emitter resistor with 13 ohm of CE degeneration gives
   -1.9 dB and +17.7 dBm at tt in HL.

Output DC block
   15 pF (21 ohm at 0.5 GHz) cost about 0.6 dB at the 0.5 GHz IF into 50 ohm. The block is
   30 pF, which keeps 0.5 GHz within 0.1 dB of mid-band.

Beta-dependent stack current
   The CE base current across its 3 kohm bias resistor dropped about 70 mV, so the stack
   current followed beta. A 60 kohm resistor (20 times the bias resistor) in the reference
   base cancels that drop, and 10 pF on vbuf keeps the reference loop stable.

Mixed resistor types in a mirror
   CE degeneration in rsil (+3100 ppm/K) against an rppd reference (+170 ppm/K) moved the
   20:1 mirror ratio with temperature and corner. Every mirror resistor is rppd, and the
   stack follows vbuf within 0.5 to 3% over the three corners.

Follower headroom at the largest input
   At -5 dBm the follower emitter swings about 0.48 V below its mean, and with the 40 ohm
   collector resistor the follower reached 1.44 V in HL and 1.55 V in LP (stress, slow_cold,
   3.6 V). The collector resistance is now a 39 ohm fixed part in series with 48.5 ohm that an
   HV PMOS on hl_n shorts in HL, about 50 ohm in HL and 88 ohm in LP, and the follower peaks at
   1.31 V in both modes there.

LP power margin
   With the lower input resistance LP drew 58.4 mW at tt, and every current follows rppd, so the
   ss MOS with bcs passives crossing draws about 1.14 times that. The LP buffer stack went from
   5 to 4.5 mA (vbuf share 0.225 mA, HL share 0.275 mA, so HL keeps 10 mA), which gives 56.5 mW
   at tt and costs 0.06 dB of LP gain at 29.5 GHz (conversion_lp, signoff run).

Stack current raced hl_n on a mode change
   The HL share of vbuf was switched by lp_buf alone, so from HL to LP vbuf fell only 1.7 ns
   after hl_n had opened the switches, both from one edge. A second switch on rc_off beside the
   mode switch holds the share until the Rc switch sense has opened, and vbuf now falls 0.55 us
   after hl_n (stress ramp, slow_cold, 3.6 V). The added gate on hl_n slows its fall, which
   stretches the 1 us start-up at slow_cold from 0.51 to 0.71 us.

LO balun
~~~~~~~~

Bias divider on with the bias cell idle
   The cascode and base divider returned straight to ground and drew 0.25 mA at tt with no
   vbal current, holding the cascode bases up. It now returns through a 60 um HV NMOS gated
   from vbal, which drops 13 to 33 mV when on and leaves the block under 5 uA when vbal is idle.

LO swing short at slow_cold
   The first cut gave 159 and 161 mV per side at slow_cold. The output nodes are set by about
   55 fF plus device capacitance, so a larger load or 10% more current only cost headroom at
   -40 C. The drive was raised instead (CB series resistor 160 to 140 ohm, CE shunt capacitor
   24 to 16 fF), which gives 176 mV per side, matched within 0.03 dB (block testbench,
   schematic, slow_cold).

CE cascode headroom at slow_cold
   Q2 fell to 0.38 V collector-emitter at the LO trough. The supply drop resistors went from
   195 to 170 ohm (CE) and 80 to 60 ohm (CB), which keeps Q2 at 0.45 V and Q4 at 0.51 V at
   slow_cold while fast_hot stays at 1.31 V.

Bias cell
~~~~~~~~~

The reference is a Brokaw-style pair (Nx 1 and Nx 8 on one base node, 2.7 kohm rppd) whose
collectors are held equal by a 1:1 HV PMOS mirror with NMOS cascodes, so the pair carries a
fixed current ratio and a PTAT current. An NMOS follower drives the base node and a 39 kohm
rppd resistor, which makes the Vbe/R share in a branch of its own. Every output sums one PMOS
copy of the Vbe/R gate and one of the PTAT gate, split about half and half from the measured
Vbe slope of -1.03 mV/K. vb_cb comes from a diode-connected 1:16 replica of Q1 and Q3, fed so
that the core's 20 kohm pull-down share comes from the Vbe/R gate alone. The Rc switch gate
(hl_n) rises at once and falls through a sink of about 3 uA only once a sense copy of the
replica current is above its threshold, which LP holds off. The cell draws 1.74 mA in HL and 1.37 mA in LP at
tt. The reference delivers 213.6, 227.6 and 238.9 uA into the tail diode at -40, 27 and 85 C,
which is +891 ppm/K (bias_reference at tt, schematic).

Reference temperature coefficient
   The first reference placed the Vbe/R resistor on the diode node of the delta-Vbe cell, so the
   Vbe/R share was taken from the diode current and the output rose at about +5700 ppm/K. The
   Vbe/R share now has its own follower branch.

Start-up sensed its own kick
   With the start-up sense on the PTAT mirror the sense saw the kick's own current, and a 1 us
   ramp gave a train of short kicks that started the reference near 2.7 V. With the sense on
   the summed mirror the follower could run the Vbe/R resistor while the pair stayed off. The
   sense now watches the pair's base node, and the kick pulls the mirror gate, so gmin leakage
   helps the start. The startup bench settles in 0.51 us at worst (1 us ramp, slow_cold) and
   within the ramp on a 100 us ramp.

Operating point lost in gmin stepping
   A closed PMOS loop on vb_cb added a large jump when the reference came on, and dynamic gmin
   stepping stalled near 1e-6 S. A diode-connected replica replaces that loop, and every bench
   of the last signoff run reached a DC solution without a failed gmin step.

Saturated HBTs stopped every transient
   The RF current sense sank its current into a comparator node that fell to about 0.2 V, so
   the sense HBT saturated, and every HL transient stopped at its first time point with the
   operating point converged. The sense cascode gate now sits on vb_cb, which leaves at most
   0.15 V forward on the base-collector junction at the three corners, and the comparison is
   made on the PMOS side, where the comparator swings rail to rail.

Mode ordering
   The HL share of the vb_cb feed first opened at hl_n of about 1.2 V, long before the Rc
   switch, which put Q3 at 1.63 V. A small copy of the Rc switch at the supply now drives it,
   and a slow rise on its gate lets the share fade out after HL to LP, which had dipped the
   branch to 1.15 mA with Q3 at 1.52 V.

Switched nodes floating while the reference was off
   Four nodes hung between devices that were all off while the reference was off (before the
   kick, or in LP): the HL buffer copy (buffer_hl) and the HL feed share (feed_hl) behind their
   open mode switches, and the two inner nodes of the three-high hl_n sink stack (hl, rf_up,
   and a sink_gate mirror). The comparator node of the RF sense was a fifth: its PMOS copy and
   its sink_gate threshold are both off with no current. The two HL copies now park on weak
   NMOS devices gated by lp_buf (w 0.5 um, l 50 um). LP now holds the sense low with its own
   NMOS, so rf_up already means "HL and current up" and hl_n needs a single series switch,
   whose source sits on an always-on 0.5/50 um NMOS (about 3 uA) instead of the sink_gate
   mirror. The sense node has an always-on 0.5/200 um NMOS under 1 uA beside its 8 uA
   threshold. conversion_hl, conversion_lp, startup and stability at tt then gave 8.98 dB,
   86.5 mW, 58.4 mW, 0.51 us and 70.9 deg, the figures of the signoff run before the change
   (signoff sim, schematic).

Mirror gates lagged a fast ramp
   With 4 um mirror lengths vtail was still 0.86 V at VCC = 2.0 V on a 1 us ramp, and vb_cb
   collapsed when its pull-up released, which took the LP cascode Q4 to 2.03 V. Every mirror is
   now 2 um long, and vb_cb follows the supply until the reference runs, so the RF stack
   conducts from about two Vbe on the ramp.

RF branch spread over corners
   The RF branch is 2.23, 2.65 and 3.15 mA in HL and 1.11, 1.31 and 1.56 mA in LP at slow_cold,
   tt and fast_hot (stability bench). The rppd corner and the +900 ppm/K law set the spread.
   Every I·R drop still cancels, and every gain and S11 row holds.

Operating point
~~~~~~~~~~~~~~~

ngspice reports that the temperature limiting function of the HBT model received NaN at the
start of most whole-circuit runs. With the parked HL copies the startup deck's DC operating
point failed at fast_hot (1 us ramp) after dynamic gmin, true gmin and source stepping, and
every node went to NaN, while the same circuit with other collector resistor values
converged. Both KLU and a junction gmin of 1e-10 S (ten times the default) solved it. The
configuration now sets gmin=1e-10 for every simulation, because KLU breaks .noise. The leak is
0.36 nA a junction at 3.6 V, against the 4 uA of the smallest start-up current. With it every
bench of the signoff run reached a DC solution without a failed gmin step.

With the drawn LO balun and IF buffer the DC solution failed again. At commit e784641 the stress
deck found none at slow_cold and 3.6 V, where dynamic gmin, true gmin and source stepping all
failed, and the noise deck none at fast_hot. Operating points of the stress deck's circuit showed
the cause. The bias cell's mode decode, start-up and RF-current sense are chains of CMOS inverters,
and from Newton's first guess they settle in no consistent state. Raising the iteration limit to
500 or the gmin and source steps to 40 did not help. A nodeset of every node of a run solved at
slow_cold and 3.0 V solved slow_cold at 3.6 V in plain Newton iterations, but it failed at
fast_hot and at tt and 3.6 V, because it carries one corner's Vbe and supply. cells/canalmixer.sp
now sets only the ten logic nodes, to 0 V or VCC as the bench's mode gives them (lp_start), with
the start-up done. With those levels the op solved at tt at 3.3 and 3.6 V, at slow_cold and
slow_hot at 3.0 and 3.6 V and at fast_hot, in both modes, after dynamic gmin stepping. The levels
of the other mode also solved every case, and the start-up nodes alone left slow_cold at 3.6 V in
HL unsolved. In the clean-clone run of commit d1c30a3 no bench needed a failed gmin step, a source
step or another gmin.

Device stress
~~~~~~~~~~~~~

Two mixers in one stress deck
   The stress deck held one mixer with lp low and one with lp tied to VCC, and took both through
   one DC solution for the records. At -5 dBm that solution failed at fast_hot after every
   stepping method (gmin 1e-10), and a version that powered one copy at a time failed at tt
   and slow_cold instead. The deck now has one mixer and runs four analyses: a record in each
   mode from its own DC solution, then the 1 us ramp with lp toggled and the ramp with lp tied
   to VCC, which start from zero with uic. Every run of the signoff configuration reaches its
   DC solution.

Follower at the largest input
   With -5 dBm and the 39 ohm fixed collector resistor the follower peaked at 1.374 V in the HL
   record and 1.376 V in the LP to HL toggle at slow_cold and 3.6 V (stress, extracted core). At
   44 ohm it gave 1.366 V there, but 1.3704 V at 3.6 V and -40 C with typical devices, a short
   spike about 4 ns after lp falls (crossing run). At 46 and 47 ohm the peak fell to 1.362 V, but
   every HL bench at fast_hot lost its DC solution after all stepping methods. The follower
   keeps 44 ohm, and RL at 425 ohm instead of 430 ohm lowers the follower's base by 5 mV, which
   gives 1.361 V at the crossing with every fast_hot run converged.

RF stage and buffer in the records (first attempt)
   The power-up with lp low and with lp tied to VCC and both mode changes stay at or under
   1.38 V. With the LO at 0 dBm and the -10 dBm tone on, the LP cascode Q4 reached 1.41 V at tt
   and 1.47 V at slow_cold, and the IF follower 1.43 V at slow_cold (signoff run, schematic).

RF stage and buffer in the records (second attempt)
   A DC deck showed that the whole 0.6 V of supply lands on Q3 and Q4, and that LP sat 0.07 V
   above HL because its Rc drop was smaller. The records add 0.11 to 0.12 V to the mean of Q3
   and Q4, and 0.26 V to the follower, whose emitter follows the IF swing. The LP part of Rc
   went from 580 to 655 ohm, which puts LP at the HL collector-emitter voltage, the fixed part
   from 355 to 370 ohm, and the follower collector resistor from 30 to 40 ohm. The worst was
   then 1.380 V on the IF follower at slow_cold (LP), with the RF stage at 1.359 V and the
   balun at 1.371 V (stress, signoff run, schematic). On the extracted core, with the input
   change below, the worst is 1.375 V on the IF follower and 1.31 V on the RF stage (table). At 3.0 V and slow_cold, Q3 sits at 0.66 V in HL
   and 0.67 V in LP, and the worst gains are 7.83 dB (HL) and 6.74 dB (LP) at 29.5 GHz.

Q3 stack drop at 3.6 V and -40 C
   Q3 sees VCC less the Rc drop, the Q1 Vbe and both emitter resistor drops. At slow_cold the
   RF branch is 2.23 mA in HL and 1.11 mA in LP. With the first Rc (about 420 ohm in HL and
   1 kohm in LP) Q3 sat at 1.28 V in HL and 1.35 V in LP before any ripple, and the records add
   0.11 V. With about 435 ohm and 1.09 kohm it sits at 1.24 and 1.23 V (record means at
   slow_cold and 3.6 V, schematic), and the Vbe of Q1 and Q3 at 2.2 mA and -40 C takes about
   0.92 V each.

Second LO harmonic at the IF port
   The quad's emitters move at twice the LO, and the common-mode current that follows reaches
   the IF port because the follower and the common-emitter half of the buffer do not cancel at
   52 GHz. The first circuit gave -25.6 dBm (LP, tt). A 0.4 pF shunt capacitor at the buffer
   output forms a pole near 18 GHz with the output resistance and the load, which gave -37.2 dBm
   (LP) and -36.0 dBm (HL) at tt and -34.3 dBm (HL) at fast_hot (conversion benches,
   schematic). It cost 0.26 dB at 29.5 GHz (LP, tt, with the previous bias cell).
   On the extracted core the harmonic rises to -30.6 dBm (HL, fast_hot), 0.6 dB inside the
   -30 dBm aim, because the drawn quad is less balanced (signoff run, extracted core).

Low-power DC power
   The first circuit drew 68.0 mW in LP at tt with the old bias cell, which ran its outputs high
   and took 2.5 mA itself. The new cell takes 1.37 mA in LP, and conversion_lp gives 58.4 mW at
   tt with 1.31 mA in the RF branch.

Quad at the largest input
   At -5 dBm the quad outputs rise almost to VCC while the emitter of the starved pair stays
   one Vbe below vlo, so the quad reached 1.55 V with vlo 0.64 V below VCC (stress, slow_cold,
   3.6 V). A 1.57 kohm xrlo puts vlo 0.44 V below VCC, and the quad peaks at 1.36 V. At 3.0 V
   and -40 C the LO reaches 0.28 V peak at each quad base, and the base-collector junction is
   then forward biased by up to 0.36 V against 0.19 V before, so no single vlo drop meets both
   the 1.37 V and the 0.1 V aim. The tail follows vcas up and peaks at 1.21 V there.

Operating point with xrlo at 5.86 um
   The stability bench lost its DC solution at fast_hot with xrlo at 5.86 and 5.9 um (NaN in
   the HBT temperature limiting, then every stepping method failed), while 5.8 and 6.0 um
   converged. 5.8 um is kept, and every bench run since reached a DC solution.

RF stage at the largest input
   With -5 dBm in HL, Q4 reached 1.44 V at slow_cold and 3.6 V on the schematic core, and the vlo
   change left it there. On the extracted core the collector resistors took back the drop that
   the 43 ohm emitter resistors gave up (Rc fixed part 456 ohm), and Q4 peaks at 1.35 V there
   (stress, signoff run, extracted core).

Fast supply ramps, input steps and mode changes under signal
   No bench runs these cases. One-off copies of the stress and startup decks (signoff sim on commit
   10ee01e, extracted core, balun and buffer, bias schematic, 3.6 V) gave the following. A 300 ns
   supply ramp at fast_hot with the RF and LO off took Q4 to 1.78 V with lp low and Q3 to 1.63 V
   with lp tied to VCC, and a 20 ns ramp took Q4 to 3.39 V and the tail, cascode, balun and buffer
   devices to 1.78 to 2.54 V (1.17 V on a 1 us ramp). At the 1.78 V peak c4 followed VCC at 2.22 V
   through Rc and xcs4, while vb_cb, held up only by xmvbup, had fallen from 1.62 to 0.99 V once
   running rose, so Q4 held the supply at 1.9 uA. At slow_cold, with the LO at 0 dBm and -5 dBm at
   26.5 GHz, a change from LP to HL (lp from VCC to 0 V in 10 ns through 1 kohm) took the IF
   follower to 1.50 V (1.55 V at 28.0 GHz), and the tone switched on in 0.5 or 2 ns in LP took it to
   1.45 V. Switched on over 20 ns, the tone left every HBT at or under 1.36 V at slow_cold,
   fast_hot, slow_hot and tt at -40 C, and in HL a 0.5 ns step gave 1.37 V at slow_cold. After a 1
   us ramp to 3.0 V at slow_hot in HL, Q3 sat at 0.18 V 1 us after the ramp, with its current
   already within 2.5 % of its end value, and passed 0.5 V 1.9 us after it (0.56 V settled). The
   specification calls lp a static pin and sets neither a supply ramp nor an input envelope, so the
   circuit is kept and the datasheet states a ramp of 1 us or longer, a mode change with no RF input
   and an input that rises over 20 ns or longer.

Mismatch
~~~~~~~~

The offsets bench takes the whole circuit in HL with the LO off to a DC operating point, sweeps a
differential current into the quad bases to find the lop minus lon voltage that balances each
switching pair, and drives the LO input in a small-signal analysis at 26 GHz. The figures are from
the schematic, run as ``signoff sim signoff/canalmixer.toml offsets --corner tt --samples 30``
(seeds 1 to 30 at tt, with HBT, rppd, MIM and MOS mismatch). Worst is the sample of largest
magnitude, the highest for balun_cm_db and the lowest for tail_ma.

.. list-table:: DC mismatch over 30 samples (offsets, schematic, tt)
   :header-rows: 1

   * - Figure
     - Unit
     - Nominal
     - Mean
     - Sigma
     - Worst
   * - tail_mismatch_pct
     - %
     - 0.00
     - 0.02
     - 1.80
     - 4.65
   * - quad_offset_mv
     - mV
     - 0.07
     - 0.21
     - 7.58
     - 17.19
   * - pair_a_offset_mv
     - mV
     - 0.04
     - 1.30
     - 6.24
     - 17.28
   * - pair_b_offset_mv
     - mV
     - -0.04
     - 1.10
     - 6.14
     - 12.50
   * - out_offset_mv
     - mV
     - -7.0
     - -7.8
     - 37.4
     - 73.4
   * - balun_dc_mv
     - mV
     - 0.00
     - 0.08
     - 0.32
     - 0.70
   * - balun_cm_db
     - dB
     - -54.8
     - -43.4
     - 5.4
     - -35.9
   * - balun_amp_db
     - dB
     - -0.06
     - -0.09
     - 0.27
     - -0.54
   * - balun_phase_deg
     - deg
     - -0.17
     - 0.10
     - 0.98
     - 2.46
   * - tail_ma
     - mA
     - 1.107
     - 1.106
     - 0.034
     - 1.025

With equal tails the quad output does not follow lop minus lon, so quad_offset_mv is the difference
of the two pair offsets, which is the part that reaches the output. Runs with one device type's
mismatch at a time show that the HBT draws set the pair offsets and most of the tail mismatch, that
rppd adds about 0.5 % of tail mismatch, and that MIM mismatch moves only the 26 GHz balun figures.
The Canalmixer architecture (LO drive and leakage) expects about -45 dBm of LO at the IF port from
tail mismatch for the worst of 30 samples. That row needs the model, which does not exist yet, so no
leakage figure is given here.

The kit's resistor mismatch library draws the number of standard deviations for rsh, w and l of
rppd, rhigh and rsil as gauss(1, 1, ...), which in ngspice has a mean of one rather than zero
(read from the kit's model file). Every resistor in a mismatch sample therefore sits about one
of its own sigmas high on average: the 4 by 5.6 um tail resistor averaged 381.3 ohm over the
30 samples against 380.4 ohm nominal. Two equal resistors move together, so the pair figures above are not biased by it, but
the mean of a figure that compares resistors of different sizes is. The HBT mismatch in the kit
scales the emitter area by a 10 % sigma that does not depend on Nx, so a larger HBT does not
match better in simulation.

Layout
~~~~~~

The core is drawn from the kit's PCells by its layout script (``make layout``). Every HBT is a
single npn13G2 PCell at its schematic Nx, so its name survives extraction, and the PCell passed
the kit's DRC deck at Nx 1, 2 and 4. The script takes every device size from cells/mixer_core.sp
and places each device and wire from the extents of the cells it has drawn. The loads and the
fixed collector resistors are parallel rppd stripes in the orders n p n p and 3 4 4 3, which LVS
merges, and outp and outn are mirror images on Metal2 and Metal3 with equal lengths. The
figures below come from the extracted core (Magic, capacitance only) in the core_match bench, run
by ``signoff run signoff/mixer_core.toml`` and ``signoff sim signoff/mixer_core.toml core_match
--corner C``.

HV PMOS without gate contacts or well tap
   The kit's HV PMOS PCell at ng 10 leaves its ten gates apart and its NWell untapped, and the
   kit deck reported LU.a (P+ Activ more than 20 um from an NWell tie) on the device alone
   (DRC of the PCell by itself). The script joins the gates with a contacted poly bar below
   the device and puts a 1 um ntap1 on the outer side, tied to the source bar.

Resistor stripes too close
   With 0.8 um between stripes the salicide blocks of neighbouring rppd stripes were 0.40 um
   apart, under the 0.42 um of Sal.b (``signoff run signoff/mixer_core.toml --only drc,lvs``,
   first layout). The stripes are now 1 um apart.

Metal2 beside the emitter strips
   Metal2 bars over the kit's base and collector strips sat 0.235 um from the emitter's Metal2,
   and M2.e asks for 0.24 um beside lines wider than 0.195 um over runs longer than 1 um. The bars
   are now 0.23 um wide. A quad collector jog that came 0.16 um from an emitter strip (M2.b) now
   ends on its bar, and lone via-stack pads, under the 0.144 um² minimum area of Metal2 to
   Metal4, are grown to 0.15 um².

Links placed for Nx 4
   When Q1 and Q2 went to Nx 2, LVS found the Q2 collector and both emitter resistor links
   open, because the script placed their via stacks at fixed x positions on the Nx 4 devices.
   The stacks now sit a fixed distance inside each device's own end.

Input match of the extracted core
   The first layout gave -7.63, -7.38 and -7.90 dB (LP, the worse mode) at tt, slow_cold and
   fast_hot, against -10.62, -10.28 and -10.95 dB for the schematic core in the same bench. The
   input node carried 30 fF of extracted capacitance, of which 21 fF went to ground, mostly
   through the DC block's Metal5 bottom plate, and 3.6 and 2.1 fF went to e1 and e2 through
   Metal2 bars beside the Q1 and Q2 emitter strips. The input now runs in Metal1, with the Q1
   collector and base joined at their inner end and R3 beside it, so that the longer run is on
   e3. That gave -7.55 dB at slow_cold. Moving Cpb 10 um away from the DC block removed 1.6 fF
   of plate-edge coupling onto rf and gave the figures in the table below.

   The DC block's own parasitics, 15.4 fF of bottom plate on in and 4.8 fF of top-plate fringe
   on rf, take the schematic core from -10.28 to -8.19 dB at slow_cold with no other wiring
   added. The layout alone therefore could not meet core_s11 at slow_cold and tt. Turning the DC block over moves the same capacitance onto the pad and gains
   0.04 dB. A 26 um DC block would gain about 0.3 dB.
   With Q1 and Q2 at Nx 2 and 69 ohm emitter resistors (see the extracted core below) the
   core alone gives the figures in the table.

Two operating points in one deck
   With an HL and an LP copy of core and bias in one deck, gmin stepping and source stepping
   failed at fast_hot and ngspice fell back to a transient operating point. Each mode alone
   converged, so the bench now runs the modes in turn with alterparam, each from its own DC
   solution. No run of the last signoff has a transient operating point or a failed stepping,
   and Q3 carries 2.23, 2.65 and 3.15 mA in HL and 1.11, 1.31 and 1.56 mA in LP at slow_cold,
   tt and fast_hot.

.. list-table:: Input match of the first drawn core alone, Q1 and Q2 at Nx 2 (core_match, ``signoff run signoff/mixer_core.toml``)
   :header-rows: 1

   * - Corner
     - HL (dB)
     - LP (dB)
     - core_s11 (dB, limit -8)
   * - tt
     - -9.36
     - -8.93
     - -8.93
   * - slow_cold
     - -9.17
     - -8.72
     - -8.72
   * - fast_hot
     - -9.40
     - -9.11
     - -9.11

The first drawn core measured 15,639 um² (mixer_core.area_um2, bounding box), most of it in the eight
MIM capacitors.

Extracted core in the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the layout key in signoff/canalmixer.toml every whole-circuit bench runs on the extracted
core, and the routes between blocks stay as estimates. Against the schematic core the gains
fall by 1.1 to 1.6 dB, most at 29.5 GHz, because the quad emitters carry about 20 fF of wiring
each and c3 and c4 about 13 fF. With the input change below the worst gain is 5.77 dB (LP,
29.5 GHz, slow_cold). The LO at the IF port rises from -69.0 to -55.4 dBm (HL, tt) and the
second LO harmonic reaches -30.6 dBm (HL, fast_hot), so the drawn core is less balanced than
the schematic (signoff run, extracted core).

Input match on the extracted core
   With the first drawn core S11 missed -8 dB: -7.51 dB in HL and -7.07 dB in LP at
   slow_cold. The input behind the pad measured 16.3 mS and 54 fF against 16.7 mS and 29 fF
   with the schematic core (LP, slow_cold), so the input match budget's 30 fF beyond the pad
   was exceeded by about 25 fF, 20 fF of it the 2 pF DC block's own plates. The layout could
   not recover it (three attempts above). A deck that swapped single devices showed that Q1
   and Q2 at Nx 4 put about 16 fF of junction and substrate capacitance on the input, half of
   which goes with Nx 2. Q1 and Q2 are now Nx 2 with their internal re of 14 ohm, the three
   emitter resistors 69 ohm instead of 82 ohm, so the branch resistance stays about 100 ohm,
   and the replica resistors follow (1.26 and 1.17 kohm, which holds 2.64 and 1.31 mA at tt).
   The fixed part of Rc went from 370 to 394 ohm to take back the 45 mV that Q3 and Q4 gain.
   The input now measures 17.6 mS and 47 fF (LP, slow_cold), and S11 is -8.01 dB there, the
   worst of both modes and three corners (signoff run, extracted core).

Drawn blocks
~~~~~~~~~~~~

The LO balun, IF buffer and bias cell are drawn by their own layout scripts in the same way as the
core, and each is judged alone by its configuration (signoff/lo_balun.toml,
signoff/if_buffer.toml, signoff/bias.toml). The figures below come from ``signoff run`` and
``signoff sim`` of those configurations and of signoff/canalmixer.toml while the blocks were being
drawn, on the extracted blocks unless an entry names the schematic.

Balun sides unbalanced by the extraction
   The first drawn balun gave 275.0 mV on lop and 259.5 mV on lon at tt, against 413 mV on both
   sides for the schematic. Each output carries about 7.9 fF of coupling-capacitor bottom plate,
   and ce_base gains 3.5 fF of wiring, which lowers the CE drive by 0.5 dB. The CE base shunt went
   from 16 to 13 fF (2.9 um square), which gives 274.6 and 274.6 mV at tt and 238.6 mV at worst
   (slow_hot), with the phase error under 2.7 deg.

IF buffer gain
   The first drawn buffer gave -4.49 dB at slow_hot (LP, 3.5 GHz) against the -3.5 dB of
   buffer_gain, where the schematic gives -3.95 dB. The LP stack runs at half current and, at 3.0 V,
   with its CE and cascode near 0.5 V. The drawing adds 164 fF of DC-block bottom plate on ifout
   and about 36 fF on outn and ce_base, where the CE input already makes outn capacitive (330 - j135
   ohm at 3.5 GHz). The attempts were:

   1. The output filter capacitor went from 0.4 to 0.24 pF, so that with the DC block's bottom
      plate the node keeps the capacitance that sets the second LO harmonic. Kept. The worst figure
      is now -4.19 dB (slow_hot), with -3.62, -3.38 and -3.14 dB at slow_cold, tt and fast_hot.
   2. An HV NMOS (480 um) shorted 6.9 of the CE's 11.4 ohm of degeneration in LP, with a matching
      switch in the reference. The drawn buffer met the row with -2.98 dB at worst, but in
      conversion_lp at slow_hot the second-order product at 4.0 GHz rose to -27.5 dBc of the 3.5 GHz
      tone, and the conversion bench rejects a record whose bin beside a tone lies within 30 dB of
      it. Taken out again.
   3. Smaller switches of 160 and 100 um gave -2.81 and -2.98 dB on the schematic, with the 4.0 GHz
      product at -28.6 and -29.2 dBc. Not kept.
   4. 11.4 ohm of degeneration in both modes with no switch gave -3.47 dB on the schematic (about
      -4.0 dB drawn), with the 4.0 GHz product at -30.6 dBc. Not kept.

   The row stays pending. The undrawn design's 4.0 GHz product was already -31.8 dBc at slow_hot,
   so the LP second-order products leave little room for more LP gain at this current.

Mode changes coupled into the bias mirrors
   With the drawn bias cell in the whole circuit the IF follower reached 1.423 V in the stress
   bench's mode toggle at slow_cold and 3.6 V, against 1.356 V with the bias schematic. The
   channel track of lp_buf ran beside that of ptat_gate with 40.6 fF between them, so every mode
   edge kicked all the output currents at once. The logic tracks now keep to the gnd side of the
   channel, with low-impedance emitter nets between them and the outputs, and the mirror gates sit
   beside vcc. No logic net couples more than 6 fF to an output or 3.4 fF to a mirror gate, and
   vce_max then held at all four corners. Two overlapping lanes of one net placed two merged
   Via3 cuts (V3.a), so overlapping lanes now share one track via.

Substrate tie out of reach in the bias cell
   The bias cell's bottom row had its substrate tie below it alone, and the active of its tallest
   nmos ends 21.9 um above that tie: four parts of N+ Activ lay more than 20 um from every tie
   (LU.b). The kit's KLayout deck passed them, since it flags an N+ Activ shape only when no part
   of it comes within 20 um of a tie. A second tie now runs along the top of the row, and
   ``make latchup`` (layout/check_latchup.py) checks each part of every block's N+ Activ in
   ``make check``. The bias cell's area and its bias_start figure (5.41 us, ``signoff run
   signoff/bias.toml``) did not move.

Drawn bias cell in the whole circuit
   The extraction leaves the body of each rppd stripe as a net held only by capacitance, 31 of
   them in the bias cell. A 1 Tohm shunt on every node took a 1 ns conversion run from 25 to 9.9 s
   with the same time points. With it the whole circuit on four drawn blocks still ran 9.5 s
   against 5.4 s with the bias as a schematic, because the bias extracts as 140 MOS fingers, and the
   model bench took 12.5 minutes a corner. The whole-circuit signoff run took 1377 s, and the
   start-up deck found no DC operating point at tt. The bias cell therefore stays a schematic in
   the whole circuit (with its own wiring estimate) and is signed off alone. Merging its fingers and
   dropping its 12 dummies brought the run to 6.2 s, so fewer, wider fingers are the way back.
   With the bias as a schematic the same 1 Tohm shunt made the fast_hot operating points of
   conversion_hl, stress and the model's RF run fail (a self-heating NaN at the first iteration),
   while each converged without it, so the shunt was not kept.

Operating point of core_match at fast_hot
   When the deck's stand-in for the buffer reference resistor followed the drawn buffer's 2.74 um
   (from 2.741 um), the fast_hot operating point of core_match failed, and at the configured gmin
   of 1e-10 its HL operating point had failed there before. Both came from the bias cell's logic
   (Operating point). With the deck's own nodeset of those nodes, core_match solves at 2.74 um and
   the configured gmin at all four corners with the same S11 (-9.60 dB at fast_hot, signoff sim),
   so the stand-in now follows the drawn buffer and the deck sets no gmin of its own.

Model
~~~~~

The real-number model in model/ is fitted at each corner by the model bench from its own block
runs on the extracted core, and the leakage bench fits the LO terms for each mismatch sample.

Current division taken with the LO off
   The first model took the share of the RF current that reaches the quad from the RF stage
   run, where the LO is off and the quad sits at balance. Its gain came out 1.3 to 1.5 dB above
   the transistors (gain_error_db 1.55 dB at tt) and its quad converted better than an ideal
   tanh pair. With the LO on, the quad takes 0.438 mA of a 0.515 mA balanced share at 28 GHz
   (-20 dBm per tone, HL, tt), because the switching emitter node has a higher impedance than
   two half-on devices. The share is now taken from the quad run with the LO on (0.72 against
   0.85), and gain_error_db fell to 0.16 dB at tt (signoff sim model, extracted core).

Quadrature terms read after the input changed
   The balun's common mode and the LO feedthrough apply a quadrature part through the
   derivative of their input. The first modules took it from a register loaded at the same
   edge as the new input, so the derivative was always zero and the matched model gave -58.7
   dBm of LO at the IF port where its own transistor run gave -55.5 dBm. Each derivative now
   comes from two registered samples, and the two agree within 0.2 dB.

All of the LO at the IF port taken as common mode
   The first leakage bench put all of the LO that the matched circuit shows at the IF port
   down to the balun's common mode, and scaled it with each sample's common mode. Sample 2,
   whose balun common mode is -39.5 dB against -66.6 dB without mismatch, then gave -29.1
   dBm and missed the -30 dBm limit. The LO-only run now adds a 50 uA common-mode tone at 26.5
   GHz into both quad bases, which gives the common-mode path on its own (a 7.5 mV common mode
   gives -52.7 dBm at the IF port). What is left of the LO at the IF port follows the
   differential drive, as a residue of the drawn quad (-55.6 dBm).

Balun common mode at small signal
   The offsets deck gives the balun's common mode from an AC run with the LO off: -57.7 dB
   without mismatch, where the LO-only transient at 0 dBm gives -66.6 dB. Taking the sample's
   small-signal figure as it is would put the common-mode term about 9 dB high. The bench runs
   the offsets deck once more without mismatch and adds only the change under mismatch to the
   transient's common mode. Sample 2 then gives -51.0 dBm, with the common mode at -41.1 dB
   (signoff sim leakage, two samples, tt, extracted core).

Quad product beside settling leakage
   At -25 dBm per tone in LP the quad's IM3 current at 1.5 GHz stood only 5 dB above the next
   bin (-134 against -139 dB re 1 A at tt), which the record's settling leaks into, so the
   fitted cubic could be off by half. LP is now fitted at -22 dBm, and each product used in a
   fit must stand 20 dB above both its neighbour bins, or the bench stops. At -22 dBm with a
   4 ns settle the margin was still 9 dB, and the first clean-clone run stopped on it at every
   corner. With a 12 ns settle the neighbour bins fall to -173 dB and the product stands 44 dB
   clear (-129 dB, 2 dB below the 4 ns figure), so the quad run settles for 12 ns.

Operating point of one mismatch sample
   In the first clean-clone run the offsets deck of leakage sample 5 found no operating point:
   gmin stepping and source stepping both failed, with a singular matrix at the bulk of a balun
   bias NMOS. With gmin at 1e-12 instead of 1e-10 the same deck converges, and its tails carry
   1.035 mA, so the reference is on. The leakage bench runs a sample once more at gmin=1e-12 when
   its operating point fails, accepts it only through the deck's own check of the tail current,
   and prints offsets_gmin_retry.

IF drift in the extracted two-tone run
   With a 4 ns settle the IF output of ``make two-tone`` still drifted by about 1.75 mV
   between the two halves of its 4 ns record, as the circuit settles after the LO ramps in.
   The drift leaked into the bins beside the IM3 products at about -60 dBm, so the fit took
   every product up to -10 dBm per tone as floor and found no three usable powers. The deck
   settles for 12 ns, which leaves those bins at -87 to -89 dBm. A 16 ns settle, a 0.25 ps
   step or reltol=1e-5 did not lower them further (make two-tone, extracted core, HL, tt).

A reused deck's own supply
   The model bench reuses the conversion deck, which sets .param vdd=3.3 after the corner's
   header. At slow_cold and fast_hot that would have run the transistors at 3.3 V. Reused decks
   now lose their own supply line, and the corner's header sets it.

Conversion record settle
   The conversion record started after 4 ns while the IF side still drifted as the LO shifted
   the bias. On the first signed-off circuit (conversion_hl at slow_hot, copies of the signoff
   run deck with a longer settle) the 26.5 GHz gain fell from 7.865 dB after 4 ns to 7.808,
   7.797 and 7.799 dB after 8, 12 and 24 ns, and the other tones moved by under 0.02 dB. The
   record now starts after 8 ns. On the final circuit the same check gives 9.891 dB after 8 ns
   against 9.882 dB after 24 ns at 26.5 GHz, and the 28.0 and 29.5 GHz gains agree within
   0.002 dB.

Operating points of the mismatch samples
   With the redrawn core, four of the 30 offsets decks found no DC solution at gmin=1e-10, and
   two of them none at 1e-12 either. Which gmin converges changes from sample to sample (the
   whole configuration at 1e-9 lost the start-up and stability runs at fast_hot instead), so
   the leakage bench tries 1e-12, 1e-9, 1e-11 and 3e-10 in turn, each from scratch, and accepts
   a sample only through the deck's own tail-current check. The LO-only run accepts a solution
   from true gmin stepping in the same way, through its tail current. The noise bench's frozen
   phases each solve their operating point from scratch, and one failed at fast_hot at 1e-10,
   so that deck set gmin=3e-10 for a time. With the bias logic started at its levels (Operating
   point) every phase solves at the configured 1e-10 at all four corners, and nf_ssb is the same to
   four digits (17.975 dB at slow_hot, signoff sim), so the deck no longer sets its own gmin. No
   sample of the clean-clone run of commit d1c30a3 needed a gmin retry either.


Linearity sweeps without the quad's tails
   The model bench ran its linearity sweeps with both tails at zero, together with the LO
   leakage terms that belong to the leakage bench. A pair could then not cut off once an RF
   peak passed its 1.1 mA tail, and the model's P1dB stood about 2 dB above the transistors' on
   the first signed-off circuit. The quad now carries its tails in every run (the mean pair
   emitter current of the quad run), and each pair's emitter current stops at zero.

Cubics fitted on their own benches
   On this circuit the model gave an IIP3 of +4.22 dBm in HL and -0.44 dBm in LP at tt (the
   clean-clone .ci/run of commit d81a682), where the transistors' two-tone gives +1.91 and -1.95
   dBm (make two-tone, extracted core). The quad run's nodes show where the IM3 arises (HL, tt,
   -20 dBm per tone, upper product): -65.1 dBc in the Q3 and Q4 collector current, -49.8 dBc in
   the current into the quad emitters, -47.6 dBc at the quad collectors and -44.1 dBc at the IF
   port. The division between Rc and the quad emitters, whose resistance follows the pair
   current, sets most of it, and the model held the division linear. The buffer was fitted on
   two IF tones into the load nodes, where it adds less than in the whole circuit, which also
   carries the sum products of the quad at 54 GHz (LP, tt: the buffer lifts the IM3 from -49.5
   dBc at the load nodes to -40.0 dBc at the IF port, where its own two-tone run implies about
   -47 dBc). Every cubic now comes from the quad run, as what a node holds beyond the product
   carried from its input, and the division has its own cubic in phase and in quadrature.

The two sides of the two-tone
   The transistors' upper product (29.0 GHz) stands about 1 dB above the lower one in HL (IIP3
   +1.91 against +2.96 dBm at tt), and the model's sides differ by under 0.3 dB. Fitted on the
   lower product, the model gave +2.73 dBm in HL at tt, 0.8 dB above the transistors' worse
   side. The cubics are now fitted on the side that is worse at the IF port, which gives +1.85
   dBm. The model's quadrature terms are derivatives scaled at 28 GHz, so a product at 29.0 GHz
   is turned by 29/28 more than the fit assumes, and the fitted quadrature is scaled back by
   that ratio.

A buffer quadrature from a derivative
   A quadrature term in the buffer, taken like the RF stage's from a derivative scaled at 2
   GHz, multiplies whatever the load nodes carry at 54 GHz by 27 and mixes it down beside the
   IF products. In the model test with a linear chain and no load pole, a quadrature of 2.0
   read back as -34 on the upper product. The buffer keeps only its in-phase cubic, whose fitted
   quadrature was 5 to 7 % of it (HL and LP, tt).

Compression beyond the cubics
   With the tails and the cubics from the quad run, the model's P1dB was -7.45 dBm at tt and
   -7.92 dBm at slow_cold, where make p1db gives -7.53 and -8.87 dBm on the transistors, so the
   model compressed 0.95 dB later at the worst corner. A run of the quad deck with one -8 dBm
   tone shows the division and the buffer compressing beyond their cubics (slow_cold, HL: 0.45
   dB at the quad emitters and 1.16 dB at the IF port, against 0.07 dB in the Q3 and Q4
   collector current). Three ways of using it were tried (signoff sim model, extracted core):

   - A fifth-order term in the division and in the buffer, the buffer's taken against the load
     voltage: P1dB -7.50 dBm at tt and -8.85 dBm at slow_cold, 0.03 and 0.02 dB above the
     transistors.
   - The buffer's term taken against the quad collector current, so that it also carries the
     load nodes' 0.15 dB: -7.61 and -9.13 dBm, 0.08 and 0.26 dB below the transistors, with the
     IIP3 0.10 to 0.62 dB below theirs in both modes at tt, slow_hot and slow_cold.
   - The cubic's in-phase part fitted together with the fifth-order term, so that the two-tone
     product holds at the fit power: the IIP3 in HL then stood 0.54 dB above the transistors'
     at slow_cold, because the transistors' IM3 keeps a slope of 3 between -26 and -20 dBm.

   The second is kept, so the model is the less linear side at every corner that was compared.

Drift under the low-power products of the transistor two-tone
   After the 12 ns settle the IF port still drifts (0.66 to 0.55 mV over the 4 ns record, HL,
   tt, a time constant of about 10 ns), which put every IM3 product below -18 dBm per tone at
   the record's floor, and the gain compresses from -14 dBm, so no three usable powers were left
   for the fit in HL. Every tone and product repeats within half the record, so the fit now
   takes off a cubic drift fitted to the difference of the two halves, in which the signal
   cancels. HL is then fitted from -26 or -28 dBm. In LP the products below -22 dBm still sit at
   the floor, set by content that neither repeats in 2 ns nor drifts slowly.

Run time
~~~~~~~~

With the drawn balun and buffer the clean-clone .ci/run of commit e784641 took 1428 s on 8 cores,
and its canalmixer configuration alone 1377 s in a later run of commit d37721c. The leakage bench
ran the same three nominal decks (the matched offsets, the LO-only transient and the load) once
for each of its 30 samples, which was about a third of the simulation time. They are now run once
a corner in a folder named by a digest of all that the runs read, and the other samples wait for
it (Corner.shared in benches/blocks.py). The model bench ran its HL runs before its LP runs on two
workers; both modes now share one pool of three, longest run first, and a failed run stops the
others. The clean-clone run of commit d1c30a3 took 1312 s with the same figures at tt, and the
leakage bench then took about 90 s over its 30 samples alone (signoff sim, tt).
