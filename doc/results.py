import argparse
import csv
import itertools
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.crossings import BLOCK_NAMES, listed  # noqa: E402

SPEC = "build/signoff/canalmixer/spec"
LIMITS = "signoff/canalmixer.limits.toml"
NETLISTS = "build/signoff/canalmixer/netlists"
BLOCKS = ("mixer_core", "lo_balun", "if_buffer", "bias")
MODEL_BENCHES = ("model", "leakage")
DECIMALS = {"dB": 2, "dBm": 1, "mW": 1, "V": 3, "us": 2, "deg": 1}
CONDITION_WORDS = {"vdd": "{} V", "temp": "{} C", "vcc_ramp_us": "{} us ramp"}
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
MODES = ("hl", "lp")
SPURS = ("lo_ifout_dbm", "lo2_ifout_dbm")
# model parameter, its label, the scale to the shown unit and the block run it comes from
PARAMETERS = (
    ("rf_gm", "RF stage gm (mA/V of source emf)", 1e3, "rf_stage, three -30 dBm tones, LO off"),
    ("rf_pole_hz", "RF stage pole (GHz)", 1e-9, "rf_stage, three -30 dBm tones, LO off"),
    ("rf_g3", "RF stage cubic, in phase (A/V^3)", 1, "quad, two tones, LO on"),
    ("rf_g3q", "RF stage cubic, quadrature (A/V^3)", 1, "quad, two tones, LO on"),
    ("rf_limit", "RF stage limit (mA)", 1e3, "rf_stage, twice the Q3 current"),
    ("share", "current division into the quad", 1, "quad, two tones, LO on"),
    ("division_d3", "division cubic, in phase (1/A^2)", 1, "quad, two tones, LO on"),
    ("division_d3q", "division cubic, quadrature (1/A^2)", 1, "quad, two tones, LO on"),
    ("division_d5", "division fifth order (1/A^4)", 1, "compression, one -8 dBm tone"),
    ("balun_gain", "LO swing at the quad bases over the LO emf", 1, "quad, two tones, LO on"),
    ("tail_a", "quad pair tail (mA)", 1e3, "quad, mean pair emitter current"),
    ("quad_efficiency", "quad conversion over an ideal tanh pair", 1, "quad, two tones, LO on"),
    ("quad_b3", "quad pair cubic, in phase (1/A^2)", 1, "quad, two tones, LO on"),
    ("quad_b3q", "quad pair cubic, quadrature (1/A^2)", 1, "quad, two tones, LO on"),
    ("load_r", "load resistance (ohm)", 1, "load, ac into the load nodes"),
    ("load_pole_hz", "load pole (GHz)", 1e-9, "load, ac into the load nodes"),
    ("buffer_gain", "buffer gain into 50 ohm", 1, "load, ac into the load nodes"),
    ("buffer_pole_hz", "buffer pole (GHz)", 1e-9, "load, ac into the load nodes"),
    ("buffer_g3", "buffer cubic (1/V^2)", 1, "quad, two tones, LO on"),
    ("buffer_g5", "buffer fifth order (1/V^4)", 1, "compression, one -8 dBm tone"),
    ("buffer_oip3_dbm", "buffer's own output IP3 (dBm)", 1, "buffer, -5 dBm per tone at the IF port"),
    ("fit_side_high", "cubics fitted on the upper product (1) or the lower (0)", 1, "quad, the side worse at the IF port"),
)
# im3 against its tone along the chain in the quad run, on the side the cubics are fitted on
NODES = (("i_rf", "Q3 and Q4 collectors"), ("i_quad", "quad emitters"), ("i_out", "quad collectors"), ("v_load", "load nodes"),
         ("v_if", "IF port"))
GAINS = ("cg_26g5_db", "cg_28g0_db", "cg_29g5_db")
LEAKAGE = ("lo_if_dbm", "lo_if_tail_dbm", "lo_if_common_dbm", "lo_if_residue_dbm", "lo_if_matched_model_dbm",
           "lo_if_matched_transistor_dbm")


