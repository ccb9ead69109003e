"""Tone powers and conversion gain from a coherent transient record."""

import argparse
import math
import os
import sys

import numpy

LEAKAGE_LIMIT_DBC = -30.0


class RecordError(Exception):
    pass


def load_record(path, columns):
    """Read an ngspice wrdata file: a time column before each vector. Returns time and the named columns."""
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from None
    if rows.shape[0] < 8 or rows.shape[1] != 2 * len(columns):
        raise RecordError(f"{path}: expected {2 * len(columns)} columns and a record, found shape {rows.shape}")
    time = rows[:, 0]
    for index in range(1, len(columns)):
        if not numpy.allclose(rows[:, 2 * index], time, rtol=0, atol=1e-15):
            raise RecordError(f"{path}: the vectors do not share one time scale")
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(columns)}


def window(time, values, period):
    """The last whole period of a uniformly sampled record, as N samples."""
    step = numpy.diff(time)
    if numpy.any(step <= 0) or numpy.ptp(step) > 1e-3 * step.mean():
        raise RecordError("the record is not uniformly sampled (linearize it before writing)")
    step = step.mean()
    count = int(round(period / step))
    if abs(count * step - period) > 1e-3 * step:
        raise RecordError(f"the sample step {step:.4g} s does not divide the period {period:.4g} s")
    if len(time) < count + 1:
        raise RecordError(f"the record is truncated: {len(time) - 1} steps where one period needs {count}")
    return {name: column[-count - 1:-1] for name, column in values.items()}, step


def remove_drift(samples, order=3):
    """The samples less a slow drift, for a record whose signal repeats once within it.

    The drift is a polynomial of the given order, fitted to the difference of the record's two
    halves, in which every periodic part cancels. A part that is neither periodic nor slow stays
    and shows as leakage."""
    count = len(samples)
    if count % 2:
        raise RecordError(f"a record of {count} samples has no two equal halves")
    half = count // 2
    position = numpy.arange(count) / count
    start = position[:half]
    powers = range(1, order + 1)
    basis = numpy.column_stack([(start + 0.5) ** power - start ** power for power in powers])
    coefficients, *_ = numpy.linalg.lstsq(basis, samples[half:] - samples[:half], rcond=None)
    return samples - sum(coefficient * position ** power for coefficient, power in zip(coefficients, powers))


def spectrum(samples):
    """Peak amplitude of each bin of one coherent period (bin k is k / period)."""
    amplitude = numpy.abs(numpy.fft.rfft(samples)) / len(samples)
    amplitude[1:] *= 2
    return amplitude


def tone_bin(frequency, period):
    position = frequency * period
    if abs(position - round(position)) > 1e-6:
        raise RecordError(f"the record is not coherent: {frequency / 1e9:g} GHz is not a whole number of cycles in {period * 1e9:g} ns")
    return int(round(position))


def tone_power_dbm(amplitude, bin_index, load_ohm):
    """Power of one tone into the load, refusing a bin whose neighbours show leakage."""
    peak = amplitude[bin_index]
    if peak <= 0:
        return -math.inf
    for side in (bin_index - 1, bin_index + 1):
        if 0 < side < len(amplitude) and 20 * math.log10(amplitude[side] / peak) > LEAKAGE_LIMIT_DBC:
            raise RecordError(f"the record is not coherent: bin {side} is within {-LEAKAGE_LIMIT_DBC:g} dB of the tone in bin {bin_index}")
    return 10 * math.log10(peak ** 2 / (2 * load_ohm) / 1e-3)


def conversion(time, values, tones_hz, lo_hz, pin_dbm, period, load_ohm=50.0):
    """Conversion gain of each tone against the available input power, the LO and 2 LO bins at the output, and the DC power."""
    record, _ = window(time, values, period)
    amplitude = spectrum(record["ifout"])
    figures = {}
    for tone in tones_hz:
        intermediate = abs(tone - lo_hz)
        figures[f"cg_{tone_name(tone)}_db"] = tone_power_dbm(amplitude, tone_bin(intermediate, period), load_ohm) - pin_dbm
    for harmonic, name in ((1, "lo_ifout_dbm"), (2, "lo2_ifout_dbm")):
        peak = amplitude[tone_bin(harmonic * lo_hz, period)]
        figures[name] = 10 * math.log10(max(peak, 1e-30) ** 2 / (2 * load_ohm) / 1e-3)
    if "vsupply" in record and "isupply" in record:
        figures["pdc_mw"] = float(numpy.mean(record["vsupply"] * record["isupply"])) * 1e3
    return figures


def tone_name(frequency):
    """26.5e9 becomes 26g5, as the figure names have it."""
    whole, tenth = divmod(int(round(frequency / 1e8)), 10)
    return f"{whole}g{tenth}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file with ifout, then optionally the supply voltage and current")
    parser.add_argument("--tones", required=True, help="RF tones in GHz, comma-separated")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in GHz")
    parser.add_argument("--pin", type=float, required=True, help="available power of each tone in dBm")
    parser.add_argument("--period", type=float, required=True, help="record period in ns")
    parser.add_argument("--load", type=float, default=50.0, help="IF load in ohm")
    parser.add_argument("--supply", action="store_true", help="the record also holds supply voltage and current")
    arguments = parser.parse_args(argv)
    path = arguments.record
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    columns = ["ifout", "vsupply", "isupply"] if arguments.supply else ["ifout"]
    try:
        tones = [float(word) * 1e9 for word in arguments.tones.split(",")]
        time, values = load_record(path, columns)
        if arguments.supply:
            values["isupply"] = -values["isupply"]
        figures = conversion(time, values, tones, arguments.lo * 1e9, arguments.pin, arguments.period * 1e-9, arguments.load)
    except (RecordError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
