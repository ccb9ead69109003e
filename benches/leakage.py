"""Leakage bench: the model's LO power at the IF port for one mismatch sample, untrimmed.

The sample's DC mismatch deck gives the tail currents, pair offsets and the change of the balun's
common mode. The fixed terms come from this bench's own runs of the circuit without mismatch: an
LO-only transient for the LO swing, the balun's common mode, the common-mode path and the drawn
quad's residue, the mismatch deck again, and the load and buffer at 26 GHz. For the samples of
CHECKED_SEEDS the LO-only transient also runs with the sample's mismatch, whose DC operating point
must repeat that of the sample's mismatch deck, and the model must come within MODEL_ERROR_DB of it."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from blocks import UNSOLVED, BenchError, Corner, deck, emf, printed, read, run_logs
from meas import model_fit, spectrum
from meas.ip3 import dbm
from model_bench import LO_HZ, MODEL, block_deck, fit_load, run_model

LO_EMF = emf(0.0)
PERIOD = 2e-9
# the lo-only run carries a common-mode tone at 26.5 GHz, so its record spans two lo periods
COMMON_HZ = 26.5e9
COMMON_CURRENT = 50e-6
LO_ONLY = {"lo_amplitude": LO_EMF, "common_current": COMMON_CURRENT}
LO_ONLY_TIMES = {"settle": 4e-9, "stop_time": 8e-9}

# worst and lowest model leakage over the 30 samples of the leakage bench at tt, commit cb66cf9
WORST_SEED = 1
LOWEST_SEED = 4
CHECKED_SEEDS = (WORST_SEED, LOWEST_SEED)
MODEL_ERROR_DB = 3.0
# dc figures that the lo-only deck repeats from the mismatch deck, with tolerances in mA, mA and mV.
# another gmin moves them by tens of nanoamps and a few microvolts, another draw by microamps and millivolts
DRAW_FIGURES = {"tail_ma": 1e-4, "tail_b_ma": 1e-4, "out_offset_mv": 1e-2}


def run_lo_only(corner, parameters, name):
    # no rf in these runs, so the rf stage, the division, the quad's rf terms and the buffer's cubic
    # take neutral values
    neutral = {"rf_gm": 0, "rf_pole_hz": 1e12, "rf_g3": 0, "rf_g3q": 0, "rf_limit": 1, "share": 1, "division_d3": 0, "division_d3q": 0, "division_d5": 0,
               "quad_efficiency": 1, "quad_b3": 0, "quad_b3q": 0, "buffer_g3": 0, "buffer_g5": 0}
    time, values = run_model(corner, {**neutral, **parameters}, name, (), -200.0, PERIOD)
    return spectrum.conversion(time, values, (), LO_HZ, 0.0, PERIOD)["lo_ifout_dbm"]


# gmin values tried in turn when a sample's operating point is not found. Which value converges
# changes from sample to sample, so several are kept, each run from scratch
GMIN_RETRIES = ("1e-12", "1e-9", "1e-11", "3e-10")


def solved(corner, name, deck_text, params, csparams=None, nominal=False):
    """A deck that checks that the tails carry current. A sample whose operating point fails at the
    configured gmin is run again at each gmin of GMIN_RETRIES until one converges, and the deck's
    own tail check still has to pass. The second figure counts the retries. A nominal run is the
    corner's shared one (Corner.shared), which the samples make once between them."""
    attempt = name
    for retry, gmin in enumerate((None,) + GMIN_RETRIES):
        if retry:
            attempt = f"{name}_gmin_{gmin}"
        options = gmin and f"gmin={gmin}"
        try:
            if nominal:
                return corner.shared(attempt, deck_text, params, csparams, checks_state=True, options=options), retry
            return corner.simulate(attempt, deck_text, params, csparams, checks_state=True, options=options), retry
        except BenchError as error:
            if UNSOLVED not in (str(error) + run_logs(corner.folder / attempt)).lower():
                raise
    raise BenchError(f"{name}: no operating point at any gmin of {', '.join(GMIN_RETRIES)} (see {corner.folder / attempt / 'run.log'})")


def offsets_run(corner, name, nominal=False):
    (_, text), retry = solved(corner, name, deck("benches/offsets.sp"), {}, None, nominal)
    return text, retry


def lo_phasors(folder):
    time, values = read(folder, ["v_lo_differential", "v_lo_common", "v_if"])
    return model_fit.phasors(time, values, 2 * PERIOD, (LO_HZ, COMMON_HZ),
                             coherent={"v_lo_differential": (LO_HZ,), "v_lo_common": (COMMON_HZ,)})


def same_draw(name, text, offsets_text):
    """Refuses a lo-only run whose dc operating point is not that of its mismatch deck."""
    for figure, tolerance in DRAW_FIGURES.items():
        here, there = printed(text, figure), printed(offsets_text, figure)
        if abs(here - there) > tolerance:
            raise BenchError(f"{name}: {figure} is {here:.9g} where the mismatch deck gives {there:.9g}, "
                             "so the two runs do not carry the same mismatch")


def sample_seed(corner):
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None:
        if re.search(r"_mismatch\s*$", corner.header.read_text(), re.MULTILINE | re.IGNORECASE):
            raise BenchError("the header carries mismatch, but SIGNOFF_SEED is not set")
        return None
    return int(seed)


