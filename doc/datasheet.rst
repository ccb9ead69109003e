Canalmixer
==========

Canalmixer is an active downconversion mixer for the 26.5 to 29.5 GHz band of a 5G receive chain,
built from the npn13G2 HBTs and HV MOS devices of IHP SG13G2. A 26 GHz LO at 0 dBm converts the band
to an IF of 0.5 to 3.5 GHz, delivered into 50 ohm. A micromixer input stage splits the single-ended
RF into two antiphase currents without inductors. These currents are coupled through capacitors into
a Gilbert quad with 425 ohm resistive loads, which is driven by a common-emitter and common-base
(CE/CB) active LO balun. A CE/CC buffer turns the differential quad output into the single-ended IF.
A PTAT bias cell sets every current, and the static lp pin selects the high-linearity (HL) or the
low-power (LP) mode.

Figures in this manual name the run that produced them. Unless stated otherwise, the mixer core,
LO balun and IF buffer are simulated as extracted from their layouts (Magic, capacitance only), and
the bias cell as a schematic, with estimated wire loads for the routes between the blocks. Figures
named after commit 48efe9a come from the core-only extraction, with the balun and buffer as
schematics.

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
     - 2 pF RF DC block, micromixer (Q1 diode and Q3 common base at the input, 43 ohm emitter
       resistors, Q2 mirror with Q4 cascode, 103 ohm in series with the Q3 and Q4 bases), switched
       collector resistors (Rc), 1 pF coupling capacitors, quad Q5 to Q8 with cascoded tails,
       425 ohm loads
     - rf from the pin, lop and lon from the balun, outp and outn to the buffer, vb_cb, vlo, vtail,
       vcas and hl_n from the bias cell
   * - lo_balun
     - CE branch and CB branch at about 2.8 mA each, each with a cascode and a 300 ohm load,
       1 pF input DC block, 115 ohm input shunt
     - lo from the pin, lop and lon to the quad bases, vbal from the bias cell
   * - if_buffer
     - NPN follower on outp and cascoded CE stage on outn, 10 mA output stack in HL and 4.5 mA in
       LP, follower collector resistance switched by hl_n, 0.4 pF output low-pass, 30 pF output DC
       block
     - outp and outn from the quad, ifout to the pin, vbuf and hl_n from the bias cell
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

The supply range is 3.0 to 3.6 V and the temperature range is -40 to 85 C. VCC must rise from 0 V in
1 us or longer. On a 300 ns ramp Q3 and Q4 of the core were seen to exceed 1.4 V collector-emitter,
and on a 20 ns ramp the tail, cascode, balun and buffer devices as well. bias_startup counts the RF
branch and tail currents. In HL, Q3 and Q4 leave saturation only once hl_n has fallen and closed the
Rc switches, which comes later: 1.9 us after the end of a 1 us ramp at slow_hot, where bias_startup
is 1.01 us (one-off runs on commit 10ee01e, Design notes, Device stress).

Every row of the specification is judged at the four corners below. slow_cold pairs slow devices
with cold and the lowest supply (headroom), fast_hot pairs fast devices with hot and the highest
supply, and slow_hot pairs slow devices with hot and the lowest supply, where the input match and
the gain at 29.5 GHz are at their worst. The device stress row runs at 3.6 V at every corner. The
other pairings within the ranges are run in the Crossing runs document.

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
   * - slow_hot
     - ss
     - wcs/wcs/wcs
     - 3.0 V
     - 85 C

Modes
-----

The lp pin is read by two HV CMOS inverters in the bias cell, whose outputs switch the HL shares of
the bias currents and control the gate of the Rc switches (hl_n). In HL the HV PMOS switch shorts
the LP part of each collector resistor, and the RF branch runs at about twice its LP current. In LP
the full collector resistor is used, so Q3 and Q4 keep about the collector-emitter voltage they have
in HL, and the output buffer stack runs at 4.5 mA instead of 10 mA. The currents follow the bias cell's +900 ppm/K
law, which keeps every stack voltage a temperature-flat distance below VCC.

