Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix that was kept.
Figures come from schematic simulations with ngspice at the named corner.

Mixer core
----------

Rc switch too weak
   The first LP switch (HV PMOS, 20 um wide) measured about 320 ohm on at tt, so the
   HL collector resistance came out near 630 ohm and Q3 sat at 0.35 V collector-emitter.
   The HV PMOS has a low transconductance factor, so the switch was widened to 100 um
   (about 60 ohm on) and the fixed part of Rc cut to 355 ohm to keep about 420 ohm in HL.

IF buffer
---------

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

LO balun
--------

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
---------

The reference is a delta-Vbe pair (Nx 1 and Nx 8, 2.7 kohm rppd) whose collectors are held
equal by a 1:1 HV PMOS mirror with NMOS cascodes, so the pair carries a fixed current ratio
and a PTAT current. An NMOS follower drives the pair's bases and a 39 kohm rppd resistor to
ground, which makes the Vbe/R share in a branch of its own. The two shares are summed in one
PMOS mirror gate (mirror_gate) from which every output current is copied. A start-up device
feeds ref_gate while a copy of the PTAT current is absent and draws nothing once it flows. The
vb_cb loop compares a 1:16 replica of the RF stack against a PMOS current and drives vb_cb with
an HV PMOS follower. The Rc switch gate (hl_n) rises at once and falls through a 2 uA sink only
in HL and only once a sense copy of the replica current is above its threshold.

Reference temperature coefficient
   The first reference placed the Vbe/R resistor on the diode node of the delta-Vbe cell, so
   the Vbe/R share was taken from the diode current and the log ratio of the two collector
   currents grew with temperature (about +5700 ppm/K, bias cell alone, schematic, tt). The
   Vbe/R share now has its own branch. The tail reference measured 216, 230 and 240 uA at -40,
   27 and 85 C, which is +845 ppm/K (bias_reference, tt, schematic, on an earlier sizing of the
   cell). With the present cell and the node shunt that bench found no operating point at tt.

Saturated HBTs stopped every transient
   With the replica's Q2 cascode gate on ref_gate (1.66 V) the Q2 replica sat at 0.5 V forward
   base-collector, and the RF current sense sank its current into a comparator node that fell
   to 0.2 V. Both HBTs were saturated, and every HL transient stopped at its first time point
   with the op converged. The cascode gate of both devices now sits on vb_cb (base-collector
   near 0 V), and the sense current is mirrored to the PMOS side, where the comparator swings
   rail to rail. conversion_hl then ran at tt with 8.95 dB at 28 GHz.

Start-up injector into the diode node
   A start-up current fed through 20 kohm into the diode node was shunted by the 18 kohm
   Vbe/R resistor, and the instance powered up with lp tied to vcc stayed off. The kick now
   feeds ref_gate and is sensed from the PTAT branch alone. The startup bench settles in
   0.47, 0.76 and 0.24 us at tt, slow_cold and fast_hot on a 1 us ramp, and within the ramp
   on a 100 us ramp, in both modes (signoff run, schematic).

Operating point
---------------

The whole circuit's DC operating point is not reliable yet. ngspice often reports that the
temperature limiting function of the HBT model received NaN, and the same deck then converges
or fails depending on the run folder and on option values that should not matter. Without
self-heating (a kit model copy with selft=0, used for diagnosis only) the same decks converge.
The project keeps the kit's self-heating and sets rshunt=1e9 (1 Gohm from every node to
ground, under 4 nA at 3.6 V). With it, conversion_hl converges by dynamic gmin stepping at tt
and fast_hot and by source stepping at slow_cold, and every S11 run converges. The runs of the
last whole signoff run that still have no DC solution, and so no result, are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Solver path
   * - conversion_lp
     - tt
     - gmin and source stepping fail, transient operating point fails
   * - stability
     - tt
     - the same
   * - noise
     - tt
     - the same
   * - stress (records)
     - tt, fast_hot: dynamic gmin; slow_cold: source stepping
     - converged; currents in the working state
   * - conversion_hl, conversion_lp, s11_hl, s11_lp
     - slow_cold
     - source stepping; RF branch 2.18 mA (HL) and 1.12 mA (LP), the working state

