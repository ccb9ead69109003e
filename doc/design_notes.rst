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
