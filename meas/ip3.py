"""Two-tone third-order intercept and 1 dB compression from a sweep of coherent transient records."""

import argparse
import math
import os
import re
import sys

import numpy

from meas.spectrum import RecordError, load_record, remove_drift, spectrum, tone_bin, tone_power_dbm, window

FUNDAMENTAL_SLOPE = 1.0
IM3_SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
FIT_POWERS = 3
SMALL_SIGNAL_SPREAD_DB = 0.1
COMPRESSION_DB = 1.0
SWEEP_ENTRY = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)=")


class FitError(RecordError):
    pass


def dbm(peak, load_ohm):
    if peak <= 0:
        return -math.inf
    return 10 * math.log10(peak ** 2 / (2 * load_ohm) / 1e-3)


def product_power(amplitude, bin_index, load_ohm):
    """Power of an IM3 product and whether it sits at the floor of the record."""
    try:
        power = tone_power_dbm(amplitude, bin_index, load_ohm)
    except RecordError:
        return dbm(amplitude[bin_index], load_ohm), True
    return power, not math.isfinite(power)


def two_tone(time, ifout, tones_hz, lo_hz, period, load_ohm=50.0):
    """IF tones and IM3 products of one record, each side named by its RF frequency."""
    if len(tones_hz) != 2 or tones_hz[0] == tones_hz[1]:
        raise RecordError(f"a two-tone record needs two distinct tones, got {', '.join(f'{tone / 1e9:g}' for tone in tones_hz)} GHz")
    low, high = sorted(tones_hz)
    record, _ = window(time, {"ifout": ifout}, period)

    bins = {
        "fund_low": tone_bin(abs(low - lo_hz), period),
        "fund_high": tone_bin(abs(high - lo_hz), period),
        "im3_low": tone_bin(abs(2 * low - high - lo_hz), period),
        "im3_high": tone_bin(abs(2 * high - low - lo_hz), period),
    }
    ordered = sorted(bins.values())
    if ordered[0] < 1 or ordered[-1] > len(record["ifout"]) // 2 or min(numpy.diff(ordered)) < 2:
        raise RecordError(f"the IF tones and IM3 products fall in bins {ordered}, which must be off DC with a free bin between them (lengthen the period)")

    # the if port settles for tens of ns after the lo ramps in. every tone and product repeats
    # within half the record, so that slow drift is fitted from the two halves and taken off
    for frequency in (low, high, lo_hz):
        tone_bin(frequency, period / 2)
    amplitude = spectrum(remove_drift(record["ifout"]))

    figures = {
        "fund_low_dbm": tone_power_dbm(amplitude, bins["fund_low"], load_ohm),
        "fund_high_dbm": tone_power_dbm(amplitude, bins["fund_high"], load_ohm),
    }
    for side in ("low", "high"):
        figures[f"im3_{side}_dbm"], figures[f"im3_{side}_floor"] = product_power(amplitude, bins[f"im3_{side}"], load_ohm)
    return figures


def sweep_order(pins_dbm, *columns):
    if any(len(column) != len(pins_dbm) for column in columns):
        raise FitError("the sweep columns differ in length")
    if len(set(pins_dbm)) != len(pins_dbm):
        raise FitError("the sweep repeats an input power")
    order = sorted(range(len(pins_dbm)), key=lambda index: pins_dbm[index])
    return [[column[index] for index in order] for column in (pins_dbm, *columns)]


def fit_ip3(pins_dbm, fund_dbm, im3_dbm, floor=None):
    """Slope 1 and slope 3 lines through the longest run of powers that follows both laws."""
    if floor is None:
        floor = [False] * len(pins_dbm)
    pins, fund, im3, floor = sweep_order(pins_dbm, fund_dbm, im3_dbm, floor)
    usable = [not flag and math.isfinite(f) and math.isfinite(i) for f, i, flag in zip(fund, im3, floor)]

    # longest run of lawful steps
    best, start = (0, 0), 0
    slopes = []
    for index in range(len(pins) - 1):
        fund_slope = im3_slope = math.nan
        if usable[index] and usable[index + 1]:
            step = pins[index + 1] - pins[index]
            fund_slope = (fund[index + 1] - fund[index]) / step
            im3_slope = (im3[index + 1] - im3[index]) / step
        slopes.append((fund_slope, im3_slope))
        lawful = abs(fund_slope - FUNDAMENTAL_SLOPE) <= SLOPE_TOLERANCE and abs(im3_slope - IM3_SLOPE) <= SLOPE_TOLERANCE
        if not lawful:
            start = index + 1
        elif index + 1 - start > best[1] - best[0]:
            best = (start, index + 1)
    first, last = best
    if last - first + 1 < FIT_POWERS:
        listed = ", ".join(f"{fund_slope:.2f}/{im3_slope:.2f}" for fund_slope, im3_slope in slopes)
        raise FitError(
            f"no {FIT_POWERS} neighbouring powers have fundamental slopes within {SLOPE_TOLERANCE:g} of {FUNDAMENTAL_SLOPE:g} "
            f"and IM3 slopes within {SLOPE_TOLERANCE:g} of {IM3_SLOPE:g} (fundamental/IM3 slopes: {listed or 'none'})")

    run = slice(first, last + 1)
    gain = float(numpy.mean(numpy.array(fund[run]) - numpy.array(pins[run])))
    im3_intercept = float(numpy.mean(numpy.array(im3[run]) - IM3_SLOPE * numpy.array(pins[run])))
    iip3 = (gain - im3_intercept) / (IM3_SLOPE - FUNDAMENTAL_SLOPE)
    return {
        "iip3_dbm": iip3,
        "oip3_dbm": iip3 + gain,
        "gain_db": gain,
        "fit_from_dbm": float(pins[first]),
        "fit_to_dbm": float(pins[last]),
    }


