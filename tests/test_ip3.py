import functools
import math
from pathlib import Path

import numpy
import pytest

from meas import ip3, spectrum

CASES = Path(__file__).parent / "cases"
TONES = [28.0e9, 28.5e9]
SWEEP = list(range(-40, -18, 3))
IIP3_DBM = 5.0
GAIN_DB = 8.0
LIMITER_GAIN = 10 ** (GAIN_DB / 20)
LIMITER_SWING = 0.3


def record_name(prefix, pin):
    return f"{prefix}_m{-pin}.dat"


def measure(name, tones=TONES, lo_hz=26e9):
    time, values = spectrum.load_record(CASES / name, ["ifout"])
    return ip3.two_tone(time, values["ifout"], tones, lo_hz, 4e-9)


@functools.cache
def sweep(prefix, pins=tuple(SWEEP)):
    return [measure(record_name(prefix, pin)) for pin in pins]


def fit(prefix, side="low", pins=tuple(SWEEP)):
    rows = sweep(prefix, pins)
    return ip3.fit_ip3(list(pins), *([row[f"{name}_{side}_dbm"] for row in rows] for name in ("fund", "im3")),
                       floor=[row[f"im3_{side}_floor"] for row in rows])


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def limiter_gain_db(pin_dbm):
    """Single-tone gain of y = 0.3 tanh(a1 x / 0.3), from one period sampled finely."""
    phase = numpy.linspace(0, 2 * math.pi, 4096, endpoint=False)
    swing = amplitude(pin_dbm)
    output = LIMITER_SWING * numpy.tanh(LIMITER_GAIN * swing * numpy.cos(phase) / LIMITER_SWING)
    return 20 * math.log10(2 * numpy.mean(output * numpy.cos(phase)) / swing)


def command(capsys, records, tones="28.0,28.5", extra=()):
    code = ip3.main(["--tones", tones, "--lo", "26", "--period", "4", *extra, *records])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_known_iip3_is_recovered():
    for side in ("low", "high"):
        figures = fit("two_tone", side)
        assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.5)
        assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.1)
        assert figures["oip3_dbm"] == pytest.approx(figures["iip3_dbm"] + figures["gain_db"])
        assert (figures["fit_from_dbm"], figures["fit_to_dbm"]) == (-37.0, -19.0)


def test_tone_order_does_not_matter():
    assert measure("two_tone_m28.dat", TONES) == measure("two_tone_m28.dat", TONES[::-1])

    # an LO above both tones mirrors the IF, so the sides trade places
    below = measure("two_tone_m28.dat", lo_hz=26e9)
    above = measure("two_tone_m28.dat", lo_hz=30.5e9)
    for name in ("fund", "im3"):
        assert above[f"{name}_low_dbm"] == below[f"{name}_high_dbm"]
        assert above[f"{name}_high_dbm"] == below[f"{name}_low_dbm"]


def test_six_db_gain_error_is_caught():
    nominal = fit("two_tone")
    low = fit("two_tone_gain_low")
    assert nominal["gain_db"] - low["gain_db"] == pytest.approx(6.0, abs=0.1)
    assert nominal["iip3_dbm"] - low["iip3_dbm"] == pytest.approx(3.0, abs=0.2)


def test_truncated_record_fails():
    with pytest.raises(spectrum.RecordError, match="truncated"):
        measure("two_tone_truncated.dat")


def test_noncoherent_record_fails():
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        measure("two_tone_noncoherent.dat")


def test_one_period_of_two_ns_is_refused():
    time, values = spectrum.load_record(CASES / "two_tone_m28.dat", ["ifout"])
    with pytest.raises(spectrum.RecordError, match="free bin"):
        ip3.two_tone(time, values["ifout"], TONES, 26e9, 2e-9)


def test_wrong_im3_slope_fails():
    with pytest.raises(ip3.FitError, match="IM3 slopes"):
        fit("two_tone_slope2", pins=tuple(SWEEP[:4]))


def test_floor_powers_are_left_out():
    rows = sweep("two_tone")
    assert [row["im3_low_floor"] or row["im3_high_floor"] for row in rows] == [True] + [False] * 7

    # a floor reading of zero must neither enter the fit nor break it
    fund = [row["fund_low_dbm"] for row in rows]
    im3 = [row["im3_low_dbm"] for row in rows]
    dropped = ip3.fit_ip3(SWEEP, fund, [-math.inf, -math.inf] + im3[2:], floor=[True, True] + [False] * 6)
    assert dropped == ip3.fit_ip3(SWEEP[2:], fund[2:], im3[2:])
    assert dropped["fit_from_dbm"] == -34.0


