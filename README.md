# Canalmixer

Canalmixer is a 28 GHz active downconversion mixer on IHP SG13G2 npn13G2 HBTs for a 5G receive chain. A micromixer input stage splits the single-ended RF into antiphase currents without inductors. The currents are coupled through capacitors into a Gilbert quad with resistive loads, which is driven by a CE/CB active LO balun. A CE/CC buffer drives the 50 ohm IF port. A PTAT bias cell sets every current, and the static lp pin selects the high-linearity (HL) or low-power (LP) mode.

```
   rf ──┤├── micromixer ── Rc ──┤├── quad + tails ── RL ── if_buffer ──┤├── ifout
                                       │
   lo ──┤├── lo_balun (CE/CB) ──┤├─────┘
   lp ────── bias (reference, start-up, replica, mode decode) ── every block's bias
```

## Results

The tables come from `.ci/run` on a clean clone of commit 48efe9a on 2026-12-23, with an empty HOME, which runs `signoff run` on signoff/canalmixer.toml and signoff/mixer_core.toml. Both end in SIGNOFF PASS. Every row is judged at four corners: tt, slow_cold, fast_hot and slow_hot (ss MOS with wcs passives and HBTs at 3.0 V and 85 C). The mixer core is the extracted layout (Magic, capacitance only). The LO balun, IF buffer and bias cell are schematics, and the routes between the blocks are estimated wire loads. The linearity, model gain and leakage rows come from the real-number model, fitted at each corner to block runs on that circuit. The margin is taken from the worst corner. signoff/pending lists what is still unmet or not built, and the design notes give the causes.

| Row | Limit | Worst | Corner | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, gain at 28.0 GHz, HL | at least 4 dB | 10.49 dB | tt | 6.49 dB | met |
| function, gain at 28.0 GHz, HL | at least 4 dB | 9.01 dB | slow_hot | 5.01 dB | met |
| gain_hl_26g5 | at least 4 dB | 9.80 dB | slow_hot | 5.80 dB | met |
| gain_hl_28g0 | at least 4 dB | 9.01 dB | slow_hot | 5.01 dB | met |
| gain_hl_29g5 | at least 4 dB | 7.66 dB | slow_hot | 3.66 dB | met |
| gain_lp_26g5 | at least 4 dB | 8.10 dB | slow_hot | 4.10 dB | met |
| gain_lp_28g0 | at least 4 dB | 7.30 dB | slow_hot | 3.30 dB | met |
| gain_lp_29g5 | at least 4 dB | 5.96 dB | slow_hot | 1.96 dB | met |
| s11_hl | at most -8 dB | -9.08 dB | fast_hot | 1.08 dB | met |
| s11_lp | at most -8 dB | -9.09 dB | slow_hot | 1.09 dB | met |
| iip3_hl (model) | at least -2 dBm | +1.34 dBm | slow_cold | 3.34 dB | met |
| iip3_lp (model) | at least -10 dBm | -2.90 dBm | slow_cold | 7.10 dB | met |
| model_gain (model against transistors) | at most 1 dB | 0.26 dB | slow_cold | 0.74 dB | met |
| lo_leakage (model, 30 samples) | at most -30 dBm | -39.2 dBm | tt, sample 1 | 9.19 dB | met |
| power_hl | at most 110 mW | 86.3 mW | tt | 23.66 mW | met |
| power_lp | at most 65 mW | 56.5 mW | tt | 8.48 mW | met |
| vce_max | at most 1.4 V | 1.354 V | slow_cold, 3.6 V | 0.05 V | met |
| bias_startup | at most 10 us | 1.14 us | slow_hot, 1 us ramp | 8.86 us | met |
| bias_stability | at least 45 deg | 68.7 deg | fast_hot | 23.70 deg | met |
| p1db_hl (stretch, model) | at least -10 dBm | -9.13 dBm | slow_cold | 0.87 dB | met |
| nf_ssb (stretch, estimate) | at most 15 dB | 18.0 dB | slow_hot | -3.01 dB | missed |

| Drawn core (signoff/mixer_core.toml) | Limit | Worst | Corner | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| drc (kit KLayout deck), lvs | zero errors, match | passed | | | met |
| core_s11, extracted core alone | at most -8 dB | -9.60 dB | fast_hot | 1.60 dB | met |
| core_area (stretch) | | 16,162 um² | | | reported |