def fit_p1db(pins_dbm, gain_db):
    """Input power where the gain has fallen 1 dB below its value at the lowest power."""
    pins, gains = sweep_order(pins_dbm, gain_db)
    if len(pins) < 2:
        raise FitError("the compression sweep needs at least two powers")
    if abs(gains[1] - gains[0]) > SMALL_SIGNAL_SPREAD_DB:
        raise FitError(
            f"the sweep has no small-signal start: the gain moves {gains[1] - gains[0]:+.2f} dB "
            f"between {pins[0]:g} and {pins[1]:g} dBm, more than {SMALL_SIGNAL_SPREAD_DB:g} dB")
    target = gains[0] - COMPRESSION_DB
    for index in range(1, len(pins)):
        if gains[index] <= target:
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return pins[index - 1] + fraction * (pins[index] - pins[index - 1])
    raise FitError(f"the gain never falls {COMPRESSION_DB:g} dB below {gains[0]:.2f} dB up to {pins[-1]:g} dBm")


def record_path(text):
    if not os.path.isabs(text) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], text)
    return text


def sweep_entry(text):
    pin, separator, path = text.partition("=")
    if not separator or not path:
        raise ValueError(f"{text!r} is not PIN=RECORD")
    try:
        return float(pin), record_path(path)
    except ValueError:
        raise ValueError(f"{text!r} does not start with an input power in dBm") from None


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(1, f"ip3: {message}\n")


def fit_sides(rows):
    """IP3 fits of both sides of a sweep, from (pin, two_tone figures) rows in any order."""
    rows = sorted(rows, key=lambda row: row[0])
    pins = [pin for pin, _ in rows]
    fits = {}
    for side in ("low", "high"):
        column = [[figures[f"{name}_{side}_dbm"] for _, figures in rows] for name in ("fund", "im3")]
        flags = [figures[f"im3_{side}_floor"] for _, figures in rows]
        try:
            fits[side] = fit_ip3(pins, *column, floor=flags)
        except FitError as error:
            raise FitError(f"{side} IM3 side: {error}") from None
    return fits


def summary(fits):
    """The worse side's IP3, gain and fit range, with both sides' IIP3."""
    worse = min(("low", "high"), key=lambda side: fits[side]["iip3_dbm"])
    return {
        "iip3_dbm": fits[worse]["iip3_dbm"],
        "iip3_low_dbm": fits["low"]["iip3_dbm"],
        "iip3_high_dbm": fits["high"]["iip3_dbm"],
        **{name: fits[worse][name] for name in ("oip3_dbm", "gain_db", "fit_from_dbm", "fit_to_dbm")},
    }


def measure(arguments):
    tones = [float(word) * 1e9 for word in arguments.tones.split(",")]
    if len(tones) != 2:
        raise ValueError(f"--tones needs two RF tones, got {arguments.tones!r}")
    entries = [sweep_entry(text) for text in arguments.records]
    rows = []
    for pin, path in sorted(entries):
        time, values = load_record(path, ["ifout"])
        try:
            rows.append((pin, two_tone(time, values["ifout"], tones, arguments.lo * 1e9, arguments.period * 1e-9, arguments.load)))
        except RecordError as error:
            raise RecordError(f"{path}: {error}") from None
    return rows, fit_sides(rows)


def write_table(path, rows, fits):
    with open(path, "w") as table:
        table.write("pin_dbm,fund_low_dbm,fund_high_dbm,im3_low_dbm,im3_high_dbm,used\n")
        for pin, figures in rows:
            used = all(fit["fit_from_dbm"] <= pin <= fit["fit_to_dbm"] for fit in fits.values())
            powers = ",".join(f"{figures[name]:.4f}" for name in ("fund_low_dbm", "fund_high_dbm", "im3_low_dbm", "im3_high_dbm"))
            table.write(f"{pin:g},{powers},{int(used)}\n")


def main(argv=None):
    parser = Parser(prog="ip3", description=__doc__)
    parser.add_argument("records", nargs="*", metavar="PIN=RECORD", help="available power of each tone in dBm and the wrdata file of ifout at that power")
    parser.add_argument("--tones", required=True, help="two RF tones in GHz, comma-separated")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in GHz")
    parser.add_argument("--period", type=float, required=True, help="record period in ns, spanning every tone and product")
    parser.add_argument("--load", type=float, default=50.0, help="IF load in ohm")
    parser.add_argument("--csv", help="write the sweep table here")

    # argparse takes -30=record for an option, so sweep entries are picked out first
    argv = sys.argv[1:] if argv is None else list(argv)
    entries = [word for word in argv if SWEEP_ENTRY.match(word)]
    arguments = parser.parse_args([word for word in argv if not SWEEP_ENTRY.match(word)])
    arguments.records = entries + arguments.records
    if not arguments.records:
        parser.error("no PIN=RECORD entries")
    try:
        rows, fits = measure(arguments)
        figures = summary(fits)
        if arguments.csv:
            write_table(arguments.csv, rows, fits)
    except (RecordError, ValueError, OSError) as error:
        print(f"ip3: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