.. list-table:: Modes (RF branch current from the conversion benches at tt, the clean-clone .ci/run of commit d1c30a3)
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
     - 1.30 mA
     - gain_lp_*, s11_lp, power_lp, iip3_lp

The mode can be changed with the supply up and no RF input applied. A change from LP to HL with the
-5 dBm largest input and the LO running was seen to take the IF follower above 1.4 V
collector-emitter at 3.6 V and -40 C (one-off runs on commit 10ee01e, Design notes, Device stress).
The stress bench powers up one mixer with lp low and one with lp tied to VCC, then toggles the first
to LP and back with the RF and LO off, and every HBT stays within the 1.4 V collector-emitter rule
through both changes. The bias cell orders a change so that the LP current never meets the low HL
collector resistance.

Largest RF input
~~~~~~~~~~~~~~~~

The largest RF input is -5 dBm available from 50 ohm, above the HL input P1dB at every corner
(-9.08 to -6.82 dBm, model, Linearity). Up to that level, in either mode held steady, with the LO at
0 dBm and an input that rises over 20 ns or longer, every HBT stays within 1.4 V collector-emitter
at 3.6 V. In LP a -5 dBm input switched on in 2 ns was seen to take the IF follower to 1.45 V
(one-off runs on commit 10ee01e, Design notes, Device stress). The stress bench drives a -5 dBm tone
at 28 GHz in each mode and judges the last 2.1 ns of a 6 ns record, which leaves out the turn-on,
then, with the RF and LO off, ramps the supply in 1 us with lp low (toggled to LP and back) and with
lp tied to VCC. The largest collector-emitter voltage is 1.355 V, on the IF follower at slow_cold in
the power-up with lp toggled (stress, the clean-clone .ci/run of commit d1c30a3). On the core-only
extraction the crossing runs stayed at or under 1.365 V (Q4 in the HL record, ff MOS with wcs
passives at 27 C); they have not been rerun on the drawn balun and buffer.

.. list-table:: Largest collector-emitter voltage by device class at 3.6 V and -5 dBm (stress, the clean-clone .ci/run of commit d1c30a3)
   :header-rows: 1

   * - Class
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - RF stage
     - 1.271 V
     - 1.338 V
     - 1.179 V
     - 1.282 V
   * - quad
     - 1.261 V
     - 1.332 V
     - 1.186 V
     - 1.223 V
   * - tail
     - 1.203 V
     - 1.215 V
     - 1.198 V
     - 1.166 V
   * - tail cascode
     - 0.986 V
     - 1.025 V
     - 1.001 V
     - 0.983 V
   * - LO balun
     - 1.223 V
     - 1.295 V
     - 1.219 V
     - 1.282 V
   * - IF buffer
     - 1.313 V
     - 1.355 V
     - 1.321 V
     - 1.267 V
   * - bias
     - 0.929 V
     - 1.044 V
     - 0.784 V
     - 0.768 V

The IP has no clocked logic. The static mode pin is decoded by the HV CMOS inverters in the bias
cell, which every bench simulates as transistors, so no Icarus reset test, OpenROAD flow or logic
fault applies.

Results
-------

.. include:: results.rst

.. figure:: gain.png
   :width: 700

   Conversion gain at the three RF tones, both modes and four corners (conversion_hl and
   conversion_lp, the clean-clone .ci/run of commit d1c30a3, extracted core, balun and buffer). The dotted line
   is the 4 dB limit.

.. figure:: s11.png
   :width: 700

   Input match from 26.5 to 29.5 GHz with the LO off, both modes and four corners (s11_hl and s11_lp,
   the clean-clone .ci/run of commit d1c30a3, extracted core, balun and buffer). The dotted line is the -8 dB limit. HL at fast_hot (-9.08 dB) and LP at slow_hot (-9.09 dB) set the worst values, both at 29.5 GHz.

