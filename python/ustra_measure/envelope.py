# ============================================================================
# envelope.py  Tones and intermodulation of a complex envelope
# ============================================================================

import numpy as np

from .tone import (PERIOD_TOLERANCE, check_density, checked_samples, interval, scalar,
                   whole_periods, window)
from .twotone import Spectrum, relative_products


# ----------------------------------------------------------------------------
# Single bin of a complex envelope
# ----------------------------------------------------------------------------
# Offsets are from the carrier and may be negative. The bin is the complex
# amplitude of exp(j 2 pi f t) over the window, with no factor of 2, because
# an envelope has no image at minus f.

def envelope_bin(time, in_phase, quadrature, offset):
    span = time[-1] - time[0]
    rotated = (in_phase + 1j * quadrature) * np.exp(-2j * np.pi * offset * time)
    return complex(np.trapezoid(rotated, time) / span)


def spectrum(time, in_phase, quadrature, offset1, offset2, start, stop):
    time, in_phase = checked_samples(time, in_phase)
    _, quadrature = checked_samples(time, quadrature)
    low, high = sorted((scalar(offset1, "offset1"), scalar(offset2, "offset2")))
    if high == low:
        raise ValueError(f"the tone offsets must differ, both are {low:.9g} Hz")
    lower_product = 2 * low - high
    upper_product = 2 * high - low

    # Tones and products lie a multiple of the spacing apart, so only the
    # spacing has to fit the window.
    start, stop = interval(start, stop)
    spacing = high - low
    whole_periods(start, stop, spacing, "tone spacing")
    tolerance = PERIOD_TOLERANCE / spacing
    cut_time, cut_in_phase = window(time, in_phase, start, stop, tolerance)
    _, cut_quadrature = window(time, quadrature, start, stop, tolerance)
    widest = max(abs(lower_product), abs(upper_product), spacing)
    check_density(time, start, stop, (stop - start) * widest)

    def amplitude(offset):
        return abs(envelope_bin(cut_time, cut_in_phase, cut_quadrature, offset))

    return Spectrum(tones=(amplitude(low), amplitude(high)),
                    products=(amplitude(lower_product), amplitude(upper_product)))


# ----------------------------------------------------------------------------
# IMD3
# ----------------------------------------------------------------------------

def imd3(time, in_phase, quadrature, offset1, offset2, start, stop):
    return max(relative_products(spectrum(time, in_phase, quadrature, offset1, offset2, start, stop)))


def tone_power_w(result, resistance):
    resistance = scalar(resistance, "resistance")
    if resistance <= 0:
        raise ValueError(f"resistance must be positive, got {resistance!r} ohm")
    return sum(tone ** 2 for tone in result.tones) / (2.0 * resistance)
