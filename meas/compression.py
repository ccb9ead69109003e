"""Input 1 dB compression from a sweep of single-tone coherent transient records."""

import argparse
import sys

from meas import ip3
from meas.spectrum import RecordError, conversion, load_record, tone_name


def measure(entries, tone_hz, lo_hz, period, load_ohm=50.0):
    rows = []
    for pin, path in sorted(entries):
        time, values = load_record(path, ["ifout"])
        try:
            gain = conversion(time, values, (tone_hz,), lo_hz, pin, period, load_ohm)[f"cg_{tone_name(tone_hz)}_db"]
        except RecordError as error:
            raise RecordError(f"{path}: {error}") from None
        rows.append((pin, gain))
    pins, gains = zip(*rows)
    p1db = ip3.fit_p1db(list(pins), list(gains))
    return rows, {"p1db_dbm": p1db, "gain_db": gains[0], "output_p1db_dbm": p1db + gains[0] - ip3.COMPRESSION_DB}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compression", description=__doc__)
    parser.add_argument("--tone", type=float, required=True, help="RF tone in GHz")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in GHz")
    parser.add_argument("--period", type=float, required=True, help="record period in ns")
    parser.add_argument("--load", type=float, default=50.0, help="IF load in ohm")
    parser.add_argument("--csv", help="write the sweep table here")

    # argparse takes -30=record for an option, so sweep entries are picked out first
    argv = sys.argv[1:] if argv is None else list(argv)
    records = [word for word in argv if ip3.SWEEP_ENTRY.match(word)]
    arguments = parser.parse_args([word for word in argv if not ip3.SWEEP_ENTRY.match(word)])
    if not records:
        print("compression: no PIN=RECORD entries", file=sys.stderr)
        return 1
    try:
        entries = [ip3.sweep_entry(text) for text in records]
        rows, figures = measure(entries, arguments.tone * 1e9, arguments.lo * 1e9, arguments.period * 1e-9, arguments.load)
        if arguments.csv:
            with open(arguments.csv, "w") as table:
                table.write("pin_dbm,gain_db\n")
                table.writelines(f"{pin:g},{gain:.4f}\n" for pin, gain in rows)
    except (RecordError, ValueError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
