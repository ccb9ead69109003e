"""Model bench: fits the real-number model to block runs at this corner, then judges it.

Runs as a signoff command bench from the project root. Each block deck in benches/model/ and the
whole-circuit conversion run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in their own folders
under $SIGNOFF_DIR. Any failed simulation or fit ends the bench with a non-zero exit."""

import math
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

import numpy

from blocks import ROOT, BenchError, Corner, conversion_deck, emf, printed, read
from meas import ip3, model_fit, spectrum
from meas.ip3 import dbm

MODEL = ROOT / "build" / "model" / "Vtestbench"
LO_HZ = 26e9
LO_EMF = 2 * math.sqrt(2 * 50 * 1e-3)
TONES_HZ = (26.5e9, 28.0e9, 29.5e9)
TWO_TONES_HZ = (28.0e9, 28.5e9)
MODES = {"hl": 0, "lp": 1}
# two-tone level of the block fits, well inside the weakly nonlinear range of each mode
FIT_PIN_DBM = {"hl": -20.0, "lp": -22.0}
# one tone near the input p1db, where each fifth-order term is fitted
COMPRESSION_PIN_DBM = -8.0
MODEL_STEP_S = 0.5e-12
# four corners at once on eight cores, with the leakage samples and the decks beside them
WORKERS = 3
# a matched quad in a balanced drive, which keeps its tails: the lo leakage terms belong to the
# leakage bench
MATCHED = {"balun_cm_re": 0, "balun_cm_im": 0, "feed_cm_re": 0, "feed_cm_im": 0, "feed_fixed_re": 0, "feed_fixed_im": 0,
           "offset_a": 0, "offset_b": 0}
BOLTZMANN_OVER_Q = 8.617333e-5
# the model takes each quadrature term from a derivative scaled at 28 GHz
RF_REFERENCE_HZ = 28e9


def block_deck(name):
    return (ROOT / "benches" / "model" / f"{name}.sp").read_text()


def fit_load(folder):
    """Load resistance and pole, buffer gain and pole, from the ac runs over the if band and 26 GHz."""
    rows = numpy.vstack([numpy.loadtxt(folder / "if_band.dat", ndmin=2), numpy.loadtxt(folder / "lo_band.dat", ndmin=2)])
    frequencies = rows[:, 0]
    fitted = {}
    fitted["load_r"], fitted["load_pole_hz"] = model_fit.one_pole(frequencies, rows[:, 1] + 1j * rows[:, 3])
    fitted["buffer_gain"], fitted["buffer_pole_hz"] = model_fit.one_pole(frequencies, rows[:, 5] + 1j * rows[:, 7])
    return fitted


def buffer_drive(folder):
    """The load's impedance and transfer at the 2 GHz if, from the load run's ac sweep."""
    band = numpy.loadtxt(folder / "if_band.dat", ndmin=2)
    impedance_if = abs(numpy.interp(2e9, band[:, 0], band[:, 1] + 1j * band[:, 3]))
    transfer_if = abs(numpy.interp(2e9, band[:, 0], band[:, 5] + 1j * band[:, 7]))
    if not transfer_if > 0:
        raise BenchError(f"the load run shows no transfer from the loads to ifout at 2 GHz (see {folder})")
    # two if tones sized for -5 dBm each at the if port
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (-5 / 10)) / transfer_if / (2 * impedance_if)


def load_and_buffer(corner, mode):
    """The load run, then the buffer on its own, driven from what the load run gives."""
    level = MODES[mode]
    load = corner.simulate(f"{mode}_load", block_deck("load"), {"lp_level": level})
    buffer = corner.simulate(f"{mode}_buffer", block_deck("buffer"), {"lp_level": level, "amplitude": buffer_drive(load[0])},
                             {"settle": 8e-9, "stop_time": 12e-9})
    return load, buffer


