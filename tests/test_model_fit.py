import math

import numpy
import pytest

from meas import model_fit
from meas.spectrum import RecordError

STEP = 0.5e-12
PERIOD = 4e-9


def record(*tones, stop=8e-9):
    time = numpy.arange(0, stop + STEP / 2, STEP)
    signal = numpy.zeros_like(time)
    for amplitude, frequency, phase in tones:
        signal += amplitude * numpy.cos(2 * math.pi * frequency * time + phase)
    return time, signal


def test_phasor_amplitude_and_phase():
    time, signal = record((0.3, 2.0e9, 0.4), (0.01, 2.5e9, -1.0))
    found = model_fit.phasors(time, {"v": signal}, PERIOD, (2.0e9, 2.5e9, 1.5e9), coherent={"v": (2.0e9,)})["v"]
    assert abs(found[2.0e9]) == pytest.approx(0.3, rel=1e-6)
    assert numpy.angle(found[2.0e9]) == pytest.approx(0.4, abs=1e-6)
    assert abs(found[2.5e9]) == pytest.approx(0.01, rel=1e-6)
    assert abs(found[1.5e9]) < 1e-9


def test_non_coherent_tone_is_refused():
    time, signal = record((0.3, 2.03e9, 0.0))
    with pytest.raises(RecordError):
        model_fit.phasors(time, {"v": signal}, PERIOD, (2.0e9,), coherent={"v": (2.0e9,)})


def test_one_pole_is_recovered():
    frequencies = [26.5e9, 28.0e9, 29.5e9]
    gains = [0.01 / math.sqrt(1 + (f / 70e9) ** 2) for f in frequencies]
    gain, pole = model_fit.one_pole(frequencies, gains)
    assert gain == pytest.approx(0.01, rel=1e-6)
    assert pole == pytest.approx(70e9, rel=1e-6)


def test_a_rising_response_has_no_pole():
    gain, pole = model_fit.one_pole([1e9, 2e9, 3e9], [1.0, 1.01, 1.02])
    assert pole == math.inf
    assert gain == pytest.approx(1.01, rel=0.01)


@pytest.mark.parametrize("coefficient", [0.5, -0.5])
def test_cubic_is_recovered_with_its_sign(coefficient):
    # y = 2 u - k u^3 with two tones of unequal amplitude and phase
    time, first = record((0.05, 2.0e9, 0.3))
    _, second = record((0.06, 2.5e9, -0.7))
    drive = first + second
    output = 2 * drive - coefficient * drive ** 3
    found = model_fit.phasors(time, {"y": output}, PERIOD, (2.0e9, 2.5e9, 1.5e9))["y"]
    found_coefficient = model_fit.cubic(2.0, found[2.0e9], found[2.5e9], found[1.5e9])
    assert found_coefficient.real == pytest.approx(coefficient, rel=0.02)
    assert abs(found_coefficient.imag) < 0.01 * abs(coefficient)


def test_cubic_takes_off_the_input_product():
    # the input already carries a product, which a linear block only passes on
    time, drive = record((0.05, 2.0e9, 0.3), (0.06, 2.5e9, -0.7), (0.001, 1.5e9, 1.1))
    output = 3 * drive
    found = model_fit.phasors(time, {"u": drive, "y": output}, PERIOD, (2.0e9, 2.5e9, 1.5e9))
    coefficient = model_fit.cubic(3.0, found["y"][2.0e9], found["y"][2.5e9], found["y"][1.5e9], found["u"][2.0e9], found["u"][1.5e9])
    assert abs(coefficient) < 1e-6
    assert abs(model_fit.cubic(3.0, found["y"][2.0e9], found["y"][2.5e9], found["y"][1.5e9])) > 1


