Canalmixer
==========

Canalmixer is an active downconversion mixer for the 26.5 to 29.5 GHz band of a 5G receive chain,
built from the npn13G2 HBTs and HV MOS devices of IHP SG13G2. A 26 GHz LO at 0 dBm converts the band
to an IF of 0.5 to 3.5 GHz, delivered into 50 ohm. A micromixer input stage splits the single-ended RF
into two antiphase currents without inductors. These currents are coupled through capacitors into a
Gilbert quad with 400 ohm resistive loads, which is driven by a common-emitter and common-base (CE/CB)
active LO balun. A CE/CC buffer turns the differential quad output into the single-ended IF. A PTAT
bias cell sets every current, and the static lp pin selects the high-linearity (HL) or the low-power
(LP) mode.

Figures in this manual name the run that produced them. Unless stated otherwise, the mixer core is
simulated as extracted from its layout (Magic, capacitance only), and the LO balun, IF buffer and bias
cell as schematics, with estimated wire loads for the routes between the blocks.

Block diagram
-------------

::

   rf ──┤├── micromixer ── Rc ──┤├── quad + tails ── RL ── if_buffer ──┤├── ifout
                                        │
   lo ──┤├── lo_balun (CE/CB) ──┤├──────┘
   lp ────── bias (reference, start-up, replica, mode decode) ── every block's bias

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 46 40

   * - Cell
     - Contents
     - Connections
   * - mixer_core
     - 2 pF RF DC block, micromixer (Q1 diode and Q3 common base at the input, Q2 mirror with Q4
       cascode), switched collector resistors (Rc), 1 pF coupling capacitors, quad Q5 to Q8 with
       cascoded tails, 400 ohm loads
     - rf from the pin, lop and lon from the balun, outp and outn to the buffer, vb_cb, vlo, vtail,
       vcas and hl_n from the bias cell
   * - lo_balun
     - CE branch and CB branch at about 2.8 mA each, each with a cascode and a 300 ohm load,
       1 pF input DC block, 115 ohm input shunt
     - lo from the pin, lop and lon to the quad bases, vbal from the bias cell
   * - if_buffer
     - NPN follower on outp and cascoded CE stage on outn, 10 mA output stack in HL, 0.4 pF
       output low-pass, 30 pF output DC block
     - outp and outn from the quad, ifout to the pin, vbuf from the bias cell
   * - bias
     - Brokaw-style PTAT reference with start-up, diode-connected RF stack replica for vb_cb, mirrors,
       two HV CMOS inverters that decode lp, Rc switch gate control (hl_n)
     - lp from the pin, vb_cb, vlo, vcas, vtail, vbal, vbuf and hl_n to the other blocks

Pins
----

The ports are those of the canalmixer subcircuit, in this order.

.. list-table:: Pins
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function
   * - rf
     - input
     - Single-ended RF, 26.5 to 29.5 GHz, matched to 50 ohm. DC-blocked inside the core.
   * - lo
     - input
     - Single-ended LO, 26 GHz at 0 dBm from 50 ohm. DC-blocked inside the balun.
   * - ifout
     - output
     - Single-ended IF, 0.5 to 3.5 GHz, into a 50 ohm load. DC-blocked inside the buffer.
   * - lp
     - input
     - Static mode select. Low or open selects HL (a 50 kohm pull-down holds an open pin low), high at
       VCC selects LP.
   * - vcc
     - supply
     - Positive supply, 3.0 to 3.6 V.
   * - gnd
     - supply
     - Ground, also the substrate of every device.

The whole-circuit testbenches add 40 fF of pad capacitance at rf, lo and ifout, and drive lp through
1 kohm.

Operating conditions
--------------------

The supply range is 3.0 to 3.6 V and the temperature range is -40 to 85 C. Every row of the
specification is judged at the three corners below, which pair slow devices with cold and the lowest
supply (headroom), and fast devices with hot and the highest supply. The device stress row runs at
3.6 V at every corner. The other pairings within the ranges are run in the Crossing runs document.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - Res/cap/HBT
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 27 C
   * - slow_cold
     - ss
     - wcs/wcs/wcs
     - 3.0 V
     - -40 C
   * - fast_hot
     - ff
     - bcs/bcs/bcs
     - 3.6 V
     - 85 C

Modes
-----

The lp pin is read by two HV CMOS inverters in the bias cell, whose outputs switch the HL shares of
the bias currents and control the gate of the Rc switches (hl_n). In HL the HV PMOS switch shorts the LP part of each
collector resistor, and the RF branch runs at about twice its LP current. In LP the full collector
resistor is used, so Q3 and Q4 keep about the collector-emitter voltage they have in HL, and the
output buffer runs at half current. The currents follow the bias cell's +900 ppm/K law, which keeps
every stack voltage a temperature-flat distance below VCC.