Noise figure
------------

ngspice has no periodic noise analysis, so the SSB noise figure is an estimate. The noise bench
holds the quad at eight LO phases from 0 to 180 degrees with a source in place of the balun, runs a
.noise analysis at the 2 GHz IF at each phase, and refers the mean output noise to the input through
the conversion gain of a transient run of the same circuit. The RF source and the IF load are
noiseless. The estimate is the stretch row nf_ssb, which gives 15.96 to 17.97 dB over the four
corners in HL against its 15 dB aim (the clean-clone .ci/run of commit d1c30a3, extracted core and buffer). It
leaves out the noise that the LO balun adds and the frequency translation of noise by the switching
quad, which a periodic noise analysis would give.

LO products at the IF port
--------------------------

The conversion benches give the power of the LO and of its second harmonic at the IF port, with
three -30 dBm RF tones and the LO at 0 dBm. These runs have no mismatch, so the LO line comes from
the layout's own imbalance. The second harmonic was aimed under -30 dBm by the 0.4 pF output
low-pass.

.. include:: spurs.rst

The untrimmed LO leakage (lo_leakage) comes from the leakage bench at tt over 30 fixed-seed
mismatch samples. For each sample the DC mismatch deck gives the two tail currents, the offsets of
the two quad pairs and the change of the balun's common mode, and the model gives the LO at the IF
port. The fixed terms come from the bench's own runs without mismatch: an LO-only transient with
a 26.5 GHz common-mode tone at the quad bases, which separates the common-mode path from the drawn
quad's residue, and the AC run of the load and buffer.

Over the 30 samples of the clean-clone .ci/run of commit d1c30a3 the LO at the IF port is -43.3 dBm
at worst, against the -30 dBm limit. Without mismatch the bench's own transient gives -47.4 dBm.
The drawn quad's residue (-47.2 dBm) sets the floor and most of every sample. On the core-only
extraction of commit 48efe9a it was -42.2 dBm, and it had risen from
-55.6 dBm on the first signed-off circuit because the base resistors on Q3 and Q4 let the quad
emitters' swing at twice the LO unbalance the two RF branches (Design notes, Mixer core). The
tail mismatch commutated by the LO sets the spread between samples. The balun's common mode comes
from the offsets deck's AC run, taken as its change under mismatch on top of the LO-only
transient. A sample whose offsets deck finds no operating point at gmin=1e-10 is run again at
other gmin values and accepted through its own tail-current check (offsets_gmin_retry, Design
notes).

The model is checked against the transistors on two samples, seed 1 and seed 4, which gave the
highest and the lowest model leakage over the 30 samples of signoff sim leakage of commit cb66cf9.
For each of them the bench runs the LO-only transient once more with the sample's own mismatch, with
the gmin retries of the offsets deck (lo_only_gmin_retry), and fails when the model's LO at the IF port lies more
than 3 dB from the transistors'. The mismatch of both decks is drawn from the same seed as the
netlist is expanded, one draw for each kit device in instance order. Before the comparison, the
LO-only deck solves its DC operating point with its sources at zero, which is the circuit of the DC
mismatch deck, and its two tail currents and its output offset must agree with that deck's within
0.1 uA and 10 uV. Another draw moves them by microamps and millivolts. On both seeds the two decks
agree to ten digits.

.. list-table:: LO at the IF port with mismatch, model against transistors, tt (the clean-clone .ci/run of commit d1c30a3)
   :header-rows: 1

   * - Seed
     - Tail mismatch
     - Model (lo_if_dbm)
     - Transistors (lo_if_transistor_dbm)
     - Difference (lo_if_model_error_db)
   * - 1
     - 41.0 uA
     - -43.3 dBm
     - -41.4 dBm
     - -1.95 dB
   * - 4
     - 6.0 uA
     - -46.3 dBm
     - -47.4 dBm
     - +1.19 dB

