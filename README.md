# Canalmixer

Canalmixer is a 28 GHz active downconversion mixer on IHP SG13G2 npn13G2 HBTs for a 5G receive chain. A micromixer input stage splits the single-ended RF into antiphase currents without inductors. The currents are coupled through capacitors into a Gilbert quad with resistive loads, which is driven by a CE/CB active LO balun. A CE/CC buffer drives the 50 ohm IF port. A PTAT bias cell sets every current, and the static lp pin selects the high-linearity (HL) or low-power (LP) mode.

```
   rf ──┤├── micromixer ── Rc ──┤├── quad + tails ── RL ── if_buffer ──┤├── ifout
                                       │
   lo ──┤├── lo_balun (CE/CB) ──┤├─────┘
   lp ────── bias (reference, start-up, replica, mode decode) ── every block's bias
```

## Results

The tables come from `.ci/run` on a clean clone of commit d1c30a3 on 2026-12-23, with an empty HOME, which runs `signoff run` on every configuration in signoff/. Every row is judged at four corners: tt, slow_cold, fast_hot and slow_hot (ss MOS with wcs passives and HBTs at 3.0 V and 85 C). The whole circuit runs on the extracted mixer core, LO balun and IF buffer (Magic, capacitance only). The bias cell is drawn and signed off alone but still simulated as its schematic in the whole circuit, and the routes between the blocks are estimated wire loads. The linearity, model gain and leakage rows come from the real-number model, fitted at each corner to block runs on that circuit. The margin is taken from the worst corner. signoff/pending lists what is still unmet or not built, and the design notes give the causes.

| Row | Limit | Worst | Corner | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, gain at 28.0 GHz, HL | at least 4 dB | 10.09 dB | tt | 6.09 dB | met |
| function, gain at 28.0 GHz, HL | at least 4 dB | 8.47 dB | slow_hot | 4.47 dB | met |
| gain_hl_26g5 | at least 4 dB | 9.54 dB | slow_hot | 5.54 dB | met |
| gain_hl_28g0 | at least 4 dB | 8.47 dB | slow_hot | 4.47 dB | met |
| gain_hl_29g5 | at least 4 dB | 6.75 dB | slow_hot | 2.75 dB | met |
| gain_lp_26g5 | at least 4 dB | 7.89 dB | slow_hot | 3.89 dB | met |
| gain_lp_28g0 | at least 4 dB | 6.81 dB | slow_hot | 2.81 dB | met |
| gain_lp_29g5 | at least 4 dB | 5.10 dB | slow_hot | 1.10 dB | met, under the 5.5 dB design margin |
| s11_hl | at most -8 dB | -9.08 dB | fast_hot | 1.08 dB | met |
| s11_lp | at most -8 dB | -9.09 dB | slow_hot | 1.09 dB | met |
| iip3_hl (model) | at least -2 dBm | +0.89 dBm | slow_cold | 2.89 dB | met |
| iip3_lp (model) | at least -10 dBm | -2.62 dBm | slow_cold | 7.38 dB | met |
| model_gain (model against transistors) | at most 1 dB | 0.35 dB | slow_cold | 0.65 dB | met |
| lo_leakage (model, 30 samples) | at most -30 dBm | -43.3 dBm | tt, sample 1 | 13.3 dB | met |
| power_hl | at most 110 mW | 86.3 mW | tt | 23.7 mW | met |
| power_lp | at most 65 mW | 56.4 mW | tt | 8.6 mW | met |
| vce_max | at most 1.4 V | 1.355 V | slow_cold, 3.6 V | 0.045 V | met |
| bias_startup | at most 10 us | 1.01 us | slow_hot, 1 us ramp | 8.99 us | met |
| bias_stability | at least 45 deg | 68.7 deg | fast_hot | 23.7 deg | met |
| p1db_hl (stretch, model) | at least -10 dBm | -9.08 dBm | slow_cold | 0.92 dB | met |
| nf_ssb (stretch, estimate) | at most 15 dB | 17.97 dB | slow_hot | -2.97 dB | missed |

Each drawn block is also judged alone by its own configuration, on its extraction:

| Block (configuration) | Row | Limit | Worst | Corner | Area | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| mixer core (signoff/mixer_core.toml) | core_s11 | at most -8 dB | -9.60 dB | fast_hot | 16,162 um² | SIGNOFF PASS |
| LO balun (signoff/lo_balun.toml) | balun_swing | at least 150 mV | 238.6 mV | slow_hot | 13,802 um² | SIGNOFF PASS |
| IF buffer (signoff/if_buffer.toml) | buffer_gain | at least -3.5 dB | -4.19 dB | slow_hot | 67,375 um² | SIGNOFF OPEN (pending) |
| bias cell (signoff/bias.toml) | bias_start | at most 10 us | 5.41 us | slow_hot, 1 us ramp | 26,469 um² | SIGNOFF PASS |

