# Canalmixer

Canalmixer is a 28 GHz active downconversion mixer on IHP SG13G2 npn13G2 HBTs for a 5G receive chain. A micromixer input stage splits the single-ended RF into antiphase currents without inductors. The currents are coupled through capacitors into a Gilbert quad with resistive loads, which is driven by a CE/CB active LO balun. A CE/CC buffer drives the 50 ohm IF port. A PTAT bias cell sets every current, and the static lp pin selects the high-linearity (HL) or low-power (LP) mode.

```
   rf ──┤├── micromixer ── Rc ──┤├── quad + tails ── RL ── if_buffer ──┤├── ifout
                                       │
   lo ──┤├── lo_balun (CE/CB) ──┤├─────┘
   lp ────── bias (reference, start-up, replica, mode decode) ── every block's bias
```

## Results

The table comes from `signoff run signoff/canalmixer.toml` (through `.ci/run`) on a clean clone of commit 258d2e9 on 2026-12-23. Every figure is from the schematic with estimated wire loads. The margin is taken from the worst corner. Rows that are not met stand in signoff/pending with their best figures, and the design notes give the causes.

| Row | Limit | Worst | Corner | Margin | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, gain at 28.0 GHz, HL | at least 4 dB | 9.02 dB | tt | 5.02 dB | met |
| function, gain at 28.0 GHz, HL | at least 4 dB | 8.71 dB | slow_cold | 4.71 dB | met |
| gain_hl_26g5 | at least 4 dB | 9.27 dB | slow_cold | 5.27 dB | met |
| gain_hl_28g0 | at least 4 dB | 8.71 dB | slow_cold | 4.71 dB | met |
| gain_hl_29g5 | at least 4 dB | 7.83 dB | slow_cold | 3.83 dB | met |
| gain_lp_26g5 | at least 4 dB | 8.15 dB | slow_cold | 4.15 dB | met |
| gain_lp_28g0 | at least 4 dB | 7.62 dB | slow_cold | 3.62 dB | met |
| gain_lp_29g5 | at least 4 dB | 6.74 dB | slow_cold | 2.74 dB | met |
| s11_hl | at most -8 dB | -9.97 dB | slow_cold | 1.97 dB | met |
| s11_lp | at most -8 dB | -9.39 dB | slow_cold | 1.39 dB | met |
| power_hl | at most 110 mW | 86.5 mW | tt | 23.5 mW | met |
| power_lp | at most 65 mW | 58.3 mW | tt | 6.7 mW | met |
| vce_max | at most 1.4 V | 1.380 V | slow_cold, 3.6 V | 0.020 V | met |
| bias_startup | at most 10 us | 0.50 us | slow_cold, 1 us ramp | 9.50 us | met |
| bias_stability | at least 45 deg | 68.7 deg | fast_hot | 23.7 deg | met |
| nf_ssb (stretch, estimate) | at most 15 dB | 17.1 dB | fast_hot | -2.1 dB | missed |
| iip3_hl, iip3_lp, model_gain, lo_leakage, p1db_hl | | model not built | | | open |

The planted fault (a load resistor length slip) fails function_tt, so it is caught. `make check` took 176 s on 8 cores in that run. No bench of that run fell back to a transient operating point or failed a gmin step, and every bench now ends its run if the DC solution fails.

## Tools

`signoff` is a required tool: it runs the benches at every corner, checks the drawn core (DRC, LVS, extraction) and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. ngspice, KLayout with its Python module (found through $PYTHON_EXE), Magic, netgen and the IHP SG13G2 kit under $PDK_ROOT are also required.

## Commands

From a fresh clone:

| Command | What it runs |
| --- | --- |
| `make conversion` | the whole-circuit conversion bench in HL mode at the typical corner |
| `make check` | the spectrum and crossing-report tests, then the core layout, then `signoff run` on every configuration in signoff/ |
| `make layout` | the drawn core, build/layout/mixer_core.gds, from layout/mixer_core.py |
| `make layout-plot` | the core layout picture in doc/ |
| `make crossings` | each block's shortest bench once at each crossing of process, supply and temperature, then the crossing runs document from their output |

`.ci/run` installs the packages it needs and then runs `make check`.

The IP has no clocked logic. The lp pin is static and is decoded by HV CMOS inverters in the bias cell, which every bench simulates as transistors, so no logic testbench, reset test or digital flow applies.
