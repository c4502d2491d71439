# ============================================================================
# test_measure_envelope.py  Envelope two-tone IMD3 checks
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.envelope import imd3, spectrum, tone_power_w  # noqa: E402

SPACING = 5e6
PERIOD  = 1 / SPACING
LOW     = -SPACING / 2
HIGH    = SPACING / 2


def grid(periods=1, samples=401):
    return np.linspace(0.0, periods * PERIOD, (samples - 1) * periods + 1)


def tones(time, amplitude):
    return amplitude * (np.exp(2j * np.pi * LOW * time) + np.exp(2j * np.pi * HIGH * time))


def split(envelope):
    return envelope.real, envelope.imag


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# y = x + c |x|^2 x on two tones of amplitude a gives products of c a^3 and
# tones of a (1 + 3 c a^2).

@pytest.mark.parametrize("cubic", [-0.05, 0.02 + 0.03j])
def test_cubic_product(cubic):
    time = grid()
    amplitude = 1.3
    x = tones(time, amplitude)
    y = x + cubic * np.abs(x) ** 2 * x
    expected = 20 * math.log10(abs(cubic) * amplitude ** 3 / abs(amplitude * (1 + 3 * cubic * amplitude ** 2)))
    assert imd3(time, *split(y), LOW, HIGH, 0.0, PERIOD) == pytest.approx(expected, abs=1e-3)
    assert imd3(time, *split(y), HIGH, LOW, 0.0, PERIOD) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.002), (0.002, 0.01)])
def test_worst_product_against_stronger_tone(lower, upper):
    time = grid(periods=2)
    envelope = (0.5 * np.exp(2j * np.pi * LOW * time) + 1.0 * np.exp(2j * np.pi * HIGH * time + 0.4j)
                + lower * np.exp(2j * np.pi * (2 * LOW - HIGH) * time)
                + upper * np.exp(2j * np.pi * (2 * HIGH - LOW) * time - 1.2j))
    expected = 20 * math.log10(max(lower, upper))
    for first, second in ((LOW, HIGH), (HIGH, LOW)):
        assert imd3(time, *split(envelope), first, second, 0.0, 2 * PERIOD) == pytest.approx(expected, abs=1e-3)
    result = spectrum(time, *split(envelope), HIGH, LOW, 0.0, 2 * PERIOD)
    assert result.tones == pytest.approx((0.5, 1.0), abs=1e-6)
    assert result.products == pytest.approx((lower, upper), abs=1e-6)


def test_tone_power():
    time = grid()
    result = spectrum(time, *split(tones(time, 2.0)), LOW, HIGH, 0.0, PERIOD)
    # two tones of 2 V peak in 50 ohm
    assert tone_power_w(result, 50.0) == pytest.approx(2 * 4.0 / 100.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_window_not_whole_periods():
    time = grid(periods=2)
    with pytest.raises(ValueError, match="tone spacing"):
        imd3(time, *split(tones(time, 1.0)), LOW, HIGH, 0.0, 1.5 * PERIOD)


def test_truncated_record():
    time = grid()[:300]
    with pytest.raises(ValueError, match="outside the data"):
        imd3(time, *split(tones(time, 1.0)), LOW, HIGH, 0.0, PERIOD)


def test_garbled_records():
    time = grid()
    envelope = tones(time, 1.0)
    with pytest.raises(ValueError, match="samples but signal has"):
        imd3(time, envelope.real[:-1], envelope.imag, LOW, HIGH, 0.0, PERIOD)
    broken = envelope.real.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        imd3(time, broken, envelope.imag, LOW, HIGH, 0.0, PERIOD)
    with pytest.raises(ValueError, match="must differ"):
        imd3(time, envelope.real, envelope.imag, LOW, LOW, 0.0, PERIOD)
    with pytest.raises(ValueError, match="zero amplitude"):
        imd3(time, np.zeros_like(time), np.zeros_like(time), LOW, HIGH, 0.0, PERIOD)