DRC (the kit's KLayout deck) and LVS pass on all four blocks. The kit deck's LU.b flags an N+ Activ shape only when no part of it lies within 20 um of a substrate tie, so `make latchup` checks the reach of each part on all four blocks, and finds none out of reach (signoff/pending, latchup_reach). signoff/canalmixer.toml ends in SIGNOFF OPEN, because the planted output DC block slip is no longer caught through model_gain (pending). Of the design margins over the whole range (every gain at least 5.5 dB, S11 at most -8.5 dB, the largest collector-emitter voltage at most 1.37 V at the -5 dBm largest RF input, every phase margin at least 55 deg), the four corners hold all but one: the LP gain at 29.5 GHz is 5.10 dB at slow_hot, where the schematic balun and buffer gave 5.96 dB (pending, gain_margin_lp_29g5). `make crossings` has not been run on the drawn LO balun and IF buffer, so the crossings are not reported for this circuit.

The same figures came out of the clean-clone `.ci/run` of commit 6a68b43, which took 17 min 21 s on 8 cores (`make check` 1041 s). Every DC operating point of those runs was found without a failed gmin step, a source step or a transient operating point, and no leakage sample needed another gmin. The whole circuit starts its DC solution from the bias cell's logic levels in the bench's mode (design notes, Operating point).

Four planted faults run: a load resistor width slip in the core's schematic fails function_tt, a tail emitter via drawn on the collector fails lvs:mixer_core, and the balun's CE drop resistor drawn at the CB branch's length fails lvs:lo_balun. The output DC block slip in the IF buffer is the listed miss above. A fifth, the bias cell's substrate tie along the top of its bottom row left out (tests/faults/bias_upper_tie_dropped.patch), passes the sign-off's DRC and is found by layout/check_latchup.py in tests/test_latchup.py. The datasheet (doc/datasheet.rst) has the model's parameters at every corner, the plots and what was not simulated, and the four drawn blocks are pictured below.

![the four drawn blocks](doc/blocks_layout.png)

## Tools

`signoff` is a required tool: it runs the benches at every corner, checks the drawn core (DRC, LVS, extraction) and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. ngspice, KLayout with its Python module (found through $PYTHON_EXE), Magic, netgen and the IHP SG13G2 kit under $PDK_ROOT are also required. Verilator and g++ build the real-number model, and `.ci/run` installs them from Debian's packages when they are missing.

## Set-up

On a fresh machine with the tools above, the first command installs the Debian packages that are missing and runs the tests and `signoff run` on every configuration, and the second runs the whole-circuit conversion bench (HL, tt) and prints its gains:

```
bash .ci/run
make conversion
```

## Commands

From a fresh clone:

| Command | What it runs |
| --- | --- |
| `make conversion` | the core layout, then the whole-circuit conversion bench in HL mode at the typical corner |
| `make model` | the real-number model in model/, built by Verilator into build/model/Vtestbench |
| `make two-tone` | the whole circuit's two-tone runs on the extracted core (28.0 and 28.5 GHz, -30 to -8 dBm per tone, HL and LP at tt, slow_hot and slow_cold) and the IP3 fit of each, into build/two_tone/CORNER_MODE/ |
| `make p1db` | one 28.0 GHz tone through the whole circuit on the extracted core (HL, tt and slow_cold, -30 to 0 dBm) and the input P1dB of each, into build/p1db/CORNER/ |
| `make check` | the model build, the tests of the spectrum, IP3, compression, model-fit and crossing-report code, of the built model and of the latch-up reach check, then the four layouts and their substrate tie reach (`make latchup`), then `signoff run` on every configuration in signoff/ |
| `make latchup` | the four layouts, then layout/check_latchup.py on them: every part of each N+ Activ outside an NWell within 20 um of a substrate tie (LU.b) |
| `make layout` | the four drawn blocks, build/layout/BLOCK.gds, each from its script layout/BLOCK.py (mixer_core, lo_balun, if_buffer, bias) on the shared drawing helpers in layout/kit.py |
| `make layout-plot` | the picture of the four drawn blocks in doc/ |
| `make crossings` | the core layout, then the conversion, S11, core_match, start-up, stability and stress benches once at each crossing of process, supply and temperature, then the crossing runs document from their output |
| `make results` | the datasheet's results and LO product tables in doc/ from the last `signoff run signoff/canalmixer.toml` |
| `make plots` | the results tables, the layout pictures and the datasheet plots in doc/ (gain, S11, two-tone fits) from the runs' own output |

`.ci/run` installs the packages it needs and then runs `make check`.

The datasheet is a reference manual in doc/. Its tables and plots are not part of `make check`. After `signoff run signoff/canalmixer.toml`, `make plots RUN="signoff run of commit abc1234"` rebuilds them, where RUN names the run in every table and plot title (by default the checked-out commit). The plots need matplotlib (`apt-get install -y python3-matplotlib`). The two-tone plot reads build/two_tone/tt_hl and tt_lp from `make two-tone` and the model's ip3_hl and ip3_lp folders at tt, and `make plots` fails until those runs exist. `PLOTS="gain s11"` limits it to the plots whose runs are there.

The IP has no clocked logic. The lp pin is static and is decoded by HV CMOS inverters in the bias cell, which every bench simulates as transistors, so no logic testbench, Icarus reset test, OpenROAD flow or logic fault applies.
