"""Write the crossings document from the run folders that make crossings leaves."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff" / "canalmixer.limits.toml", ROOT / "signoff" / "mixer_core.limits.toml"]
COMMAND = "make crossings"

CROSSINGS = {
    "slow_cold": "Slow and cold",
    "fast_hot_3v0": "Fast and hot at low supply",
    "slow_hot_3v6": "Slow and hot at high supply",
    "typical_cold_3v6": "Typical and cold at high supply",
    "slow_cold_3v6": "Slow and cold at high supply",
    "ss_bcs": "Slow MOS against fast passives and HBTs",
    "ff_wcs": "Fast MOS against slow passives and HBTs",
}

# figures that each run must print, with their decimals, and the sweep points of each bench
FIGURES = {
    "conversion_hl": {"cg_26g5_db": 2, "cg_28g0_db": 2, "cg_29g5_db": 2, "pdc_mw": 1, "rf_branch_ma": 2},
    "conversion_lp": {"cg_26g5_db": 2, "cg_28g0_db": 2, "cg_29g5_db": 2, "pdc_mw": 1, "rf_branch_ma": 2},
    "startup": {"settle_us": 2, "end_drift": 4},
    "stability": {"pm_deg": 1, "rf_branch_hl_ma": 2, "rf_branch_lp_ma": 2},
    "stress": {"vce_max_v": 3},
    "s11_hl": {"s11_max_db": 2, "rin_ohm": 1, "g_in_ms": 1, "c_in_ff": 1},
    "s11_lp": {"s11_max_db": 2, "rin_ohm": 1, "g_in_ms": 1, "c_in_ff": 1},
    "core_match": {"s11_max_db": 2, "g_in_hl_ms": 1, "c_in_hl_ff": 1, "g_in_lp_ms": 1, "c_in_lp_ff": 1},
}

# design margins over the whole range, tighter than the limits
TARGETS = {
    "conversion_hl": {"cg_26g5_db": (5.5, None), "cg_28g0_db": (5.5, None), "cg_29g5_db": (5.5, None)},
    "conversion_lp": {"cg_26g5_db": (5.5, None), "cg_28g0_db": (5.5, None), "cg_29g5_db": (5.5, None)},
    "stability": {"pm_deg": (55, None)},
    "stress": {"vce_max_v": (None, 1.37)},
    "s11_hl": {"s11_max_db": (None, -8.5)},
    "s11_lp": {"s11_max_db": (None, -8.5)},
    "core_match": {"s11_max_db": (None, -8.5)},
}
POINTS = {"startup": ["vcc_ramp_us=1.0", "vcc_ramp_us=100.0"]}
STRESS_CLASSES = ["rf", "quad", "tail", "cascode", "balun", "buffer", "bias"]
STRESS_PHASES = {"record_hl": "HL record", "record_lp": "LP record", "toggle": "power-up and toggles", "tied": "power-up in LP"}

TRANSIENT_OP = "Transient op started"
GMIN_FAILED = re.compile(r"gmin stepping failed", re.I)
SOURCE_STEPPED = "Source stepping completed"
WORST_DEVICE = re.compile(r"(?m)^worst (\w+) device (\S+)\s*$")


@dataclass
class Limit:
    low: float = None
    high: float = None
    binding: bool = True

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self, unit):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g} {unit}")
        if self.high is not None:
            parts.append(f"at most {self.high:g} {unit}")
        return " and ".join(parts)


@dataclass
class Run:
    crossing: str
    bench: str
    point: str = ""
    label: str = ""
    command: str = None
    figures: dict = field(default_factory=dict)
    conditions: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    short: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    transient_op: bool = False
    gmin_failed: bool = False
    source_stepped: bool = False
    schematic: list = None

    @property
    def name(self):
        return f"{self.crossing} {self.bench}" + (f" ({self.point.replace('=', ' = ')})" if self.point else "")

    @property
    def status(self):
        if self.problems:
            return "failed"
        return "missed" if self.misses else "met"

    @property
    def operating_point(self):
        if not self.label or not self.conditions:
            return "not read"
        if self.transient_op:
            return "transient"
        return "DC, gmin failed" if self.gmin_failed else "DC"


def load_limits(paths=LIMITS):
    """Limits of each BENCH.NAME figure. A row held to named corners only is shown for information."""
    rows = []
    for path in paths:
        with open(path, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    limits, units = {}, {}
    for row in rows:
        if row.get("stretch"):
            continue
        figure = row["figure"]
        units[figure] = row.get("unit", "")
        limit = limits.setdefault(figure, Limit(binding=False))
        if "min" in row:
            limit.low = row["min"] if limit.low is None else max(limit.low, row["min"])
        if "max" in row:
            limit.high = row["max"] if limit.high is None else min(limit.high, row["max"])
        limit.binding = limit.binding or "corners" not in row
    return limits, units


def read_console(path, bench):
    """The command line, and each run's label with its figures or its fault, from signoff sim's output."""
    if not path.exists():
        return None, {}, ["signoff sim left no output"]
    lines = path.read_text(errors="replace").splitlines()
    command = lines[0][2:] if lines and lines[0].startswith("$ ") else None
    runs = {}
    for line in lines[1:]:
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        label, body = line[len(bench) + 1:].split(": ", 1)
        body = re.sub(r" and \d+ more$", "", body)
        pairs = [word.split("=", 1) for word in body.split(", ")]
        if all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
            figures = {}
            for name, text in pairs:
                try:
                    figures[name] = float(text)
                except ValueError:
                    figures[name] = None
            runs[label] = (figures, None)
        else:
            runs[label] = ({}, body)
    return command, runs, [] if runs else ["signoff sim printed no run"]


def read_conditions(deck):
    """Process, passives, supply and temperature from the models and parameters in the simulated deck."""
    text = deck.read_text(errors="replace")
    found = {}
    for key, pattern in (
        ("mos", r"(?m)^\.lib \S*cornerMOSlv\.lib mos_(\w+)"),
        ("res", r"(?m)^\.lib \S*cornerRES\.lib res_(\w+)"),
        ("cap", r"(?m)^\.lib \S*cornerCAP\.lib cap_(\w+)"),
        ("hbt", r"(?m)^\.lib \S*cornerHBT\.lib hbt_(\w+)"),
        ("temp", r"(?m)^\.temp (\S+)"),
    ):
        match = re.search(pattern, text)
        if match:
            found[key] = match[1]
    supplies = re.findall(r"(?m)^\.param vdd=(\S+)", text)
    if supplies:
        found["vdd"] = supplies[-1]
    return found


def read_log(run, log):
    text = log.read_text(errors="replace")
    # signoff sim shortens a long line of figures on its console, so the rest come from the log
    for name in FIGURES[run.bench]:
        if run.figures.get(name) is None:
            printed = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
            if printed:
                run.figures[name] = float(printed[-1])
    run.transient_op = TRANSIENT_OP in text
    run.gmin_failed = bool(GMIN_FAILED.search(text))
    run.source_stepped = SOURCE_STEPPED in text
    for group, device in WORST_DEVICE.findall(text):
        run.devices.setdefault(group, []).append(device)
    if run.transient_op:
        run.problems.append("the operating point was a transient one, which is no result")


def judge(run, limits):
    for name in FIGURES[run.bench]:
        value = run.figures.get(name)
        if value is None:
            run.problems.append(f"{name} was not printed as a number")
            continue
        limit = limits.get(f"{run.bench}.{name}")
        if limit and not limit.holds(value):
            (run.misses if limit.binding else run.notes).append(name)
        elif name in TARGETS.get(run.bench, {}) and not Limit(*TARGETS[run.bench][name]).holds(value):
            run.short.append(name)


def read_schematic_cells(path):
    """The blocks that signoff sim simulated from their schematics (none once all are extracted), or None if it did not say."""
    if not path.exists():
        return None
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"Not a sign-off\. (?:Schematic of (.*?)|Configured netlists|Extracted netlists); runs in ", line)
        if found:
            return [cell.strip() for cell in found.group(1).split(",")] if found.group(1) else []
    return None


def collect(folder, limits):
    """Every expected run of every crossing, with a failed entry for each that is missing."""
    runs = []
    for crossing in CROSSINGS:
        for bench in FIGURES:
            base = folder / crossing
            command, printed, problems = read_console(base / f"{bench}.log", bench)
            schematic = read_schematic_cells(base / f"{bench}.log")
            status = base / f"{bench}.status"
            exit_code = status.read_text().strip() if status.exists() else None
            for point in POINTS.get(bench, [""]):
                run = Run(crossing, bench, point, command=command, schematic=schematic)
                runs.append(run)
                run.problems.extend(problems)
                matches = [label for label in printed if not point or point in label.split()]
                if len(matches) != 1:
                    if printed:
                        run.problems.append("more than one result matched" if matches else "signoff sim printed no result for this run")
                    continue
                run.label = matches[0]
                run.figures, fault = printed[run.label]
                if fault:
                    run.problems.append(fault)

                # the simulated deck and its log
                point_folder = base / bench / "spec" / bench / re.sub(r"[^\w.+-]", "_", run.label)
                deck, log = point_folder / "run.sp", point_folder / "run.log"
                if deck.exists():
                    run.conditions = read_conditions(deck)
                if set(run.conditions) != {"mos", "res", "cap", "hbt", "temp", "vdd"}:
                    run.problems.append("the conditions could not be read from the simulated deck")
                if log.exists():
                    read_log(run, log)
                else:
                    run.problems.append("the run left no ngspice log")

                judge(run, limits)
                if exit_code is None:
                    run.problems.append("signoff sim did not finish")
                elif exit_code != "0" and not (run.misses or run.notes or run.problems):
                    run.problems.append(f"signoff sim exited with status {exit_code} and no miss to explain it")
    return runs


def stress_ranking(run):
    """Each device class and phase with its largest Vce and worst device, largest first."""
    ranking = []
    for group in STRESS_CLASSES:
        devices = run.devices.get(group, [])
        for index, phase in enumerate(STRESS_PHASES):
            value = run.figures.get(f"vce_{group}_{phase}_v")
            if value is not None:
                device = devices[index] if len(devices) == len(STRESS_PHASES) else "not read"
                ranking.append((value, group, phase, device))
    return sorted(ranking, key=lambda entry: -entry[0])


def number(run, name):
    value = run.figures.get(name)
    if run.problems or value is None:
        return "failed"
    return f"{value:.{FIGURES[run.bench][name]}f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def conditions_text(run):
    found = run.conditions
    if not found:
        return ["not read"] * 4
    return [found.get("mos", "?"), "/".join(found.get(key, "?") for key in ("res", "cap", "hbt")),
            f"{float(found['vdd']):.1f} V" if "vdd" in found else "?", f"{float(found['temp']):g} C" if "temp" in found else "?"]


BLOCK_NAMES = {"mixer_core": "mixer core", "lo_balun": "LO balun", "if_buffer": "IF buffer", "bias": "bias cell"}


def listed(words):
    return " and ".join(words) if len(words) < 3 else f"{', '.join(words[:-1])} and {words[-1]}"


def describe_netlist(schematic):
    drawn = [name for block, name in BLOCK_NAMES.items() if block not in schematic]
    plain = [name for block, name in BLOCK_NAMES.items() if block in schematic]
    if not drawn:
        return "on the schematics with estimated wire loads"
    if not plain:
        return "on the four extracted blocks with estimated routes between the blocks"
    return (f"on the extracted {listed(drawn)} with the {listed(plain)} as {'a schematic' if len(plain) == 1 else 'schematics'} and estimated wire loads "
            "between the blocks")


def netlist_text(runs):
    """What was simulated, as signoff sim reported it for each run."""
    known = [run for run in runs if run.schematic is not None]
    groups = {}
    for run in known:
        groups.setdefault(tuple(sorted(set(run.schematic))), set()).add(run.crossing)
    parts = []
    if len(groups) == 1:
        parts.append(describe_netlist(next(iter(groups))))
    else:
        for schematic, crossings in sorted(groups.items()):
            parts.append(describe_netlist(schematic) + " at " + ", ".join(sorted(crossings)))
    if len(known) < len(runs):
        parts.append("with no netlist reported for some runs")
    return "; ".join(parts)


def write(runs, limits, units, path):
    by_key = {(run.crossing, run.bench, run.point): run for run in runs}

    def limit_text(figure):
        limit = limits.get(figure)
        return limit.text(units.get(figure, "")) if limit else ""

    def value_text(run, name):
        return f"{number(run, name)} {units.get(f'{run.bench}.{name}', '')}".strip()

    lines = [
        f".. Generated by ``{COMMAND}`` (python3 -m meas.crossings build/crossings doc/crossings.rst). Do not edit.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The signoff corners pair slow devices with cold and the lowest supply, fast devices with hot and the highest supply,",
        "and slow devices with hot and the lowest supply.",
        "The crossing runs take the other pairings that the specification's ranges of 3.0 to 3.6 V and -40 to 85 C allow.",
        f"Each block's shortest bench runs once at each crossing, {netlist_text(runs)}, and its figures",
        "are held to the rows of the locked limits file. This document is generated from the runs' own output by",
        f"``{COMMAND}``, failures and misses included.",
        "",
        "Crossings",
        "---------",
        "",
        "The conditions below are read back from the models and parameters of each simulated deck. The crossings that mix",
        "the MOS corner against the passive and HBT corners use a configuration of their own with two extra corners, ss_bcs",
        "and ff_wcs, which includes the signoff configuration and adds only those two corners.",
        "",
    ]
    rows = []
    for crossing, title in CROSSINGS.items():
        run = by_key[(crossing, "conversion_hl", "")]
        where = "not run"
        if run.command:
            corner = re.search(r"--corner (\S+)", run.command)
            where = f"{run.command.split()[2]}, {corner[1] if corner else 'not read'}"
        rows.append([crossing, title, *conditions_text(run), where])
    lines += table(["Crossing", "Description", "MOS", "Res/cap/HBT", "Supply", "Temperature", "Configuration, corner"], rows)

    example = by_key[("slow_hot_3v6", "stress", "")].command
    if example:
        lines += [
            "Each bench at each crossing is one ``signoff sim`` call on one thread with its own output folder, at most three",
            "at a time, for example::",
            "",
            f"   {' '.join(example.split())}",
            "",
        ]

    # conversion
    lines += [
        "Conversion gain",
        "---------------",
        "",
        "The conversion benches apply three -30 dBm tones at 26.5, 28.0 and 29.5 GHz with the LO at 0 dBm and 26 GHz.",
        f"Every gain must be {limit_text('conversion_hl.cg_28g0_db')}. The power rows hold at the typical corner only, so the DC",
        "power is given for information. The RF branch current is the mean Q3 collector current over the record.",
        "",
    ]
    rows = []
    for crossing in CROSSINGS:
        for bench, mode in (("conversion_hl", "HL"), ("conversion_lp", "LP")):
            run = by_key[(crossing, bench, "")]
            rows.append([crossing, mode, number(run, "cg_26g5_db"), number(run, "cg_28g0_db"), number(run, "cg_29g5_db"),
                         number(run, "pdc_mw"), number(run, "rf_branch_ma"), run.operating_point, run.status])
    lines += table(["Crossing", "Mode", "26.5 GHz (dB)", "28.0 GHz (dB)", "29.5 GHz (dB)", "Power (mW)", "RF branch (mA)",
                    "Operating point", "Status"], rows)

    # start-up
    lines += [
        "Bias start-up",
        "-------------",
        "",
        "The start-up bench ramps VCC from zero in 1 us and in 100 us with one mixer in each mode, and gives the time after",
        f"the ramp at which every current stays within 2% of its final value. It must be {limit_text('startup.settle_us')}. A settling",
        "time of zero means that every current had settled before the ramp ended. The drift compares the final currents",
        "with the DC operating point.",
        "",
    ]
    rows = []
    for crossing in CROSSINGS:
        for point in POINTS["startup"]:
            run = by_key[(crossing, "startup", point)]
            drift = "failed" if run.problems or run.figures.get("end_drift") is None else f"{100 * run.figures['end_drift']:.2f}"
            rows.append([crossing, f"{float(point.split('=')[1]):g}", number(run, "settle_us"), drift, run.operating_point, run.status])
    lines += table(["Crossing", "Ramp (us)", "Settle (us)", "Drift (%)", "Operating point", "Status"], rows)

    # stability
    lines += [
        "Bias loop stability",
        "-------------------",
        "",
        "The stability bench opens the vb_cb driver loop, the reference loop and the buffer's vbuf loop in both modes. The smallest phase margin",
        f"must be {limit_text('stability.pm_deg')}. The RF branch currents come from the same operating point and show that",
        "the bias is in its working state.",
        "",
    ]
    rows = []
    for crossing in CROSSINGS:
        run = by_key[(crossing, "stability", "")]
        rows.append([crossing, number(run, "pm_deg"), number(run, "rf_branch_hl_ma"), number(run, "rf_branch_lp_ma"),
                     run.operating_point, run.status])
    lines += table(["Crossing", "Phase margin (deg)", "RF branch HL (mA)", "RF branch LP (mA)", "Operating point", "Status"], rows)

    # stress
    stress_limit = limits["stress.vce_max_v"]
    lines += [
        "Device stress",
        "-------------",
        "",
        "The stress bench powers up, toggles lp both ways, then records both modes with the LO at 0 dBm and a tone at the",
        "largest RF input (-5 dBm) at 28 GHz. The collector-emitter rule is stated at 3.6 V, so the bench runs at 3.6 V at every crossing, with the",
        "crossing's devices and temperature. At the two crossings at 3.0 V its supply therefore differs from the crossing's",
        "own, and the slow_cold and slow_cold_3v6 runs have the same conditions. The largest collector-emitter voltage must",
        f"be {limit_text('stress.vce_max_v')}. The worst device is the one that sets the largest voltage, named as in the schematic.",
        "",
    ]
    rows = []
    for crossing in CROSSINGS:
        run = by_key[(crossing, "stress", "")]
        conditions = conditions_text(run)
        ranking = stress_ranking(run) if not run.problems else []
        worst = [f"{ranking[0][3]} ({ranking[0][1]})", STRESS_PHASES[ranking[0][2]]] if ranking else ["failed", "failed"]
        rows.append([crossing, conditions[2], conditions[3], number(run, "vce_max_v"), *worst, run.operating_point, run.status])
    lines += table(["Crossing", "Supply", "Temperature", "Largest Vce (V)", "Worst device (class)", "Phase", "Operating point",
                    "Status"], rows)

    # input match
    lines += [
        "Input match",
        "-----------",
        "",
        "The S11 benches run an AC analysis of the whole circuit with the LO off and the quad at balance, and core_match runs",
        "the extracted core alone with its bias cell. S11 is the worst value from 26.5 to 29.5 GHz and must be",
        f"{limit_text('s11_hl.s11_max_db')}. The shunt conductance and capacitance behind the pad, DC block included, are",
        "taken at 29.5 GHz.",
        "",
    ]
    rows = []
    for crossing in CROSSINGS:
        for bench, mode in (("s11_hl", "HL"), ("s11_lp", "LP")):
            run = by_key[(crossing, bench, "")]
            rows.append([crossing, mode, number(run, "s11_max_db"), number(run, "g_in_ms"), number(run, "c_in_ff"),
                         number(run, "rin_ohm"), run.operating_point, run.status])
        run = by_key[(crossing, "core_match", "")]
        rows.append([crossing, "core alone", number(run, "s11_max_db"), "", "", "", run.operating_point, run.status])
    lines += table(["Crossing", "Mode", "S11 (dB)", "G (mS)", "C (fF)", "Rin at 28 GHz (ohm)", "Operating point", "Status"],
                   rows)

    # findings
    lines += ["Misses and failures", "-------------------", ""]
    failed = [run for run in runs if run.status == "failed"]
    missed = [run for run in runs if run.status == "missed"]
    if not failed and not missed:
        lines += ["Every run finished and met its limits.", ""]
    else:
        counts = [f"{len(group) or 'none'} {words}" for group, words in ((failed, "failed"), (missed, "missed a limit"))]
        lines += [f"Of the {len(runs)} runs, {counts[0]} and {counts[1]}. Each case is listed as it stands.", ""]
    for run in failed:
        lines.append(f"- The {run.name} run failed: {'; '.join(run.problems)}.")
    for run in missed:
        for name in run.misses:
            figure = f"{run.bench}.{name}"
            text = f"- The {run.name} run gives {name} = {value_text(run, name)}, where the limit is {limit_text(figure)}."
            if run.bench == "stress":
                over = [entry for entry in stress_ranking(run) if not stress_limit.holds(entry[0])]
                text += " Over the limit: " + ", ".join(
                    f"{device} ({group}, {STRESS_PHASES[phase]}) at {value:.3f} V" for value, group, phase, device in over) + "."
            lines.append(text)
    for run in runs:
        if run.problems:
            continue
        for name in run.notes:
            figure = f"{run.bench}.{name}"
            lines.append(f"- For information, the {run.name} run gives {name} = {value_text(run, name)}. The limit of"
                         f" {limit_text(figure)} holds at the typical corner only.")
    lines.append("")

    # design margins
    lines += ["Design margins", "--------------", ""]
    targets = ", ".join(f"{bench}.{name} {Limit(*bounds).text(units.get(f'{bench}.{name}', ''))}"
                        for bench, names in TARGETS.items() for name, bounds in names.items())
    lines += [f"The design targets are tighter than the limits: {targets}.", ""]
    short = [run for run in runs if run.short and not run.problems]
    finished = sum(1 for run in runs if not run.problems)
    if not finished:
        lines += ["No run finished, so no margin could be read.", ""]
    elif not short:
        lines += [f"None of the {finished} runs that finished is short of its design target.", ""]
    for run in short:
        for name in run.short:
            lines.append(f"- The {run.name} run gives {name} = {value_text(run, name)}, inside the limit but short of the"
                         f" design target of {Limit(*TARGETS[run.bench][name]).text(units.get(f'{run.bench}.{name}', ''))}.")
    lines.append("")

    # operating points
    lines += [
        "Operating points",
        "----------------",
        "",
        "A transient operating point is no result, so such a run counts as failed. A solution found after gmin stepping failed",
        "can be the zero-current state of a self-biased cell, so the printed currents of such a run must be checked.",
        "",
    ]
    flagged = [run for run in runs if run.transient_op or run.gmin_failed]
    if flagged:
        rows = [[run.name, "yes" if run.transient_op else "no", "failed" if run.gmin_failed else "completed",
                 "yes" if run.source_stepped else "no"] for run in flagged]
        lines += table(["Run", "Transient op", "Gmin stepping", "Source stepping completed"], rows)
    else:
        checked = sum(1 for run in runs if run.label and run.conditions)
        lines += [f"None of the {checked} ngspice logs read shows 'Transient op started' or a failed gmin step.", ""]

    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the folder that holds one folder per crossing")
    parser.add_argument("document", type=Path, help="the reStructuredText file to write")
    arguments = parser.parse_args(argv)
    limits, units = load_limits()
    runs = collect(arguments.runs, limits)
    write(runs, limits, units, arguments.document)
    failed = sum(run.status == "failed" for run in runs)
    missed = sum(run.status == "missed" for run in runs)
    print(f"crossings: {len(runs)} runs, {failed} failed, {missed} missed a limit; wrote {arguments.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
