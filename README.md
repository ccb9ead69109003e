# Canalmixer

Canalmixer is a 28 GHz active downconversion mixer on IHP SG13G2 npn13G2 HBTs for a 5G receive chain. A micromixer input stage splits the single-ended RF into antiphase currents without inductors. The currents are coupled through capacitors into a Gilbert quad with resistive loads, which is driven by a CE/CB active LO balun. A CE/CC buffer drives the 50 ohm IF port. A PTAT bias cell sets every current, and the static lp pin selects the high-linearity (HL) or low-power (LP) mode.

```
   rf ──┤├── micromixer ── Rc ──┤├── quad + tails ── RL ── if_buffer ──┤├── ifout
                                       │
   lo ──┤├── lo_balun (CE/CB) ──┤├─────┘
   lp ────── bias (reference, start-up, replica, mode decode) ── every block's bias
```

## Results

The tables come from `.ci/run` on a clean clone of commit 30deebd on 2026-12-23, which runs `signoff run` on signoff/canalmixer.toml and signoff/mixer_core.toml. Both end in SIGNOFF PASS. The mixer core is the extracted layout (Magic, capacitance only). The LO balun, IF buffer and bias cell are schematics, and the routes between the blocks are estimated wire loads. The linearity, model gain and leakage rows come from the real-number model, fitted at each corner to block runs on that circuit. The margin is taken from the worst corner. signoff/pending lists what is still unmet, and the design notes give the causes.

| Row | Limit | Worst | Corner | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, gain at 28.0 GHz, HL | at least 4 dB | 8.47 dB | tt | 4.47 dB | met |
| function, gain at 28.0 GHz, HL | at least 4 dB | 8.03 dB | slow_cold | 4.03 dB | met |
| gain_hl_26g5 | at least 4 dB | 8.72 dB | slow_cold | 4.72 dB | met |
| gain_hl_28g0 | at least 4 dB | 8.03 dB | slow_cold | 4.03 dB | met |
| gain_hl_29g5 | at least 4 dB | 6.90 dB | slow_cold | 2.90 dB | met |
| gain_lp_26g5 | at least 4 dB | 7.60 dB | slow_cold | 3.60 dB | met |
| gain_lp_28g0 | at least 4 dB | 6.90 dB | slow_cold | 2.90 dB | met |
| gain_lp_29g5 | at least 4 dB | 5.77 dB | slow_cold | 1.77 dB | met |
| s11_hl | at most -8 dB | -8.44 dB | slow_cold | 0.44 dB | met |
| s11_lp | at most -8 dB | -8.01 dB | slow_cold | 0.01 dB | met |
| iip3_hl (model) | at least -2 dBm | +3.89 dBm | slow_cold | 5.89 dB | met |
| iip3_lp (model) | at least -10 dBm | +0.13 dBm | slow_cold | 10.13 dB | met |
| model_gain (model against transistors) | at most 1 dB | 0.18 dB | slow_cold | 0.82 dB | met |
| lo_leakage (model, 30 samples) | at most -30 dBm | -44.5 dBm | tt | 14.5 dB | met |
| power_hl | at most 110 mW | 86.3 mW | tt | 23.7 mW | met |
| power_lp | at most 65 mW | 58.2 mW | tt | 6.8 mW | met |
| vce_max | at most 1.4 V | 1.375 V | slow_cold, 3.6 V | 0.025 V | met |
| bias_startup | at most 10 us | 0.50 us | tt, 1 us ramp | 9.50 us | met |
| bias_stability | at least 45 deg | 68.7 deg | fast_hot | 23.7 deg | met |
| p1db_hl (stretch, model) | at least -10 dBm | -5.38 dBm | slow_cold | 4.62 dB | met |
| nf_ssb (stretch, estimate) | at most 15 dB | 17.6 dB | fast_hot | -2.6 dB | missed |

| Drawn core (signoff/mixer_core.toml) | Limit | Worst | Corner | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| drc (kit KLayout deck), lvs | zero errors, match | passed | | | met |
| core_s11, extracted core alone | at most -8 dB | -8.72 dB | slow_cold | 0.72 dB | met |
| core_area (stretch) | | 15,639 um² | | | reported |

`make two-tone` (commit f6a2c5f, which differs from 30deebd only in doc/; extracted core, HL, tt) gives an IIP3 of +3.39 dBm against the model's +5.69 dBm at tt, so the model is about 2 dB more linear than the transistors there (datasheet, Linearity). The only open item is the stretch row nf_ssb.

Three planted faults are caught: a load resistor length slip in the core's schematic and layout fails function_tt, an output DC block slip in the IF buffer fails model_gain (the model's one-pole buffer does not follow it), and a tail emitter via drawn on the collector fails lvs. `.ci/run` took 18 min 25 s on 8 cores, of which `make check` took 1105 s. A second clean-clone run on commit 535cb07, after a refactor of the model bench, gave SIGNOFF PASS on both configurations with the same figures in 17 min 52 s. No bench of that run fell back to a transient operating point. One leakage sample's DC mismatch deck found its operating point only on its retry at gmin=1e-12, with its tails carrying current. The runs at the crossings of process, supply and temperature are in the Crossing runs document. The datasheet (doc/datasheet.rst) has the model's parameters at every corner, the plots and what was not simulated, and the drawn core is pictured below.

![mixer core layout](doc/mixer_core_layout.png)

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
| `make two-tone` | the extracted two-tone run (HL, tt, 28.0 and 28.5 GHz, -30 to -6 dBm per tone) and its IP3 fit, into build/two_tone/ |
| `make check` | the model build, the tests of the spectrum, IP3, model-fit and crossing-report code, then the core layout, then `signoff run` on every configuration in signoff/ |
| `make layout` | the drawn core, build/layout/mixer_core.gds, from layout/mixer_core.py |
| `make layout-plot` | the core layout picture in doc/ |
| `make crossings` | the core layout, then the conversion, S11, core_match, start-up, stability and stress benches once at each crossing of process, supply and temperature, then the crossing runs document from their output |
| `make results` | the datasheet's results and LO product tables in doc/ from the last `signoff run signoff/canalmixer.toml` |
| `make plots` | the results tables, the core layout picture and the datasheet plots in doc/ (gain, S11, two-tone fits) from the runs' own output |

`.ci/run` installs the packages it needs and then runs `make check`.

The datasheet is a reference manual in doc/. Its tables and plots are not part of `make check`. After `signoff run signoff/canalmixer.toml`, `make plots RUN="signoff run of commit abc1234"` rebuilds them, where RUN names the run in every table and plot title (by default the checked-out commit). The plots need matplotlib (`apt-get install -y python3-matplotlib`). The two-tone plot reads build/two_tone/ from `make two-tone` and the model's ip3_hl and ip3_lp folders, and `make plots` fails until those runs exist. `PLOTS="gain s11"` limits it to the plots whose runs are there.

The IP has no clocked logic. The lp pin is static and is decoded by HV CMOS inverters in the bias cell, which every bench simulates as transistors, so no logic testbench, Icarus reset test, OpenROAD flow or logic fault applies.