def main():
    if not MODEL.exists():
        print(f"leakage: {MODEL} is not built (make model)", file=sys.stderr)
        return 1
    try:
        corner = Corner()
        seed = sample_seed(corner)
        checked = seed in CHECKED_SEEDS
        # the sample's own runs first, then the corner's nominal runs, which all samples share
        with ThreadPoolExecutor(2) as pool:
            offsets_job = pool.submit(offsets_run, corner, "offsets")
            if checked:
                mismatch_job = pool.submit(solved, corner, "lo_only_mismatch", block_deck("lo_only"), LO_ONLY, LO_ONLY_TIMES)
            matched_job = pool.submit(offsets_run, corner, "offsets_matched", True)
            lo_job = pool.submit(corner.shared, "lo_only", block_deck("lo_only"), LO_ONLY, LO_ONLY_TIMES, checks_state=True)
            load_job = pool.submit(corner.shared, "load", block_deck("load"), {"lp_level": 0})
            (offsets, retried), (matched_offsets, matched_retried) = offsets_job.result(), matched_job.result()
            (lo_folder, lo_text), (load_folder, _) = lo_job.result(), load_job.result()
            if checked:
                (mismatch_folder, mismatch_text), mismatch_retried = mismatch_job.result()
        same_draw("lo_only", lo_text, matched_offsets)
        if checked:
            same_draw("lo_only_mismatch", mismatch_text, offsets)

        # the sample's own offsets
        sample = {
            "tail_a": printed(offsets, "tail_ma") * 1e-3,
            "tail_b": printed(offsets, "tail_b_ma") * 1e-3,
            # a pair balances where its drive equals its offset, and the model's steering sees drive plus offset
            "offset_a": -printed(offsets, "pair_a_offset_mv") * 1e-3,
            "offset_b": -printed(offsets, "pair_b_offset_mv") * 1e-3,
        }
        # the offsets deck gives the balun's common mode at small signal, where it sits higher than
        # with the lo at 0 dBm, so only its change under mismatch is taken, on top of the lo-only run
        shift = complex(printed(offsets, "balun_cm_re"), printed(offsets, "balun_cm_im")) \
            - complex(printed(matched_offsets, "balun_cm_re"), printed(matched_offsets, "balun_cm_im"))

        # fixed terms of the circuit without mismatch: the common-mode path from the 26.5 GHz tone,
        # then the rest of the lo at the if port as a residue of the differential drive
        lo = lo_phasors(lo_folder)
        differential = lo["v_lo_differential"][LO_HZ]
        common = lo["v_lo_common"][LO_HZ]
        feed = lo["v_if"][COMMON_HZ] / lo["v_lo_common"][COMMON_HZ]
        residue = (lo["v_if"][LO_HZ] - feed * common) / differential
        fixed = {
            "balun_gain": abs(differential) / LO_EMF,
            "quad_vt2": 2 * 8.617333e-5 * (corner.temp + 273.15),
            "feed_cm_re": feed.real,
            "feed_cm_im": feed.imag,
            "feed_fixed_re": residue.real,
            "feed_fixed_im": residue.imag,
            **fit_load(load_folder),
        }
        transistor_dbm = dbm(abs(lo["v_if"][LO_HZ]), 50.0)
        ratio = common / differential
        sample["balun_cm_re"], sample["balun_cm_im"] = (ratio + shift).real, (ratio + shift).imag

        matched = {**sample, "tail_b": sample["tail_a"], "offset_a": 0.0, "offset_b": 0.0,
                   "balun_cm_re": ratio.real, "balun_cm_im": ratio.imag}
        figures = {
            "lo_if_dbm": run_lo_only(corner, {**fixed, **sample}, "sample"),
            "lo_if_tail_dbm": run_lo_only(corner, {**fixed, **sample, "balun_cm_re": 0, "balun_cm_im": 0, "feed_fixed_re": 0, "feed_fixed_im": 0}, "tail_only"),
            "lo_if_common_dbm": run_lo_only(corner, {**fixed, **sample, "tail_b": sample["tail_a"], "feed_fixed_re": 0, "feed_fixed_im": 0}, "common_only"),
            "lo_if_residue_dbm": run_lo_only(corner, {**fixed, **sample, "tail_b": sample["tail_a"], "feed_cm_re": 0, "feed_cm_im": 0}, "residue_only"),
            "lo_if_matched_model_dbm": run_lo_only(corner, {**fixed, **matched}, "matched"),
            "lo_if_matched_transistor_dbm": transistor_dbm,
            "tail_mismatch_ua": (sample["tail_a"] - sample["tail_b"]) * 1e6,
            "balun_cm_db": 20 * math.log10(math.hypot(sample["balun_cm_re"], sample["balun_cm_im"])),
            "tail_ma": sample["tail_a"] * 1e3,
            "offsets_gmin_retry": retried + matched_retried,
        }

        # the transistors with this sample's own mismatch
        if checked:
            figures["lo_if_transistor_dbm"] = dbm(abs(lo_phasors(mismatch_folder)["v_if"][LO_HZ]), 50.0)
            figures["lo_if_model_error_db"] = figures["lo_if_dbm"] - figures["lo_if_transistor_dbm"]
            figures["lo_only_gmin_retry"] = mismatch_retried
    except (BenchError, spectrum.RecordError, ValueError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if checked and abs(figures["lo_if_model_error_db"]) > MODEL_ERROR_DB:
        print(f"leakage: seed {seed}: the model gives {figures['lo_if_dbm']:.2f} dBm of lo at the if port and the transistors "
              f"with the same mismatch {figures['lo_if_transistor_dbm']:.2f} dBm, more than {MODEL_ERROR_DB:g} dB apart", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
