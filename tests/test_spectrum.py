import math
from pathlib import Path

import numpy
import pytest

from meas import spectrum

CASES = Path(__file__).parent / "cases"
TONES = [26.5e9, 28.0e9, 29.5e9]
COLUMNS = ["ifout", "vsupply", "isupply"]


def measure(name, tones=TONES):
    time, values = spectrum.load_record(CASES / name, COLUMNS)
    values["isupply"] = -values["isupply"]
    return spectrum.conversion(time, values, tones, 26e9, -30.0, 2e-9)


def test_known_tones_are_recovered():
    figures = measure("three_tone.dat")
    assert figures["cg_26g5_db"] == pytest.approx(8.0, abs=0.05)
    assert figures["cg_28g0_db"] == pytest.approx(7.5, abs=0.05)
    assert figures["cg_29g5_db"] == pytest.approx(6.0, abs=0.05)
    assert figures["lo_ifout_dbm"] == pytest.approx(-45.0, abs=0.05)
    assert figures["lo2_ifout_dbm"] == pytest.approx(-35.0, abs=0.05)
    assert figures["pdc_mw"] == pytest.approx(82.5, rel=1e-3)


def test_six_db_gain_error_is_caught():
    nominal = measure("three_tone.dat")
    low = measure("three_tone_gain_low.dat")
    assert nominal["cg_28g0_db"] - low["cg_28g0_db"] == pytest.approx(6.0, abs=0.05)
    assert low["cg_28g0_db"] < 4.0 < nominal["cg_28g0_db"]
    assert low["cg_26g5_db"] == pytest.approx(nominal["cg_26g5_db"], abs=0.01)


def test_tone_order_does_not_matter():
    forward = measure("three_tone.dat", TONES)
    backward = measure("three_tone.dat", TONES[::-1])
    assert forward == backward


def test_truncated_record_fails():
    with pytest.raises(spectrum.RecordError, match="truncated"):
        measure("truncated.dat")


def test_noncoherent_record_fails():
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        measure("noncoherent.dat")


def test_tone_off_the_period_grid_fails():
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        measure("three_tone.dat", [26.7e9, 28.0e9, 29.5e9])


def test_garbled_record_fails():
    with pytest.raises(spectrum.RecordError):
        measure("garbled.dat")


def test_missing_record_fails():
    with pytest.raises(spectrum.RecordError):
        measure("absent.dat")


@pytest.mark.parametrize("name", ["truncated.dat", "noncoherent.dat", "garbled.dat"])
def test_command_exits_nonzero_on_bad_record(name, capsys):
    code = spectrum.main([str(CASES / name), "--tones", "26.5,28,29.5", "--lo", "26", "--pin", "-30", "--period", "2", "--supply"])
    assert code != 0
    assert "spectrum:" in capsys.readouterr().err


def test_command_prints_figures(capsys):
    code = spectrum.main([str(CASES / "three_tone.dat"), "--tones", "28,29.5,26.5", "--lo", "26", "--pin", "-30", "--period", "2", "--supply"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert code == 0
    assert math.isclose(float(printed["cg_29g5_db"]), 6.0, abs_tol=0.05)


def test_tone_names():
    assert [spectrum.tone_name(tone) for tone in TONES] == ["26g5", "28g0", "29g5"]


def test_drift_removal_keeps_a_periodic_signal():
    count = 2000
    position = numpy.arange(count)
    periodic = numpy.cos(2 * math.pi * 3 * position / (count // 2)) + 0.2 * numpy.sin(2 * math.pi * 7 * position / (count // 2))
    drift = 0.5 * numpy.exp(-position / 4000)
    cleaned = spectrum.remove_drift(periodic + drift)
    assert numpy.ptp(cleaned - periodic) < 1e-3 * numpy.ptp(drift)


def test_drift_removal_leaves_a_tone_that_does_not_repeat():
    count = 2000
    position = numpy.arange(count)
    # 3.5 cycles in each half, so the halves differ by the tone itself
    tone = numpy.cos(2 * math.pi * 3.5 * position / (count // 2))
    amplitude = spectrum.spectrum(spectrum.remove_drift(tone))
    assert amplitude[7] == pytest.approx(1.0, rel=0.05)


def test_drift_removal_needs_two_halves():
    with pytest.raises(spectrum.RecordError, match="halves"):
        spectrum.remove_drift(numpy.zeros(11))