def submit_mode(corner, mode, pool):
    """Every run of one mode, the load first and then the longest, so that both modes share the pool."""
    level = MODES[mode]
    pin = FIT_PIN_DBM[mode]
    jobs = {
        # short, and first, because the buffer's drive comes from it
        "load_and_buffer": pool.submit(load_and_buffer, corner, mode),
        # the quad's collector currents drift for several ns after the lo ramps in, which leaks
        # into the bins beside its weak im3, so this run settles for 12 ns
        "quad": pool.submit(corner.simulate, f"{mode}_quad", block_deck("quad"),
                            {"lp_level": level, "amplitude": emf(pin), "lo_amplitude": LO_EMF, "tone1": TWO_TONES_HZ[0], "tone2": TWO_TONES_HZ[1]},
                            {"settle": 12e-9, "stop_time": 16e-9}),
        # the quad deck with both tones at 28 GHz, which gives one tone of the summed emf
        "compression": pool.submit(corner.simulate, f"{mode}_compression", block_deck("quad"),
                                   {"lp_level": level, "amplitude": emf(COMPRESSION_PIN_DBM) / 2, "lo_amplitude": LO_EMF,
                                    "tone1": TWO_TONES_HZ[0], "tone2": TWO_TONES_HZ[0]},
                                   {"settle": 8e-9, "stop_time": 10e-9}),
        "conversion": pool.submit(corner.simulate, f"{mode}_conversion", conversion_deck(mode), {"lp_level": level}),
        "rf_small": pool.submit(corner.simulate, f"{mode}_rf_small", block_deck("rf_stage"),
                                {"lp_level": level, "amplitude": emf(-30), "tone1": TONES_HZ[0], "tone2": TONES_HZ[1], "tone3": TONES_HZ[2]},
                                {"settle": 4e-9, "stop_time": 6e-9}),
    }
    return jobs