The design margins over the whole operating range (every gain at least 5.5 dB, S11 at most -8.5 dB, the largest collector-emitter voltage at most 1.37 V at the -5 dBm largest RF input, every phase margin at least 55 deg) hold at the four corners and at the seven crossings of `make crossings` (Crossing runs document, `make crossings` at commit fe017c2, whose cells are those of d81a682; only core_match's gmin changed after it). The tightest are LP gain at 29.5 GHz (5.96 dB at slow_hot), S11 (-9.01 dB at the ss_bcs crossing) and the largest collector-emitter voltage (1.365 V at the ff_wcs crossing). LP power is 56.5 mW at tt and 64.2 mW at the ss_bcs crossing.

The model's linearity follows the transistors' own sweeps on the same circuit (`make two-tone` and `make p1db` in the same clean clone): its IIP3 lies 0.10 to 0.62 dB below the transistors' in both modes at tt, slow_hot and slow_cold, and its P1dB 0.08 and 0.26 dB below theirs at tt and slow_cold, so no linearity row is flattered at the corners compared (fast_hot has no transistor sweep). The leakage bench compares the model with transistor LO-only runs of seeds 1 and 4 carrying their own mismatch: the model reads 1.35 dB low and 0.31 dB high, inside the bench's 3 dB bound. The only unmet row is the stretch row nf_ssb.

Three planted faults are caught: a load resistor width slip in the core's schematic, which the layout script draws too, fails function_tt; an output DC block slip in the IF buffer fails model_gain; and a tail emitter via drawn on the collector fails lvs. `.ci/run` took 11 min 37 s on 8 cores, of which `make check` took 697 s. No bench of that run fell back to a transient operating point. One leakage sample found its DC solution only at another gmin, accepted through its tail-current check. The datasheet (doc/datasheet.rst) has the model's parameters at every corner, the plots and what was not simulated, and the drawn core is pictured below.

![the four drawn blocks](doc/blocks_layout.png)

The LO balun, IF buffer and bias cell are now drawn too (`make layout`, pictured below) and each is judged alone by its own configuration: at commit e784641 signoff/lo_balun.toml ends in SIGNOFF PASS (balun_swing 238.6 mV at worst, 13,802 um²), signoff/bias.toml in SIGNOFF PASS (bias_start 5.41 us at worst, 26,469 um²) and signoff/if_buffer.toml in SIGNOFF OPEN (buffer_gain -4.19 dB at slow_hot against -3.5 dB, pending, 67,375 um²). The whole circuit runs on the extracted core, LO balun and IF buffer, with the bias cell as a schematic and the routes between the blocks as estimates (signoff/pending, bias_in_circuit and top_level_drawn). The clean-clone `.ci/run` of commit e784641 did not end green: the stress bench found no DC operating point at slow_cold (a self-heating NaN at the first iteration), and the tables above are still those of commit 48efe9a.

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
| `make check` | the model build, the tests of the spectrum, IP3, compression, model-fit and crossing-report code and of the built model, then the core layout, then `signoff run` on every configuration in signoff/ |
| `make layout` | the four drawn blocks, build/layout/BLOCK.gds, each from its script layout/BLOCK.py (mixer_core, lo_balun, if_buffer, bias) on the shared drawing helpers in layout/kit.py |
| `make layout-plot` | the picture of the four drawn blocks in doc/ |
| `make crossings` | the core layout, then the conversion, S11, core_match, start-up, stability and stress benches once at each crossing of process, supply and temperature, then the crossing runs document from their output |
| `make results` | the datasheet's results and LO product tables in doc/ from the last `signoff run signoff/canalmixer.toml` |
| `make plots` | the results tables, the layout pictures and the datasheet plots in doc/ (gain, S11, two-tone fits) from the runs' own output |

`.ci/run` installs the packages it needs and then runs `make check`.

The datasheet is a reference manual in doc/. Its tables and plots are not part of `make check`. After `signoff run signoff/canalmixer.toml`, `make plots RUN="signoff run of commit abc1234"` rebuilds them, where RUN names the run in every table and plot title (by default the checked-out commit). The plots need matplotlib (`apt-get install -y python3-matplotlib`). The two-tone plot reads build/two_tone/tt_hl and tt_lp from `make two-tone` and the model's ip3_hl and ip3_lp folders at tt, and `make plots` fails until those runs exist. `PLOTS="gain s11"` limits it to the plots whose runs are there.

The IP has no clocked logic. The lp pin is static and is decoded by HV CMOS inverters in the bias cell, which every bench simulates as transistors, so no logic testbench, Icarus reset test, OpenROAD flow or logic fault applies.