Seed 1 carries the largest tail mismatch of the 30 samples. On the core-only extraction of commit
48efe9a its mismatch added -41.3 dBm to the transistors' LO at the IF port and -45.2 dBm to the
model's, both at nearly the phase of the model's tail term (-44.3 dBm alone), so the model read
1.35 dB low. With the drawn balun and buffer the model reads 1.95 dB low on seed 1 and 1.19 dB high
on seed 4, inside the bench's 3 dB bound. The model keeps the drawn
quad's residue at its value without mismatch, so any change of that residue under mismatch is
missing from it.

.. include:: leakage.rst

Linearity
---------

Linearity is judged on the model, whose parameters come from runs on the extracted blocks at the
same corner (Model, below). The model bench sweeps two tones at 28.0 and 28.5 GHz from -40 to +4
dBm per tone in 2 dB steps and fits lines of slope 1 and 3 over the powers whose measured slopes
lie within 0.3 of them, and it sweeps one 28.0 GHz tone in 1 dB steps for the input P1dB. Both
sides of the two-tone are fitted and the lower IIP3 is reported. The worst corners are in the
results table, and the model tables below give every corner.

.. list-table:: Linearity (the clean-clone .ci/run of commit d1c30a3, model)
   :header-rows: 1

   * - Figure
     - Mode
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - IIP3 (iip3_hl, at least -2 dBm)
     - HL
     - +1.64 dBm
     - +0.89 dBm
     - +2.23 dBm
     - +1.37 dBm
   * - IIP3 (iip3_lp, at least -10 dBm)
     - LP
     - -1.75 dBm
     - -2.62 dBm
     - -0.82 dBm
     - -1.27 dBm
   * - Input P1dB (p1db_hl, stretch, at least -10 dBm)
     - HL
     - -7.60 dBm
     - -9.08 dBm
     - -6.82 dBm
     - -8.23 dBm

The transistors' own sweeps set the model's figures beside them. ``make two-tone`` runs the
whole circuit with the same two tones from -30 to -8 dBm per tone in 2 dB steps, in both modes at
tt, slow_hot and slow_cold, and fits each with the same code. ``make p1db`` runs one 28.0 GHz tone
in HL at tt and slow_cold. These sweeps were last run on the core-only extraction (commit 48efe9a),
where the model was below the transistors at every point compared, by 0.10 to 0.62 dB on IIP3 and
by 0.08 and 0.26 dB on P1dB. They have not been rerun on the drawn balun and buffer.

.. list-table:: Model against the transistors (make two-tone and make p1db in the clean clone of commit 48efe9a, extracted core; model from the clean-clone .ci/run of that commit)
   :header-rows: 1

   * - Figure
     - Corner
     - Transistors, lower and upper side
     - Transistors
     - Model
     - Model less transistors
   * - IIP3, HL
     - tt
     - +2.96, +1.91 dBm
     - +1.91 dBm
     - +1.81 dBm
     - -0.10 dB
   * - IIP3, HL
     - slow_hot
     - +3.05, +2.03 dBm
     - +2.03 dBm
     - +1.41 dBm
     - -0.62 dB
   * - IIP3, HL
     - slow_cold
     - +2.86, +1.90 dBm
     - +1.90 dBm
     - +1.34 dBm
     - -0.56 dB
   * - IIP3, LP
     - tt
     - -1.63, -1.95 dBm
     - -1.95 dBm
     - -2.09 dBm
     - -0.14 dB
   * - IIP3, LP
     - slow_hot
     - -0.99, -1.40 dBm
     - -1.40 dBm
     - -1.52 dBm
     - -0.12 dB
   * - IIP3, LP
     - slow_cold
     - -2.40, -2.70 dBm
     - -2.70 dBm
     - -2.90 dBm
     - -0.20 dB
   * - Input P1dB, HL
     - tt
     -
     - -7.53 dBm
     - -7.61 dBm
     - -0.08 dB
   * - Input P1dB, HL
     - slow_cold
     -
     - -8.87 dBm
     - -9.13 dBm
     - -0.26 dB

