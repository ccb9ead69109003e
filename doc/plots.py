import argparse
import csv
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

import results
from results import InputError

SPEC = "build/signoff/canalmixer/spec"
LIMITS = "signoff/canalmixer.limits.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
MODES = ("hl", "lp")
TONES = ("26g5", "28g0", "29g5")
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "slow_hot": "tab:orange"}
MODE_STYLES = {"hl": "-", "lp": "--"}
TWO_TONE_SOURCES = (
    ("transistors, make two-tone, HL, tt", "build/two_tone/tt_hl"),
    ("model, {run}, HL, tt", f"{SPEC}/model/tt/ip3_hl"),
    ("transistors, make two-tone, LP, tt", "build/two_tone/tt_lp"),
    ("model, {run}, LP, tt", f"{SPEC}/model/tt/ip3_lp"),
)
PLOTS = ("gain", "s11", "two_tone")
FIGURE_NAMES = ("iip3_dbm", "gain_db", "oip3_dbm")
WIDTH_INCHES = 7.0
DPI = 100


def read_limits(path):
    """The limits file's rows by name."""
    return {row["name"]: row for row in results.read_limits(path)[1]}


def read_values(path):
    """The signoff run's figures by row and place, without their units."""
    return {key: value for key, (value, _) in results.read_values(path).items()}