def test_switching_fundamental():
    assert model_fit.switching_fundamental(10.0, 0.0517) == pytest.approx(4 / math.pi, rel=1e-3)
    # a small drive leaves the pair linear: fundamental amplitude / vt2
    assert model_fit.switching_fundamental(1e-3, 0.0517) == pytest.approx(1e-3 / 0.0517, rel=1e-3)


def test_product_beside_leakage_is_refused():
    # a product with a neighbour bin only 10 dB below it, as a settling drift would leave
    time, signal = record((0.3, 2.0e9, 0.0), (1e-4, 1.5e9, 0.0), (3e-5, 1.75e9, 0.0))
    with pytest.raises(RecordError):
        model_fit.phasors(time, {"v": signal}, PERIOD, (2.0e9, 1.5e9), products={"v": (1.5e9,)})
    clean = model_fit.phasors(time, {"v": signal}, PERIOD, (2.0e9, 1.5e9), products={"v": (2.0e9,)})
    assert abs(clean["v"][1.5e9]) == pytest.approx(1e-4, rel=1e-6)


def test_quadrature_cubic_is_recovered():
    # y = 2 u - 3 kq u^2 q, with q each tone turned by 90 degrees as a derivative over omega gives it
    time = numpy.arange(0, 8e-9 + STEP / 2, STEP)
    tones = ((0.05, 2.0e9, 0.3), (0.06, 2.5e9, -0.7))
    drive = sum(amplitude * numpy.cos(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in tones)
    quadrature = sum(-amplitude * numpy.sin(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in tones)
    output = 2 * drive - 3 * 0.4 * drive ** 2 * quadrature
    found = model_fit.phasors(time, {"y": output}, PERIOD, (2.0e9, 2.5e9, 1.5e9))["y"]
    coefficient = model_fit.cubic(2.0, found[2.0e9], found[2.5e9], found[1.5e9])
    assert coefficient.imag == pytest.approx(0.4, rel=0.02)
    assert abs(coefficient.real) < 0.02


@pytest.mark.parametrize("side", ["low", "high"])
def test_quadrature_of_a_derivative_term_on_either_side(side):
    # the model's form: y = 2 u - 3 kq u^2 du/dt / (2 pi reference), which turns a product at f by f / reference
    time = numpy.arange(0, 8e-9 + STEP / 2, STEP)
    tones = ((0.05, 28.0e9, 0.3), (0.06, 28.5e9, -0.7))
    drive = sum(amplitude * numpy.cos(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in tones)
    slope = sum(-amplitude * 2 * math.pi * frequency * numpy.sin(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in tones)
    output = 2 * drive - 3 * 0.4 * drive ** 2 * slope / (2 * math.pi * 28e9)
    near, far = (28.0e9, 28.5e9) if side == "low" else (28.5e9, 28.0e9)
    product = 2 * near - far
    found = model_fit.phasors(time, {"y": output}, PERIOD, (near, far, product))["y"]
    coefficient = model_fit.cubic(2.0, found[near], found[far], found[product])
    assert coefficient.imag == pytest.approx(0.4 * product / 28e9, rel=1e-3)
    assert model_fit.quadrature(coefficient, product, 28e9) == pytest.approx(0.4, rel=1e-3)
    assert abs(coefficient.real) < 1e-3


def test_fifth_order_term_from_one_tone():
    time, drive = record((0.4, 2.0e9, 0.2))
    output = 2 * drive - 0.3 * drive ** 3 - 0.5 * drive ** 5
    found = model_fit.phasors(time, {"u": drive, "y": output}, PERIOD, (2.0e9,))
    kept = abs(found["y"][2.0e9] / found["u"][2.0e9]) / 2
    assert model_fit.fifth(2.0, 0.3, 0.4, kept) == pytest.approx(0.5, rel=1e-6)
    # a block that compresses no more than its cubic needs no fifth-order term
    assert model_fit.fifth(2.0, 0.3, 0.4, 1 - 0.75 * 0.3 * 0.4 ** 2 / 2) == pytest.approx(0.0, abs=1e-9)
