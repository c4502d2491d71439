# ============================================================================
# test_measure_twotone.py  Two-tone IMD3 checks
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.twotone import imd3  # noqa: E402

F1     = 10e6
F2     = 11e6
WINDOW = 1e-6


@pytest.fixture
def grid():
    rng = np.random.default_rng(7)
    steps = 1 + 0.6 * (rng.random(1200) - 0.5)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (WINDOW / time[-1])


def two_tone(time, tone1, tone2, lower, upper):
    components = [(F1, tone1, 0.3), (F2, tone2, -1.1),
                  (2 * F1 - F2, lower, 0.7), (2 * F2 - F1, upper, 2.0)]
    return sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
               for freq, amplitude, phase in components)


@pytest.mark.parametrize("tone1, tone2, lower, upper, expected", [
    (1.0, 0.5, 0.01, 0.002, 20 * math.log10(0.01)),
    (1.0, 0.5, 0.002, 0.02, 20 * math.log10(0.02)),
    (0.5, 1.0, 0.01, 0.002, 20 * math.log10(0.01)),
])
def test_worst_product_against_strongest_tone(grid, tone1, tone2, lower, upper, expected):
    signal = two_tone(grid, tone1, tone2, lower, upper)
    assert imd3(grid, signal, F1, F2, 0.0, WINDOW) == pytest.approx(expected, abs=0.01)
    assert imd3(grid, signal, F2, F1, 0.0, WINDOW) == pytest.approx(expected, abs=0.01)


def test_rejected_setups(grid):
    signal = two_tone(grid, 1.0, 1.0, 0.01, 0.01)
    with pytest.raises(ValueError, match="tone spacing"):
        imd3(grid, signal, F1, F2, 0.0, 0.5 * WINDOW)
    with pytest.raises(ValueError, match="must differ"):
        imd3(grid, signal, F1, F1, 0.0, WINDOW)
    with pytest.raises(ValueError, match="not a positive frequency"):
        imd3(grid, signal, 1e6, 3e6, 0.0, WINDOW)
    with pytest.raises(ValueError, match="outside the data"):
        imd3(grid, signal, F1, F2, 0.0, 2 * WINDOW)
    with pytest.raises(ValueError, match="zero amplitude"):
        imd3(grid, np.zeros_like(grid), F1, F2, 0.0, WINDOW)