def limit_of(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise InputError(f"{LIMITS}: row {name} has no {key} limit")
    return float(rows[name][key])


def figure(aspect=0.6, panels=1):
    return pyplot.subplots(1, panels, figsize=(WIDTH_INCHES, WIDTH_INCHES * aspect), dpi=DPI, squeeze=False)


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    pyplot.close(plot)
    print(f"plots: wrote {path}")


def gain_plot(spec_folder, limits, run, output):
    values = read_values(os.path.join(spec_folder, "values.csv"))
    frequencies = [float(tone.replace("g", ".")) for tone in TONES]
    floor = None

    plot, axes = figure()
    axes = axes[0][0]
    for mode in MODES:
        for corner in CORNERS:
            gains = []
            for tone in TONES:
                row = f"gain_{mode}_{tone}"
                floor = limit_of(limits, row, "min")
                if (row, corner) not in values:
                    raise InputError(f"{spec_folder}/values.csv: no figure for {row} at {corner}")
                gains.append(values[(row, corner)])
            axes.plot(frequencies, gains, MODE_STYLES[mode], marker="o", color=CORNER_COLOURS[corner],
                      label=f"{mode.upper()}, {corner}")

    axes.axhline(floor, color="black", linewidth=1.2, linestyle=":", label=f"limit {floor:g} dB")
    axes.set_xticks(frequencies)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_ylim(bottom=min(floor - 1, axes.get_ylim()[0]))
    axes.set_title(f"Conversion gain, LO 26 GHz at 0 dBm, -30 dBm tones\n{run}, extracted blocks", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(plot, output)


def read_s11(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: cannot read the S11 curve ({error}); the s11 benches write it") from None
    points = []
    for number, fields in enumerate(lines, start=1):
        try:
            frequency, s11 = (float(field) for field in fields)
            if not (math.isfinite(frequency) and math.isfinite(s11)):
                raise ValueError
        except ValueError:
            raise InputError(f"{path}, line {number}: expected frequency and S11 in dB, found {' '.join(fields)!r}") from None
        points.append((frequency / 1e9, s11))
    if len(points) < 2:
        raise InputError(f"{path}: holds {len(points)} points, not a curve")
    return points


def s11_plot(spec_folder, limits, run, output):
    values = read_values(os.path.join(spec_folder, "values.csv"))
    ceiling = None

    plot, axes = figure()
    axes = axes[0][0]
    for mode in MODES:
        row = f"s11_{mode}"
        ceiling = limit_of(limits, row, "max")
        for corner in CORNERS:
            points = read_s11(os.path.join(spec_folder, row, corner, "s11.dat"))

            # a curve from an older run would not match the printed worst value
            if (row, corner) not in values:
                raise InputError(f"{spec_folder}/values.csv: no figure for {row} at {corner}")
            worst = max(s11 for _, s11 in points)
            if abs(worst - values[(row, corner)]) > 0.01:
                raise InputError(f"{spec_folder}/{row}/{corner}/s11.dat: worst {worst:.3f} dB does not match "
                                 f"the run's {row} of {values[(row, corner)]:.3f} dB")

            axes.plot([point[0] for point in points], [point[1] for point in points], MODE_STYLES[mode],
                      color=CORNER_COLOURS[corner], label=f"{mode.upper()}, {corner}")

    axes.axhline(ceiling, color="black", linewidth=1.2, linestyle=":", label=f"limit {ceiling:g} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_ylim(top=max(ceiling + 1, axes.get_ylim()[1]))
    axes.set_title(f"Input match at the rf port with a 40 fF pad, LO off\n{run}, extracted blocks", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(plot, output)


def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                name, separator, value = line.partition("=")
                try:
                    if not separator or not math.isfinite(float(value)):
                        raise ValueError
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise InputError(f"{path}, line {number}: expected 'name = value', found {line.strip()!r}") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the fit figures ({error})") from None
    missing = [name for name in FIGURE_NAMES if name not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return figures


def read_sweep(path):
    columns = ("pin_dbm", "fund_low_dbm", "fund_high_dbm", "im3_low_dbm", "im3_high_dbm", "used")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != columns:
                raise InputError(f"{path}: header is {','.join(reader.fieldnames or ())}, expected {','.join(columns)}")
            rows = []
            for number, entry in enumerate(reader, start=2):
                try:
                    rows.append({name: float(entry[name]) for name in columns})
                except (TypeError, ValueError):
                    raise InputError(f"{path}, line {number}: a field is missing or not a number") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the two-tone sweep ({error})") from None
    if len(rows) < 3:
        raise InputError(f"{path}: {len(rows)} input powers, a fit needs at least 3")
    if not all(math.isfinite(row["pin_dbm"]) for row in rows):
        raise InputError(f"{path}: an input power is not finite")
    for side in ("fund_low_dbm", "fund_high_dbm", "im3_low_dbm", "im3_high_dbm"):
        if not any(math.isfinite(row[side]) and row["used"] == 1 for row in rows):
            raise InputError(f"{path}: no finite {side} among the fitted powers")
    return rows


def two_tone_panel(axes, label, folder):
    rows = read_sweep(os.path.join(folder, "ip3.csv"))
    figures = read_figures(os.path.join(folder, "figures.txt"))
    iip3, gain, oip3 = (figures[name] for name in FIGURE_NAMES)

    # an im3 bin down at the floor can read -inf, so only finite points are drawn
    for key, marker, colour, name in (("fund_low_dbm", "o", "tab:blue", "fundamental, low tone"),
                                      ("fund_high_dbm", "s", "tab:blue", "fundamental, high tone"),
                                      ("im3_low_dbm", "o", "tab:red", "IM3, low side"),
                                      ("im3_high_dbm", "s", "tab:red", "IM3, high side")):
        for used, fill in ((1, colour), (0, "none")):
            points = [(row["pin_dbm"], row[key]) for row in rows
                      if (row["used"] == 1) == (used == 1) and math.isfinite(row[key])]
            if points:
                axes.plot(*zip(*points), linestyle="none", marker=marker, markersize=5, color=colour,
                          markerfacecolor=fill, label=name if used else None)

    powers = [row["pin_dbm"] for row in rows]
    low, high = min(powers), max(max(powers), iip3) + 2
    axes.plot([low, high], [low + gain, high + gain], color="tab:blue", linewidth=1, label="slope 1 fit")
    axes.plot([low, high], [oip3 + 3 * (low - iip3), oip3 + 3 * (high - iip3)], color="tab:red", linewidth=1,
              label="slope 3 fit")
    axes.plot([iip3], [oip3], marker="x", color="black", markersize=8, linestyle="none")
    axes.text(0.96, 0.04, f"IIP3 {iip3:.1f} dBm\nOIP3 {oip3:.1f} dBm\ngain {gain:.1f} dB", transform=axes.transAxes,
              ha="right", va="bottom", fontsize=8)

    bottom = min(value for row in rows for value in (row["im3_low_dbm"], row["im3_high_dbm"]) if math.isfinite(value))
    axes.set_ylim(bottom - 10, oip3 + 10)
    axes.set_title(textwrap.fill(label, 22), fontsize=8)
    axes.grid(alpha=0.3)


def two_tone_plot(sources, output):
    plot, panels = figure(aspect=0.68, panels=len(sources))
    for axes, (label, folder) in zip(panels[0], sources):
        two_tone_panel(axes, label, folder)
    panels[0][0].set_ylabel("Output power per tone (dBm)")
    plot.supxlabel("Input power per tone (dBm)", fontsize=10, y=0.1)
    handles, labels = panels[0][0].get_legend_handles_labels()
    plot.legend(handles, labels, loc="lower center", ncol=3, fontsize=8, frameon=False)
    plot.suptitle("Two-tone fits at 28.0 and 28.5 GHz, LO 26 GHz, open markers outside the fit", fontsize=10)
    plot.tight_layout(rect=(0, 0.12, 1, 1))
    plot.savefig(output)
    pyplot.close(plot)
    print(f"plots: wrote {output}")


def two_tone_sources(arguments, run):
    if not arguments:
        return [(label.format(run=run), folder) for label, folder in TWO_TONE_SOURCES]
    sources = []
    for argument in arguments:
        label, separator, folder = argument.partition("=")
        sources.append((label, folder) if separator else (argument, argument))
    return sources


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs' own output.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"one of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--spec", default=SPEC, help="spec folder of the last signoff run")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--run", default="signoff run", help="the run named in the titles")
    parser.add_argument("--two-tone", action="append", metavar="[LABEL=]FOLDER",
                        help="a folder with ip3.csv and figures.txt, once per panel")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    chosen = arguments.plots or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    makers = {
        "gain": lambda limits: gain_plot(arguments.spec, limits, arguments.run, os.path.join(arguments.out, "gain.png")),
        "s11": lambda limits: s11_plot(arguments.spec, limits, arguments.run, os.path.join(arguments.out, "s11.png")),
        "two_tone": lambda limits: two_tone_plot(two_tone_sources(arguments.two_tone, arguments.run),
                                                 os.path.join(arguments.out, "two_tone.png")),
    }

    # every plot is tried, so one missing run does not hide the state of the others
    failed = []
    try:
        limits = read_limits(arguments.limits)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in chosen:
        try:
            makers[name](limits)
        except InputError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