The transistors' upper product stands about 1 dB above the lower one in HL, while the model's two
sides lie within 0.3 dB of each other, so the model's IIP3 follows the transistors' worse side and
is 1.2 to 1.6 dB pessimistic on the better one. The transistors' HL IIP3 moves by 0.13 dB over the
three corners and the model's by 0.47 dB. In LP the transistors' products below -22 dBm per tone
sit at the record's floor, so the LP fits use -22 to -18 dBm (-20 to -16 dBm at slow_hot).

.. figure:: two_tone.png
   :width: 700

   Two-tone fits at tt: the extracted transistors (``make two-tone``) and the model, HL and LP.
   Filled points lie inside the fitted range, and the lines have slopes 1 and 3.

Model
-----

The real-number model in model/ holds one SystemVerilog module for each block and a testbench
that drives it with up to three RF tones and the LO from 50 ohm sources. The testbench writes the
IF port as time and voltage columns, which the spectrum and IP3 code read exactly as they read a
transistor record. Verilator builds it (``make model``), with a 0.5 ps step.

.. list-table:: Model blocks
   :header-rows: 1
   :widths: 18 52 30

   * - Module
     - Equation
     - Parameters from
   * - rf_stage
     - The source emf passes one pole, then i = L tanh((gm v - g3 v^3 - 3 g3q v^2 q) / L), where
       q is the 28 GHz quadrature of v and L is twice the Q3 current.
     - RF stage run, three -30 dBm tones, LO off (gm, pole, L); quad run (g3, g3q)
   * - current_division
     - i_quad = s (i - d3 i^3 - 3 d3q i^2 q - d5 i^5). The share s of the RF current passes the
       coupling capacitors into the quad, and it bends with the current because the quad's
       emitter resistance follows it.
     - quad run (s, d3, d3q); compression run (d5)
   * - lo_balun
     - The LO swing at the quad bases, and its common mode as a complex fraction of it.
     - quad run; offsets deck (leakage bench)
   * - quad
     - Each pair steers its tail plus its half of the RF current by tanh((v_lo + offset) / 2V_T),
       with an efficiency on the RF current and a pair cubic in phase and in quadrature. A pair's
       emitter current stops at zero.
     - quad run (tails as the mean pair emitter current); offsets deck (leakage bench)
   * - load
     - The differential load voltage is R i with one pole.
     - AC run into the load nodes
   * - if_buffer
     - One pole, then g u - g3 u^3 - g5 u^5 into 50 ohm.
     - AC run into the load nodes (g, pole); quad run (g3); compression run (g5)
   * - lo_feedthrough
     - The balun common mode through the quad to the IF port, and a fixed residue of the drawn
       quad that follows the differential drive.
     - LO-only transient with a 26.5 GHz common-mode tone (leakage bench)

The quad run is the whole circuit with two tones at 28.0 and 28.5 GHz (-20 dBm each in HL, -22
dBm in LP) and the LO on. Every cubic comes from it, as the product that a block's output holds
beyond the one carried from its input, because most of the IM3 arises where no block bench shows
it. In HL at tt the IM3 stands at -65 dBc in the Q3 and Q4 collector current, -50 dBc in the
current into the quad emitters, -48 dBc at the quad collectors and -44 dBc at the IF port (upper
product). The division and the buffer set most of it, and in LP the buffer alone lifts it by 9
dB. The transistors' upper product stands about 1 dB above the lower one in HL, where the model's
two sides differ by under 0.3 dB, so the cubics are fitted on the side that is worse at the IF
port. The compression run is the same deck with one -8 dBm tone, near the input P1dB. Its
compression at the quad emitters and at the IF port, beyond what the cubics give, sets a
fifth-order term in the division and in the buffer. The buffer's term also carries the load
nodes' compression, since the model's load is linear. The cubics stay as the two tones give them,
so the fifth-order terms add to the model's IM3 near the fit power, which keeps its IIP3 below the
transistors'. The model bench also runs the whole circuit's
conversion with three -30 dBm tones and compares the model with it at each tone and mode
(model_gain).