def test_p1db_of_a_soft_limiter():
    small_signal = 20 * math.log10(LIMITER_GAIN)
    low, high = -40.0, 10.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if limiter_gain_db(middle) > small_signal - 1 else (low, middle)
    pins = list(range(-40, 1, 2))
    assert ip3.fit_p1db(pins, [limiter_gain_db(pin) for pin in pins]) == pytest.approx(low, abs=0.2)


def test_p1db_needs_compression_and_a_small_signal_start():
    with pytest.raises(ip3.FitError, match="never falls"):
        ip3.fit_p1db(list(range(-40, -19, 2)), [limiter_gain_db(pin) for pin in range(-40, -19, 2)])
    with pytest.raises(ip3.FitError, match="small-signal"):
        ip3.fit_p1db(list(range(-16, 1, 2)), [limiter_gain_db(pin) for pin in range(-16, 1, 2)])


def test_command_prints_figures_and_table(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    records = [f"{pin}={record_name('two_tone', pin)}" for pin in SWEEP]
    table = tmp_path / "ip3.csv"
    code, out, err = command(capsys, records[::-1], tones="28.5,28.0", extra=["--csv", str(table)])
    printed = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert code == 0 and err == ""
    assert list(printed) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "oip3_dbm", "gain_db", "fit_from_dbm", "fit_to_dbm"]
    assert float(printed["iip3_dbm"]) == pytest.approx(IIP3_DBM, abs=0.5)
    assert float(printed["iip3_dbm"]) == min(float(printed["iip3_low_dbm"]), float(printed["iip3_high_dbm"]))
    assert printed == dict(line.split(" = ") for line in command(capsys, records)[1].strip().split("\n"))

    lines = table.read_text().strip().split("\n")
    assert lines[0] == "pin_dbm,fund_low_dbm,fund_high_dbm,im3_low_dbm,im3_high_dbm,used"
    assert [line.split(",")[0] for line in lines[1:]] == [str(pin) for pin in SWEEP]
    assert [line.split(",")[-1] for line in lines[1:]] == ["0"] + ["1"] * 7


@pytest.mark.parametrize("name", ["garbled.dat", "two_tone_truncated.dat", "two_tone_noncoherent.dat", "absent.dat"])
def test_command_fails_on_bad_record(name, capsys):
    records = [f"{pin}={CASES / record_name('two_tone', pin)}" for pin in SWEEP[:-1]] + [f"-19={CASES / name}"]
    code, out, err = command(capsys, records)
    assert code == 1
    assert out == ""
    assert err.startswith("ip3: ")


def test_command_fails_on_wrong_slope(capsys):
    code, out, err = command(capsys, [f"{pin}={CASES / record_name('two_tone_slope2', pin)}" for pin in SWEEP[:4]])
    assert (code, out) == (1, "")
    assert "IM3 slopes" in err


def test_slow_drift_is_taken_off():
    # an if port still settling, as after the lo ramps in: 1 mV decaying with a 10 ns time constant
    time, values = spectrum.load_record(CASES / "two_tone_m28.dat", ["ifout"])
    clean = ip3.two_tone(time, values["ifout"], TONES, 26e9, 4e-9)
    drifting = ip3.two_tone(time, values["ifout"] + 1e-3 * numpy.exp(-(time - time[0]) / 10e-9), TONES, 26e9, 4e-9)
    assert not drifting["im3_low_floor"] and not drifting["im3_high_floor"]
    for name in ("fund_low_dbm", "fund_high_dbm", "im3_low_dbm", "im3_high_dbm"):
        assert drifting[name] == pytest.approx(clean[name], abs=0.05)


def test_a_tone_that_does_not_repeat_in_half_the_record_is_refused():
    time, values = spectrum.load_record(CASES / "two_tone_m28.dat", ["ifout"])
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        # the if tones and products repeat in 4 ns, the lo only in 4 ns and not in 2
        ip3.two_tone(time, values["ifout"], (28.0e9, 29.0e9), 26.25e9, 4e-9)