.. list-table:: Modes (RF branch current from the conversion benches at tt, signoff run of commit bd975b0)
   :header-rows: 1

   * - Mode
     - lp
     - RF branch (Q3) current
     - Rows
   * - HL
     - low or open
     - 2.64 mA
     - gain_hl_*, s11_hl, power_hl, iip3_hl, p1db_hl
   * - LP
     - high (VCC)
     - 1.31 mA
     - gain_lp_*, s11_lp, power_lp, iip3_lp

The mode can be changed with the supply up. The stress bench powers up one mixer with lp low and one with lp tied to VCC, then toggles the first to LP and
back, and every HBT stays within the 1.4 V collector-emitter rule through both changes. The bias
cell orders a change so that the LP current never meets the low HL collector resistance.

The IP has no clocked logic. The static mode pin is decoded by the HV CMOS inverters in the bias
cell, which every bench simulates as transistors, so no Icarus reset test, OpenROAD flow or logic
fault applies.

Results
-------

.. include:: results.rst

.. figure:: gain.png
   :width: 700

   Conversion gain at the three RF tones, both modes and three corners (conversion_hl and
   conversion_lp, signoff run of commit bd975b0, extracted core). The dotted line is the 4 dB limit.

.. figure:: s11.png
   :width: 700

   Input match from 26.5 to 29.5 GHz with the LO off, both modes and three corners (s11_hl and s11_lp,
   signoff run of commit bd975b0, extracted core). The dotted line is the -8 dB limit. LP at slow_cold
   sets the worst value at 29.5 GHz.

Noise figure
------------

ngspice has no periodic noise analysis, so the SSB noise figure is an estimate. The noise bench holds
the quad at eight LO phases from 0 to 180 degrees with a source in place of the balun, runs a .noise
analysis at the 2 GHz IF at each phase, and refers the mean output noise to the input through the
conversion gain of a transient run of the same circuit. The RF source and the IF load are noiseless.
The estimate is the stretch row nf_ssb, which gives 16.5 to 17.6 dB over the three corners in HL
against its 15 dB aim (signoff run of commit bd975b0, extracted core). It leaves out the noise that
the LO balun adds and the frequency translation of noise by the switching quad, which a periodic noise
analysis would give.

LO products at the IF port
--------------------------

The conversion benches also give the power of the LO and of its second harmonic at the IF port, with
three -30 dBm RF tones and the LO at 0 dBm. These runs have no mismatch, so the LO line comes from the
layout's own imbalance. The untrimmed LO leakage with mismatch is the lo_leakage row, which needs the
model and the leakage bench. The second harmonic was aimed under -30 dBm by the 0.4 pF output low-pass.

.. include:: spurs.rst

Linearity
---------

Linearity is judged on the model, whose parameters come from block runs at the same corner. The
extracted two-tone run checks the model's IIP3 in HL at tt on the transistors, with tones at 28.0 and
28.5 GHz and the LO at 26 GHz. None of these runs exists yet.

.. list-table:: Linearity (limits in the results table)
   :header-rows: 1

   * - Figure
     - Mode
     - Corner
     - Value
     - Source
   * - IIP3 (iip3_hl)
     - HL
     - tt, slow_cold, fast_hot
     - not yet run
     - model
   * - IIP3 (iip3_lp)
     - LP
     - tt, slow_cold, fast_hot
     - not yet run
     - model
   * - Input P1dB (p1db_hl, stretch)
     - HL
     - tt, slow_cold, fast_hot
     - not yet run
     - model
   * - IIP3, two-tone fit
     - HL
     - tt
     - not yet run
     - transistors, extracted core (``make two-tone``)

The two-tone plot, with the fitted lines of slope 1 and 3 for each source, is drawn by ``make plots``
once these runs exist.

Layout
------

The mixer core is drawn from the kit's PCells and measures 15,639 um² (bounding box of the drawn core,
mixer_core.area_um2), most of it in the eight MIM capacitors. The area and a clean DRC (the kit's
KLayout deck) and LVS come from ``signoff run signoff/mixer_core.toml`` in the clean-clone run of
commit 0ed8f57, and the layout has not changed since. The LO balun, IF buffer and bias cell are not drawn
yet, and there is no top-level layout.

.. figure:: mixer_core_layout.png
   :width: 500

   The drawn mixer core (``make layout-plot``).

What was not simulated
----------------------

- No periodic steady-state or periodic noise analysis. The noise figure is the estimate above.
- No top-level layout. The routes between the blocks are estimated wire loads, and the LO balun, IF
  buffer and bias cell are simulated as schematics.
- The core's extraction holds capacitance only, with no wiring resistance and no inductance.
- No ESD protection, pads, package or bond wires. The cells contain none, and the testbenches add
  only the pad capacitance.
- Mismatch has been run on the schematic at tt only (the offsets bench, Design notes, Mismatch).
- No model yet, so the linearity rows, the model gain row and the LO leakage row are not measured.
