"""Model parameters from the block records: phasors, one-pole fits and cubic terms."""

import math

import numpy

from meas.spectrum import RecordError, tone_bin, window

LEAKAGE_LIMIT_DBC = -30.0
# a weak product may stand closer to its neighbours than a tone, but a bin within 20 dB of it
# could be settling leakage rather than the product
PRODUCT_LIMIT_DBC = -20.0


def phasors(time, values, period, frequencies, coherent=None, products=None):
    """Complex peak amplitude of each named column at each frequency, over the record's last period.

    coherent maps a column to its tones, whose neighbour bins must be empty, and products maps a
    column to its weak products, whose neighbour bins must stand well below them."""
    coherent = coherent or {}
    products = products or {}
    record, _ = window(time, values, period)
    result = {}
    for name, samples in record.items():
        spectrum = numpy.fft.rfft(samples) / len(samples)
        spectrum[1:] *= 2
        result[name] = {}
        for frequency in frequencies:
            index = tone_bin(frequency, period)
            result[name][frequency] = complex(spectrum[index])
            for limit, kind, checked in ((LEAKAGE_LIMIT_DBC, "coherent", coherent), (PRODUCT_LIMIT_DBC, "clear of leakage", products)):
                if frequency in checked.get(name, ()):
                    peak = abs(spectrum[index])
                    for side in (index - 1, index + 1):
                        if peak <= 0 or 20 * math.log10(abs(spectrum[side]) / peak) > limit:
                            raise RecordError(f"{name}: the record is not {kind} beside {frequency / 1e9:g} GHz")
    return result


def one_pole(frequencies, gains):
    """Gain magnitude at zero frequency and the pole that best fit |g| = g0 / sqrt(1 + (f/fp)^2).

    The fit is linear in 1/|g|^2 against f^2. A response that does not fall gives no pole (infinity)."""
    squares = numpy.array(frequencies, dtype=float) ** 2
    inverse = 1.0 / numpy.abs(numpy.array(gains)) ** 2
    slope, intercept = numpy.polyfit(squares, inverse, 1)
    if intercept <= 0:
        raise ValueError("the response cannot be fitted by one pole")
    if slope <= 0:
        return float(1 / math.sqrt(numpy.mean(inverse))), math.inf
    return float(1 / math.sqrt(intercept)), float(math.sqrt(intercept / slope))


def cubic(gain, output_first, output_second, output_product, input_first=None, input_product=0j):
    """Coefficient k of y = gain u - k u^3 from the output phasors of a two-tone measurement.

    output_product is the output at 2 f1 - f2. When the block's input already carries a product
    (input_product, with input_first as the matching fundamental), that part is carried to the
    output at the fundamental's transfer and taken off, so only the block's own cubic is left.
    k is complex: its real part is the memoryless cubic (positive compresses) and its imaginary part
    the cubic in quadrature, which turns the product by 90 degrees."""
    own = output_product
    if input_first is not None:
        own = output_product - output_first / input_first * input_product
    return complex(-own * gain ** 3 / (0.75 * output_first ** 2 * numpy.conj(output_second)))


def quadrature(coefficient, product_hz, reference_hz):
    """The model's quadrature term for a fitted complex cubic. The model takes the quadrature from
    a derivative scaled at reference_hz, which turns a product at product_hz by that ratio."""
    return coefficient.imag * reference_hz / product_hz


def fifth(gain, third, amplitude, kept):
    """Coefficient k5 of y = gain u - third u^3 - k5 u^5 that leaves kept of the small-signal gain
    for one tone of the given amplitude, from the fundamental gain A - 3/4 third A^3 - 5/8 k5 A^5."""
    return (gain * (1 - kept) - 0.75 * third * amplitude ** 2) / (0.625 * amplitude ** 4)


def switching_fundamental(amplitude, vt2, points=4096):
    """Fundamental amplitude of tanh(amplitude sin(theta) / vt2), which is 4/pi for a hard switch."""
    theta = 2 * math.pi * numpy.arange(points) / points
    steer = numpy.tanh(amplitude * numpy.sin(theta) / vt2)
    return float(2 * numpy.mean(steer * numpy.sin(theta)))