.. include:: model.rst

Layout
------

Every block is drawn from the kit's PCells by its own script, which takes each device size from
the block's schematic. The areas are the bounding boxes of the drawn blocks (BLOCK.area_um2), and
each block passes the kit's KLayout DRC deck and LVS in its own configuration. Every part of each
block's active lies within 20 um of a well or substrate tie (LU.a and LU.b of the kit's design
rules, 7.2). The sign-off's DRC judges LU.a part by part and LU.b shape by shape, and
``make latchup`` judges LU.b part by part.

.. list-table:: Drawn blocks (each block's configuration in the clean-clone .ci/run of commit d1c30a3)
   :header-rows: 1

   * - Block
     - Area
     - Row on the block alone
     - Worst figure
     - In the whole circuit
   * - mixer core
     - 16,162 um²
     - core_s11, at most -8 dB
     - -9.60 dB (fast_hot)
     - extracted
   * - LO balun
     - 13,802 um²
     - balun_swing, at least 150 mV
     - 238.6 mV (slow_hot)
     - extracted
   * - IF buffer
     - 67,375 um²
     - buffer_gain, at least -3.5 dB
     - -4.19 dB (slow_hot, LP, 3.5 GHz) (missed, pending)
     - extracted
   * - bias cell
     - 26,469 um²
     - bias_start, at most 10 us
     - 5.41 us (1 us ramp)
     - schematic (pending)

The mixer core's quad is a common centroid, its RF stage and tails are mirrored, and outp and outn
are mirror images on the same metals with equal lengths. The balun's CE and CB branches are
mirrored about the LO input, with equal output capacitors and the outputs leaving on the side
facing the quad. The buffer's Nx 8 follower and CE stack stand side by side with the MIM arrays
beside them and the output on a wide strap. The bias cell has its Nx 1 reference device centred on
the Nx 8 one and each output's mirror pair interdigitated with a dummy at each end. There is no
top-level layout, so the routes between the blocks are estimated wire loads, and the bias cell is
simulated as a schematic in the whole circuit (Design notes, Drawn blocks).

.. figure:: blocks_layout.png
   :width: 700

   The four drawn blocks, left to right: mixer core, LO balun, IF buffer and bias cell
   (``make layout-plot``).

What was not simulated
----------------------

- No periodic steady-state or periodic noise analysis. The noise figure is the estimate above.
- No top-level layout. The routes between the blocks are estimated wire loads, and the bias cell is
  simulated as a schematic in the whole circuit.
- The extractions hold capacitance only, with no wiring resistance and no inductance.
- No ESD protection, pads, package or bond wires. The cells contain none, and the testbenches add
  only the pad capacitance.
- Mismatch is run at tt only, by the offsets bench on the schematic (Design notes, Mismatch) and by
  the leakage bench on the extracted core, balun and buffer. The mismatch enters the LO leakage through the model.
  Only seeds 1 and 4 are also run as a transistor transient with their mismatch.
- Linearity at every corner comes from the model. The transistors' own two-tone was run in both
  modes at tt, slow_hot and slow_cold, and their P1dB in HL at tt and slow_cold, on the core-only
  extraction, but not on the drawn balun and buffer, not at fast_hot and not at the crossings.
- The crossings of ``make crossings`` were last run on the core-only extraction.
- The model's buffer cubic keeps only its in-phase part, and its load and buffer are one pole
  each, so IF responses of another shape are not followed. The load is linear in the model, and its compression is carried by
  the buffer's fifth-order term, which is fitted at one -8 dBm tone only.