def fit_mode(corner, mode, jobs):
    pin = FIT_PIN_DBM[mode]
    runs = {name: job.result() for name, job in jobs.items()}
    runs["load"], runs["buffer"] = runs.pop("load_and_buffer")
    parameters = {}

    # rf stage: one pole and gm from the small-signal tones, cubic from two tones
    folder, text = runs["rf_small"]
    time, values = read(folder, ["i_rf", "v_source"])
    small = model_fit.phasors(time, values, 2e-9, TONES_HZ, coherent={"i_rf": TONES_HZ, "v_source": TONES_HZ})
    gains = [small["i_rf"][f] / small["v_source"][f] for f in TONES_HZ]
    parameters["rf_gm"], parameters["rf_pole_hz"] = model_fit.one_pole(TONES_HZ, gains)
    branch = printed(text, "branch_a")
    parameters["rf_limit"] = 2 * branch

    # every cubic comes from the quad run, the whole circuit with two tones at the fit power and the
    # lo on, because the division and the buffer set most of the im3 and neither shows it on its own
    # bench. a block's own product is what its output holds beyond the product carried from its input
    folder, _ = runs["quad"]
    time, values = read(folder, ["i_rf", "i_quad", "i_emitter_a", "i_emitter_b", "i_out", "v_lo_differential", "v_lo_common", "v_load", "v_if"])
    low, high = TWO_TONES_HZ
    rf_sides = {"low": (low, high, 2 * low - high), "high": (high, low, 2 * high - low)}
    if_sides = {side: tuple(abs(f - LO_HZ) for f in tones) for side, tones in rf_sides.items()}
    frequencies = {f for tones in (*rf_sides.values(), *if_sides.values()) for f in tones} | {LO_HZ}
    quad = model_fit.phasors(time, values, 4e-9, sorted(frequencies), coherent={"i_quad": TWO_TONES_HZ, "v_lo_differential": (LO_HZ,)},
                             products={"i_rf": (rf_sides["low"][2], rf_sides["high"][2]), "i_quad": (rf_sides["low"][2], rf_sides["high"][2]),
                                       "i_out": (if_sides["low"][2], if_sides["high"][2]),
                                       "v_if": (if_sides["low"][2], if_sides["high"][2])})
    record, _ = spectrum.window(time, values, 4e-9)
    parameters["tail_a"] = parameters["tail_b"] = float(numpy.mean(record["i_emitter_a"]) + numpy.mean(record["i_emitter_b"])) / 2

    # where the im3 builds up, as each product against its tone at each node
    report = {}
    for side in rf_sides:
        for node in ("i_rf", "i_quad", "i_out", "v_load", "v_if"):
            first, _, third = rf_sides[side] if node in ("i_rf", "i_quad") else if_sides[side]
            report[f"im3_{node}_{side}_dbc"] = 20 * math.log10(abs(quad[node][third] / quad[node][first]))

    # the model's two sides come out nearly equal, so every cubic is fitted on the side that is
    # worse at the if port, and the model takes the worse side
    side = max(rf_sides, key=lambda name: report[f"im3_v_if_{name}_dbc"])
    report["fit_side_high"] = float(side == "high")
    near, far, product = rf_sides[side]
    near_if, far_if, product_if = if_sides[side]

    # rf stage, with the soft limit's own gm^3 / (3 limit^2) taken off
    rf = model_fit.cubic(parameters["rf_gm"], quad["i_rf"][near], quad["i_rf"][far], quad["i_rf"][product])
    parameters["rf_g3"] = rf.real - parameters["rf_gm"] ** 3 / (3 * parameters["rf_limit"] ** 2)
    parameters["rf_g3q"] = model_fit.quadrature(rf, product, RF_REFERENCE_HZ)

    # division, taken with the lo on because a switching quad takes about 15 % less of the rf
    # current than a balanced one
    parameters["share"] = abs(quad["i_quad"][low] / quad["i_rf"][low])
    division = model_fit.cubic(parameters["share"], quad["i_quad"][near], quad["i_quad"][far], quad["i_quad"][product],
                               quad["i_rf"][near], quad["i_rf"][product]) / parameters["share"]
    parameters["division_d3"] = division.real
    parameters["division_d3q"] = model_fit.quadrature(division, product, RF_REFERENCE_HZ)

    # quad, as its conversion over that of an ideal tanh pair at the measured lo swing
    swing = abs(quad["v_lo_differential"][LO_HZ])
    parameters["balun_gain"] = swing / LO_EMF
    parameters["quad_vt2"] = 2 * BOLTZMANN_OVER_Q * (corner.temp + 273.15)
    conversion = abs(quad["i_out"][if_sides["low"][0]] / quad["i_quad"][low])
    parameters["quad_efficiency"] = conversion / (model_fit.switching_fundamental(swing, parameters["quad_vt2"]) / 2)
    own = model_fit.cubic(conversion, quad["i_out"][near_if], quad["i_out"][far_if], quad["i_out"][product_if],
                          quad["i_quad"][near], quad["i_quad"][product])
    # the model's pair cubic acts on half the differential current
    parameters["quad_b3"] = 4 * own.real / conversion
    parameters["quad_b3q"] = 4 * model_fit.quadrature(own, product, RF_REFERENCE_HZ) / conversion

    # load and buffer: one pole each over the if band and 26 GHz
    folder, _ = runs["load"]
    parameters.update(fit_load(folder))

    # buffer, on the load voltage through the whole circuit. its product sits within a few degrees
    # of its cubic's phase, so it keeps the real part. a quadrature term taken from a derivative
    # would lift the load's sum products at 54 GHz 27 times over the if
    buffer = model_fit.cubic(parameters["buffer_gain"], quad["v_if"][near_if], quad["v_if"][far_if], quad["v_if"][product_if],
                             quad["v_load"][near_if], quad["v_load"][product_if])
    parameters["buffer_g3"] = buffer.real

    # the compression of one tone near the p1db, against the quad run's nearly linear transfer.
    # the cubic alone left the model 0.95 dB less compressed than the transistors at slow_cold, so
    # what it does not account for goes to a fifth-order term of the division and of the buffer.
    # the cubics stay as the two tones give them, which leaves the model's iip3 below the
    # transistors' (a joint fit of both terms put it 0.54 dB above at slow_cold)
    folder, _ = runs["compression"]
    time, values = read(folder, ["i_rf", "i_quad", "i_emitter_a", "i_emitter_b", "i_out", "v_lo_differential", "v_lo_common", "v_load", "v_if"])
    tone, tone_if = TWO_TONES_HZ[0], if_sides["low"][0]
    large = model_fit.phasors(time, values, 2e-9, (tone, tone_if), coherent={"i_rf": (tone,), "v_if": (tone_if,)})
    kept = abs(large["i_quad"][tone] / large["i_rf"][tone]) / abs(quad["i_quad"][low] / quad["i_rf"][low])
    parameters["division_d5"] = model_fit.fifth(1.0, parameters["division_d3"], abs(large["i_rf"][tone]), kept)

    # the model's load is linear, so the buffer's term also carries the load nodes' compression
    impedance = abs(quad["v_load"][tone_if] / quad["i_out"][tone_if])
    pole = 1 / math.sqrt(1 + (tone_if / parameters["buffer_pole_hz"]) ** 2)
    kept = abs(large["v_if"][tone_if] / large["i_out"][tone_if]) / abs(quad["v_if"][tone_if] / quad["i_out"][tone_if])
    parameters["buffer_g5"] = model_fit.fifth(parameters["buffer_gain"], parameters["buffer_g3"], abs(large["i_out"][tone_if]) * impedance * pole, kept)
    for node in ("i_rf", "i_quad", "i_out", "v_load", "v_if"):
        frequency = tone if node in ("i_rf", "i_quad") else tone_if
        first = low if node in ("i_rf", "i_quad") else if_sides["low"][0]
        report[f"compression_{node}_db"] = 20 * math.log10(abs(large[node][frequency]) / abs(quad[node][first])) - (COMPRESSION_PIN_DBM - pin)

    # the buffer on its own: two if tones sized for -5 dBm each at the if port (buffer_drive)
    folder, _ = runs["buffer"]
    time, values = read(folder, ["v_load", "v_if"])
    alone = model_fit.phasors(time, values, 4e-9, (2.0e9, 2.5e9, 1.5e9), coherent={"v_if": (2.0e9, 2.5e9)},
                              products={"v_if": (1.5e9,)})
    own_product = alone["v_if"][1.5e9] - alone["v_if"][2.0e9] / alone["v_load"][2.0e9] * alone["v_load"][1.5e9]
    fundamental = dbm(abs(alone["v_if"][2.0e9]), 50.0)
    report["buffer_out_dbm"] = fundamental
    report["buffer_im3_dbc"] = dbm(abs(own_product), 50.0) - fundamental
    report["buffer_oip3_dbm"] = fundamental - report["buffer_im3_dbc"] / 2

    # the whole circuit on transistors, three -30 dBm tones
    folder, _ = runs["conversion"]
    time, values = read(folder, ["ifout", "vsupply", "isupply"])
    values["isupply"] = -values["isupply"]
    transistors = spectrum.conversion(time, values, TONES_HZ, LO_HZ, -30.0, 2e-9)
    return parameters, report, transistors


