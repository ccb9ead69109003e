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

Reference temperature coefficient
   The first reference placed the Vbe/R resistor on the diode node of the delta-Vbe cell, so
   the Vbe/R share was taken from the diode current and the log ratio of the two collector
   currents grew with temperature. The output rose from 114 to 152 uA between 27 and 85 C
   (about +5700 ppm/K, bias cell alone, schematic, tt) against the +900 ppm/K that the
   operating point needs. The Vbe/R share must come from its own branch so that the two
   delta-Vbe collector currents stay equal. Not fixed yet.

Start-up injector into the diode node
   A start-up current fed through 20 kohm into the diode node was shunted by the 18 kohm
   Vbe/R resistor, and the instance powered up with lp tied to vcc stayed off (0.47 V on the
   diode node). The kick now pulls the PMOS mirror gate down instead, gated by a sense node
   that a copy of the reference current holds low. Not yet run on a supply ramp.