class InputError(Exception):
    pass


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: cannot read the limits ({error})") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise InputError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
            if missing:
                raise InputError(f"{path}: no column {', '.join(sorted(missing))}")
            values = {}
            for line, entry in enumerate(reader, start=2):
                try:
                    value = float(entry["value"])
                    if not math.isfinite(value):
                        raise ValueError
                    values[(entry["row"], entry["where"])] = (value, entry["unit"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}, line {line}: value {entry['value']!r} is not a number") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the signoff values ({error}); run signoff first") from None
    return values




def check_extracted(folder):
    """The blocks that the run simulated as extracted; the core must be one of them."""
    drawn = []
    for block in BLOCKS:
        path = os.path.join(folder, f"{block}.spice")
        # a block simulated from its schematic may have no netlist of its own in the run
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            first = handle.readline()
        if "extracted" in first:
            drawn.append(block)
    if "mixer_core" not in drawn:
        raise InputError(f"{folder}: the run did not simulate the extracted mixer core")
    return drawn


def netlist_sentence(drawn):
    extracted = [BLOCK_NAMES[block] for block in BLOCKS if block in drawn]
    plain = [BLOCK_NAMES[block] for block in BLOCKS if block not in drawn]
    text = f"The {listed(extracted)} {'is' if len(extracted) == 1 else 'are'} simulated as extracted from their layouts (Magic, capacitance only) in every whole-circuit bench"
    if plain:
        text += f", the {listed(plain)} as {'a schematic' if len(plain) == 1 else 'schematics'}"
    return text + ", joined by estimated wire loads for the routes between the blocks."


def conditions(row, corners):
    """Every (corner, at) combination a row is judged at, spelt as signoff spells its 'where'."""
    judged = row.get("corners") or (["tt"] if "samples" in row else corners)
    at = row.get("at", {})
    keys = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    for corner in judged:
        for combination in itertools.product(*choices):
            yield " ".join([corner] + [f"{key}={value}" for key, value in zip(keys, combination)])


def condition_text(where):
    corner, *settings = where.split()
    words = [corner]
    for setting in settings:
        key, _, value = setting.partition("=")
        words.append(CONDITION_WORDS.get(key, key + " = {}").format(value))
    return ", ".join(words)


def number(value, unit, signed=False):
    text = f"{value:+.{DECIMALS.get(unit, 3)}f}" if signed else f"{value:.{DECIMALS.get(unit, 3)}f}"
    return f"{text} {unit}"


def limit_text(row):
    unit = row.get("unit", "")
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g} {unit}")
    return " and ".join(bounds)


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def source(row):
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return "model"
    return "transistors, extracted blocks"


def cell(text):
    return f"     - {text}" if text else "     -"


def list_table(caption, header, lines, widths):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for entries in [header] + lines:
        out.append(f"   * - {entries[0]}" if entries[0] else "   * -")
        out.extend(cell(entry) for entry in entries[1:])
    return out + [""]


def sampled(row, where, first, values, used):
    """One line for a mismatch row: the worst of its samples, every one of which must hold."""
    unit = row.get("unit", "")
    found = []
    for sample in range(1, row["samples"] + 1):
        key = (row["name"], f"{where} sample {sample}")
        if key in values:
            used.add(key)
            found.append((values[key][0], sample))
    place = f"{condition_text(where)}, {row['samples']} samples"
    if len(found) < row["samples"]:
        return [first, place, f"{row['samples'] - len(found)} samples not measured", limit_text(row), "", "missed", source(row)]
    value, sample = min(found, key=lambda entry: margin(row, entry[0]))
    slack = margin(row, value)
    return [first, f"{place} (worst: sample {sample})", number(value, unit), limit_text(row), number(slack, unit, signed=True),
            "met" if slack >= 0 else "missed", source(row)]


