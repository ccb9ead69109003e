import math
import subprocess
from pathlib import Path

import pytest

from meas import spectrum

MODEL = Path(__file__).resolve().parent.parent / "build" / "model" / "Vtestbench"
STEP_S = 0.5e-12
LO_HZ = 26e9

# a linear chain with a hard-switched quad, whose terms each test sets on its own
LINEAR = {
    "rf_gm": 0.01, "rf_pole_hz": 1e13, "rf_g3": 0, "rf_g3q": 0, "rf_limit": 1.0,
    "share": 1.0, "division_d3": 0, "division_d3q": 0, "division_d5": 0,
    "balun_gain": 1.0, "balun_cm_re": 0, "balun_cm_im": 0,
    "quad_vt2": 0.02, "quad_efficiency": 1.0, "quad_b3": 0, "quad_b3q": 0,
    "tail_a": 1.0, "tail_b": 1.0, "offset_a": 0, "offset_b": 0,
    "load_r": 100.0, "load_pole_hz": 1e13,
    "buffer_gain": 1.0, "buffer_pole_hz": 1e13, "buffer_g3": 0, "buffer_g5": 0,
    "feed_cm_re": 0, "feed_cm_im": 0, "feed_fixed_re": 0, "feed_fixed_im": 0,
}


def run(tmp_path, name, tones, pin_dbm, period, **terms):
    if not MODEL.exists():
        pytest.fail(f"{MODEL} is not built (make model)")
    path = tmp_path / f"{name}.dat"
    arguments = [str(MODEL), f"+out={path}", f"+step_s={STEP_S}", f"+stop_s={2 * period + 2e-9}", f"+record_s={period}",
                 f"+pin_dbm={pin_dbm}", "+lo_dbm=0", f"+lo_hz={LO_HZ}"]
    arguments += [f"+tone{index + 1}_hz={tone}" for index, tone in enumerate(tones)]
    arguments += [f"+{key}={value:.9g}" for key, value in {**LINEAR, **terms}.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return spectrum.load_record(path, ["ifout"])


def gain_db(tmp_path, pin_dbm, tail):
    time, values = run(tmp_path, f"tone_{pin_dbm}_{tail}", (28e9,), pin_dbm, 2e-9, tail_a=tail, tail_b=tail)
    return spectrum.conversion(time, values, (28e9,), LO_HZ, pin_dbm, 2e-9)["cg_28g0_db"]


def test_pair_cuts_off_at_its_tail(tmp_path):
    # at -20 dBm each pair carries 0.32 mA of rf against a 1 mA tail, at 0 dBm 3.2 mA
    assert gain_db(tmp_path, -20, 1e-3) == pytest.approx(gain_db(tmp_path, -20, 1.0), abs=0.01)
    assert gain_db(tmp_path, 0, 1.0) == pytest.approx(gain_db(tmp_path, -20, 1.0), abs=0.01)
    assert gain_db(tmp_path, 0, 1e-3) < gain_db(tmp_path, 0, 1.0) - 1.0