Setting rshunt to 1e8, 1e10, 1e11 or 1e12, or leaving it out, moves the failures to other
benches and corners (six runs tried), which points to a numerical fault rather than a missing
DC path. The solutions found after failed gmin
stepping print their RF branch current, which shows the working state.

Device stress
-------------

The stress bench ramps VCC to 3.6 V in 1 us with one copy at lp low (toggled to LP at 1.5 us
and back at 2.5 us) and one with lp tied to VCC, with a 2 ns step, then takes both copies from
a DC operating point through a 6 ns record with the LO at 0 dBm and a -10 dBm tone at 28 GHz,
with a 0.5 ps step.

.. list-table:: Worst collector-emitter voltage by class (stress, schematic, 3.6 V)
   :header-rows: 1

   * - Class
     - tt ramp
     - tt record
     - slow_cold ramp
     - slow_cold record
     - fast_hot ramp
     - fast_hot record
   * - RF stage
     - 1.82
     - 1.43
     - 1.89
     - 1.45
     - 1.72
     - 1.42
   * - quad
     - 1.13
     - 1.30
     - 1.19
     - 1.37
     - 1.07
     - 1.24
   * - tail
     - 1.11
     - 0.98
     - 1.13
     - 1.01
     - 1.11
     - 0.97
   * - tail cascode
     - 0.97
     - 0.98
     - 1.11
     - 0.95
     - 0.82
     - 1.01
   * - LO balun
     - 1.29
     - 1.27
     - 1.38
     - 1.37
     - 1.18
     - 1.22
   * - IF buffer
     - 1.25
     - 1.38
     - 1.29
     - 1.42
     - 1.22
     - 1.35
   * - bias
     - 1.70
     - 1.27
     - 1.79
     - 1.32
     - 1.60
     - 1.23

RF stack during the supply ramp (first attempt)
   Traced at tt, Q3 follows the supply with no current until VCC passes about 1.8 V, where the
   reference starts and vb_cb rises, so Q3 in both copies reaches 1.82 V at 0.51 us. The replica
   Q3 does the same (1.70 V). Nothing in the stack can conduct below two Vbe plus the PMOS
   driver's headroom, so the off state cannot be held under 1.4 V by the bias alone. The row
   stays open with 1.89 V at slow_cold.

RF stage and buffer in the records
   Q4 in LP reaches 1.43 to 1.45 V and the IF follower 1.42 V at slow_cold with the LO and the
   -10 dBm tone on. Both sit about 0.05 V over the limit, so a larger LP part of Rc and a little
   more follower collector drop are the next changes to try.

Q3 stack drop at 3.6 V and -40 C
   Q3 sees VCC less the Rc drop, the Q1 Vbe and both emitter resistor drops. At slow_cold the
   RF branch is 2.18 mA in HL and 1.12 mA in LP (conversion benches), so with the nominal
   420, 82 and 82 ohm the drop is 1.27 V plus a Vbe of about 0.92 V in HL, and with about
   1 kohm in LP it is 1.30 V plus the Vbe. Q3 then sits at about 1.41 V in HL and 1.38 V in LP
   before any ripple, and the records show 1.45 V on the LP cascode Q4.

Second LO harmonic at the IF port
   The quad's emitters move at twice the LO, and the common-mode current that follows reaches
   the IF port because the follower and the common-emitter half of the buffer do not cancel at
   52 GHz. The first circuit gave -25.6 dBm (LP, tt). A 0.4 pF shunt capacitor at the buffer
   output forms a pole near 18 GHz with the output resistance and the load, which gave -37.3 dBm
   (LP) and -36.1 dBm (HL) at tt and -34.3 dBm (HL) at fast_hot (conversion benches,
   schematic). It cost 0.26 dB at 29.5 GHz (LP, tt, with the previous bias cell).

Low-power DC power
   The first circuit drew 68.0 mW in LP at tt with the old bias cell. With the new cell the
   conversion_lp run at tt without the node shunt gave 58.8 mW, with 1.29 mA in the RF branch.
   The same run with the node shunt has no operating point, so the row is open.