def run_model(corner, parameters, name, tones, pin_dbm, period):
    """One model run with the LO at 0 dBm, settled for a period and two more ns, recording one period."""
    folder = corner.folder / "model_runs"
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.dat"
    arguments = [str(MODEL), f"+out={path}", f"+step_s={MODEL_STEP_S}", f"+stop_s={2 * period + 2e-9}", f"+record_s={period}",
                 f"+pin_dbm={pin_dbm}", "+lo_dbm=0", f"+lo_hz={LO_HZ}"]
    arguments += [f"+tone{index + 1}_hz={tone}" for index, tone in enumerate(tones)]
    arguments += [f"+{key}={value:.9g}" for key, value in parameters.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or not path.exists():
        raise BenchError(f"model run {name} failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    time, values = spectrum.load_record(path, ["ifout"])
    return time, values


def model_ip3(corner, parameters, mode):
    rows = []
    for pin in numpy.arange(-40.0, 4.01, 2.0):
        time, values = run_model(corner, parameters, f"{mode}_two_tone_{pin:+.0f}", TWO_TONES_HZ, pin, 4e-9)
        rows.append((float(pin), ip3.two_tone(time, values["ifout"], TWO_TONES_HZ, LO_HZ, 4e-9)))
    fits = ip3.fit_sides(rows)
    figures = ip3.summary(fits)
    # the model against the quad run that its cubics come from, at the fit power
    fitted = dict(rows)[FIT_PIN_DBM[mode]]
    for side in ("low", "high"):
        figures[f"im3_{side}_dbc"] = fitted[f"im3_{side}_dbm"] - fitted[f"fund_{side}_dbm"]
    folder = corner.folder / f"ip3_{mode}"
    folder.mkdir(exist_ok=True)
    ip3.write_table(folder / "ip3.csv", rows, fits)
    (folder / "figures.txt").write_text("".join(f"{key} = {value:.4f}\n" for key, value in figures.items()))
    return figures


def model_p1db(corner, parameters, mode):
    pins = [float(p) for p in numpy.arange(-40.0, 10.01, 1.0)]
    gains = []
    for pin in pins:
        time, values = run_model(corner, parameters, f"{mode}_one_tone_{pin:+.0f}", (28.0e9,), pin, 2e-9)
        gains.append(spectrum.conversion(time, values, (28.0e9,), LO_HZ, pin, 2e-9)["cg_28g0_db"])
    return ip3.fit_p1db(pins, gains)


def main():
    if not MODEL.exists():
        print(f"model: {MODEL} is not built (make model)", file=sys.stderr)
        return 1
    try:
        corner = Corner()
        figures = {}
        errors = []
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {mode: submit_mode(corner, mode, pool) for mode in MODES}
            try:
                # the first failed run ends the bench, and the others are stopped
                every = [job for mode_jobs in jobs.values() for job in mode_jobs.values()]
                done, _ = wait(every, return_when=FIRST_EXCEPTION)
                for job in done:
                    job.result()
                fitted = {mode: fit_mode(corner, mode, jobs[mode]) for mode in MODES}
            except BaseException:
                pool.shutdown(wait=False, cancel_futures=True)
                corner.stop()
                raise
        for mode, (parameters, report, transistors) in fitted.items():
            matched = {**parameters, **MATCHED}
            time, values = run_model(corner, matched, f"{mode}_three_tone", TONES_HZ, -30.0, 2e-9)
            model = spectrum.conversion(time, values, TONES_HZ, LO_HZ, -30.0, 2e-9)
            for tone in TONES_HZ:
                key = f"cg_{spectrum.tone_name(tone)}_db"
                figures[f"{mode}_{key}"] = transistors[key]
                figures[f"{mode}_model_{key}"] = model[key]
                errors.append(abs(model[key] - transistors[key]))
            linearity = model_ip3(corner, matched, mode)
            figures[f"iip3_{mode}_dbm"] = linearity["iip3_dbm"]
            for side in ("low", "high"):
                figures[f"{mode}_model_im3_{side}_dbc"] = linearity[f"im3_{side}_dbc"]
            if mode == "hl":
                figures["p1db_hl_dbm"] = model_p1db(corner, matched, mode)
            for key, value in report.items():
                figures[f"{mode}_{key}"] = value
            for key, value in parameters.items():
                figures[f"{mode}_{key}"] = value
        figures["gain_error_db"] = max(errors)
    except (BenchError, spectrum.RecordError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