def results(corners, rows, values, run, drawn):
    described = []
    judged = []
    used = set()
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        described.append([name, row.get("about", ""), f"``{row['figure']}``"])
        for index, where in enumerate(conditions(row, corners)):
            first = name if index == 0 else ""
            unit = row.get("unit", "")
            if "samples" in row:
                judged.append(sampled(row, where, first, values, used))
                continue
            if (row["name"], where) not in values:
                judged.append([first, condition_text(where), "not measured", limit_text(row), "", "", source(row)])
                continue
            used.add((row["name"], where))
            value, printed_unit = values[(row["name"], where)]
            if printed_unit != unit:
                raise InputError(f"{row['name']} at {where}: values.csv gives {printed_unit!r}, the limits {unit!r}")
            slack = margin(row, value)
            status = "met" if slack >= 0 else "missed"
            judged.append([first, condition_text(where), number(value, unit), limit_text(row),
                           number(slack, unit, signed=True), status, source(row)])

    # a figure that no row and condition claims means the conditions above are spelt wrongly
    stray = sorted(set(values) - used)
    if stray:
        raise InputError("values.csv holds figures that no row of the limits claims: "
                         + ", ".join(f"{name} at {where}" for name, where in stray))

    text = [
        f"The figures come from the {run}. {netlist_sentence(drawn)} Every row must hold at each corner",
        "listed, and the margin is positive when the limit is met. Stretch rows are printed and gate nothing.",
    ]
    if any(line[2] == "not measured" for line in judged):
        text.append("A row with no figure in this run is marked not measured.")
    text.append("")
    text += list_table("Specification rows", ["Row", "Measures", "Bench figure"], described, (18, 60, 22))
    text += list_table(f"Figures by corner ({run})",
                       ["Row", "Corner", "Figure", "Limit", "Margin", "Status", "Source"], judged,
                       (16, 18, 13, 14, 12, 10, 17))
    return text


def read_printed(path, names):
    printed = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, separator, value = line.partition("=")
                if separator and name.strip() in names:
                    try:
                        printed[name.strip()] = float(value)
                        if not math.isfinite(printed[name.strip()]):
                            raise ValueError
                    except ValueError:
                        raise InputError(f"{path}: {name.strip()} is {value.strip()!r}, not a number") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the conversion bench's figures ({error})") from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return printed


def spurs(spec_folder, run):
    lines = []
    for mode in MODES:
        for corner in CORNERS:
            printed = read_printed(os.path.join(spec_folder, f"conversion_{mode}", corner, "post.log"), SPURS)
            lines.append([mode.upper(), corner] + [number(printed[name], "dBm").removesuffix(" dBm") for name in SPURS])
    return list_table(f"LO products at the IF port ({run}, extracted blocks)",
                      ["Mode", "Corner", "LO, 26 GHz (dBm)", "2 LO, 52 GHz (dBm)"], lines, (15, 25, 30, 30))


def significant(value):
    return f"{value:.4g}"


def model(spec_folder, run):
    printed = {}
    names = [f"{mode}_{name}" for mode in MODES for name in [entry[0] for entry in PARAMETERS] + list(GAINS)]
    names += [f"{mode}_model_{name}" for mode in MODES for name in GAINS]
    names += [f"{mode}_im3_{node}_{side}_dbc" for mode in MODES for node, _ in NODES for side in ("low", "high")]
    names += [f"{mode}_model_im3_{side}_dbc" for mode in MODES for side in ("low", "high")]
    for corner in CORNERS:
        printed[corner] = read_printed(os.path.join(spec_folder, "model", corner, "command.log"), names)
    header = ["Parameter"] + [f"{mode.upper()} {corner}" for mode in MODES for corner in CORNERS] + ["Block run"]
    lines = []
    for name, label, scale, block in PARAMETERS:
        lines.append([label] + [significant(printed[corner][f"{mode}_{name}"] * scale) for mode in MODES for corner in CORNERS] + [block])
    for name in GAINS:
        tone = name.split("_")[1].replace("g", ".")
        lines.append([f"gain at {tone} GHz, transistors (dB)"] + [f"{printed[corner][f'{mode}_{name}']:.2f}" for mode in MODES for corner in CORNERS]
                     + ["conversion, three -30 dBm tones"])
        lines.append([f"gain at {tone} GHz, model (dB)"] + [f"{printed[corner][f'{mode}_model_{name}']:.2f}" for mode in MODES for corner in CORNERS]
                     + ["model, the same tones"])

    def fitted_side(corner, mode):
        return "high" if printed[corner][f"{mode}_fit_side_high"] else "low"

    for node, label in NODES:
        lines.append([f"IM3 at the {label}, transistors (dBc)"]
                     + [f"{printed[corner][f'{mode}_im3_{node}_{fitted_side(corner, mode)}_dbc']:.1f}" for mode in MODES for corner in CORNERS]
                     + ["quad, the fitted side"])
    lines.append(["IM3 at the IF port, model (dBc)"]
                 + [f"{printed[corner][f'{mode}_model_im3_{fitted_side(corner, mode)}_dbc']:.1f}" for mode in MODES for corner in CORNERS]
                 + ["model, the quad run's tones"])
    return list_table(f"Model parameters and gains by mode and corner ({run}, extracted blocks)", header, lines,
                      (22,) + (7,) * (len(MODES) * len(CORNERS)) + (18,))


