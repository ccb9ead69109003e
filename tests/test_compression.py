import math

import numpy
import pytest

from meas import compression

STEP = 4e-12
PERIOD = 2e-9
GAIN_DB = 8.0
SWING = 0.3


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def limiter(x):
    return SWING * numpy.tanh(10 ** (GAIN_DB / 20) * x / SWING)


def write_record(folder, pin_dbm):
    """One 28.0 GHz tone converted to 2.0 GHz through a soft limiter, settled over two periods."""
    time = numpy.arange(0, 2 * PERIOD + STEP / 2, STEP)
    ifout = limiter(amplitude(pin_dbm) * numpy.cos(2 * math.pi * 2.0e9 * time))
    path = folder / f"tone_{pin_dbm:g}.dat"
    numpy.savetxt(path, numpy.column_stack([time, ifout]), fmt="%.12e")
    return path


def limiter_gain_db(pin_dbm):
    phase = numpy.linspace(0, 2 * math.pi, 4096, endpoint=False)
    output = limiter(amplitude(pin_dbm) * numpy.cos(phase))
    return 20 * math.log10(2 * numpy.mean(output * numpy.cos(phase)) / amplitude(pin_dbm))


def test_p1db_of_a_soft_limiter(tmp_path, capsys):
    small_signal = limiter_gain_db(-40)
    low, high = -40.0, 10.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if limiter_gain_db(middle) > small_signal - 1 else (low, middle)
    records = [f"{pin}={write_record(tmp_path, pin)}" for pin in range(-30, 1, 2)]
    table = tmp_path / "gain.csv"
    assert compression.main(["--tone", "28.0", "--lo", "26", "--period", "2", "--csv", str(table), *records]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["p1db_dbm"]) == pytest.approx(low, abs=0.2)
    assert float(printed["gain_db"]) == pytest.approx(GAIN_DB, abs=0.05)
    assert table.read_text().splitlines()[0] == "pin_dbm,gain_db"


def test_a_sweep_without_compression_fails(tmp_path, capsys):
    records = [f"{pin}={write_record(tmp_path, pin)}" for pin in range(-40, -29, 2)]
    assert compression.main(["--tone", "28.0", "--lo", "26", "--period", "2", *records]) == 1
    assert "never falls" in capsys.readouterr().err


def test_no_records_fails(capsys):
    assert compression.main(["--tone", "28.0", "--lo", "26", "--period", "2"]) == 1
