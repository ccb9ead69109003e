# Canalmixer

Canalmixer is a 28 GHz active downconversion mixer on IHP SG13G2 npn13G2 HBTs for a 5G receive chain. A micromixer input stage splits the single-ended RF into antiphase currents without inductors. The currents are coupled through capacitors into a Gilbert quad with resistive loads, which is driven by a CE/CB active LO balun. A CE/CC buffer drives the 50 ohm IF port. A PTAT bias cell sets every current, and the static lp pin selects the high-linearity (HL) or low-power (LP) mode.

```
   rf ──┤├── micromixer ── Rc ──┤├── quad + tails ── RL ── if_buffer ──┤├── ifout
                                       │
   lo ──┤├── lo_balun (CE/CB) ──┤├─────┘
   lp ────── bias (reference, start-up, replica, mode decode) ── every block's bias
```

## Results

No table of results exists yet. The bias cell is a first cut that has not run in the whole circuit, and no signoff run has been made. Every row of the specification is listed in signoff/pending with its reason.

## Tools

`signoff` is a required tool: it runs the benches at every corner and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. ngspice and the IHP SG13G2 kit under $PDK_ROOT are also required.

## Commands

From a fresh clone:

| Command | What it runs |
| --- | --- |
| `make conversion` | the whole-circuit conversion bench in HL mode at the typical corner |
| `make check` | the spectrum tests, then `signoff run signoff/canalmixer.toml` |

`.ci/run` installs the packages it needs and then runs `make check`.