def leakage(spec_folder, run):
    samples = sorted(name for name in os.listdir(os.path.join(spec_folder, "leakage")) if "sample" in name) \
        if os.path.isdir(os.path.join(spec_folder, "leakage")) else []
    if not samples:
        raise InputError(f"{spec_folder}/leakage: no sample runs")
    figures = [read_printed(os.path.join(spec_folder, "leakage", sample, "command.log"), LEAKAGE) for sample in samples]
    worst = max(figures, key=lambda entry: entry["lo_if_dbm"])
    labels = {"lo_if_dbm": "LO at the IF port", "lo_if_tail_dbm": "tail mismatch term alone",
              "lo_if_common_dbm": "balun common-mode term alone", "lo_if_residue_dbm": "drawn quad's residue alone",
              "lo_if_matched_model_dbm": "model without mismatch", "lo_if_matched_transistor_dbm": "transistors without mismatch"}
    lines = []
    for name in LEAKAGE:
        column = sorted(entry[name] for entry in figures)
        lines.append([labels[name], f"{column[0]:.1f}", f"{column[len(column) // 2]:.1f}", f"{column[-1]:.1f}", f"{worst[name]:.1f}"])
    return list_table(f"LO at the IF port over {len(samples)} mismatch samples, tt, dBm ({run}, model with extracted-block terms)",
                      ["Term", "Lowest", "Median", "Highest", "Worst sample"], lines, (40, 15, 15, 15, 15))


def write(path, first_line, lines):
    with open(path, "w") as handle:
        handle.write("\n".join([first_line, ""] + lines).rstrip("\n") + "\n")
    print(f"results: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet results and LO product tables from the last signoff run.")
    parser.add_argument("--run", required=True, help="the run named in the tables, such as 'signoff run of commit abc1234'")
    parser.add_argument("--spec", default=SPEC)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--netlists", default=NETLISTS, help="the folder of block netlists that the run simulated")
    parser.add_argument("--out", default="doc/results.rst")
    parser.add_argument("--spurs", default="doc/spurs.rst")
    parser.add_argument("--model", default="doc/model.rst")
    parser.add_argument("--leakage", default="doc/leakage.rst")
    arguments = parser.parse_args()

    command = f"python3 doc/results.py --run '{arguments.run}'"
    try:
        drawn = check_extracted(arguments.netlists)
        corners, rows = read_limits(arguments.limits)
        values = read_values(os.path.join(arguments.spec, "values.csv"))
        table = results(corners, rows, values, arguments.run, drawn)
        spur_table = spurs(arguments.spec, arguments.run)
        model_table = model(arguments.spec, arguments.run)
        leakage_table = leakage(arguments.spec, arguments.run)
    except InputError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    write(arguments.out, f".. Generated by ``make results`` ({command}) from the signoff run's values. Do not edit.", table)
    write(arguments.spurs, f".. Generated by ``make results`` ({command}) from the conversion benches' output. Do not edit.",
          spur_table)
    write(arguments.model, f".. Generated by ``make results`` ({command}) from the model bench's output. Do not edit.", model_table)
    write(arguments.leakage, f".. Generated by ``make results`` ({command}) from the leakage bench's output. Do not edit.",
          leakage_table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
