# ============================================================================
# test_measure_tone.py  Tone phasor and window average checks
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.tone import average, phasor  # noqa: E402

FREQ   = 2.44e9
PERIOD = 1 / FREQ


def jittered_grid(periods, per_period, seed):
    rng = np.random.default_rng(seed)
    count = periods * per_period
    steps = 1 + 0.6 * (rng.random(count) - 0.5)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods * PERIOD / time[-1])


@pytest.fixture
def grid():
    return jittered_grid(12, 200, seed=11)


# ----------------------------------------------------------------------------
# Amplitude and phase
# ----------------------------------------------------------------------------

def test_cosine_amplitude_and_phase(grid):
    amplitude, phase = 0.37, 0.6
    omega = 2 * np.pi * FREQ
    signal = (amplitude * np.cos(omega * grid + phase)
              + 0.5 + 0.1 * np.cos(2 * omega * grid) + 0.05 * np.sin(3 * omega * grid))

    result = phasor(grid, signal, FREQ, PERIOD, 11 * PERIOD)

    assert abs(result) == pytest.approx(amplitude, rel=1e-4)
    assert np.angle(result) == pytest.approx(phase, abs=1e-4)


def test_sine_gives_negative_imaginary(grid):
    amplitude = 1.3
    signal = amplitude * np.sin(2 * np.pi * FREQ * grid)

    result = phasor(grid, signal, FREQ, 2 * PERIOD, 12 * PERIOD)

    assert result.imag == pytest.approx(-amplitude, rel=1e-4)
    assert abs(result.real) < 1e-4 * amplitude


def test_period_tolerance_edge(grid):
    signal = np.cos(2 * np.pi * FREQ * grid)
    result = phasor(grid, signal, FREQ, PERIOD, (11 + 1e-7) * PERIOD)
    assert abs(result) == pytest.approx(1.0, rel=1e-4)

    with pytest.raises(ValueError, match="not a whole number"):
        phasor(grid, signal, FREQ, PERIOD, (11 + 1e-5) * PERIOD)


def test_average_over_whole_periods(grid):
    signal = -0.0123 + 0.004 * np.cos(2 * np.pi * FREQ * grid + 0.3)
    assert average(grid, signal, PERIOD, 11 * PERIOD) == pytest.approx(-0.0123, rel=1e-5)


# ----------------------------------------------------------------------------
# Rejected inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, message", [
    (PERIOD, 10.5 * PERIOD, "not a whole number"),
    (PERIOD, 13 * PERIOD, "outside the data"),
    (-PERIOD, 3 * PERIOD, "outside the data"),
    (4 * PERIOD, 4 * PERIOD, "empty or reversed"),
    (4 * PERIOD, 2 * PERIOD, "empty or reversed"),
    (float("nan"), 2 * PERIOD, "must be finite"),
])
def test_bad_window(grid, start, stop, message):
    signal = np.cos(2 * np.pi * FREQ * grid)
    with pytest.raises(ValueError, match=message):
        phasor(grid, signal, FREQ, start, stop)


def test_sparse_window():
    time = jittered_grid(12, 10, seed=3)
    signal = np.cos(2 * np.pi * FREQ * time)
    with pytest.raises(ValueError, match="at least 16 a period"):
        phasor(time, signal, FREQ, PERIOD, 11 * PERIOD)


def test_bad_samples(grid):
    signal = np.cos(2 * np.pi * FREQ * grid)

    with pytest.raises(ValueError, match="0 samples"):
        phasor([], [], FREQ, 0, PERIOD)

    with pytest.raises(ValueError, match="signal holds a non-finite value at sample 7"):
        phasor(grid, np.where(np.arange(grid.size) == 7, np.nan, signal), FREQ, PERIOD, 2 * PERIOD)

    with pytest.raises(ValueError, match="time holds a non-finite value"):
        phasor(np.where(np.arange(grid.size) == 9, np.inf, grid), signal, FREQ, PERIOD, 2 * PERIOD)

    with pytest.raises(ValueError, match="repeated value at sample 5"):
        phasor(np.where(np.arange(grid.size) == 5, grid[4], grid), signal, FREQ, PERIOD, 2 * PERIOD)

    unsorted = grid.copy()
    unsorted[[5, 6]] = unsorted[[6, 5]]
    with pytest.raises(ValueError, match="decreasing value at sample 6"):
        phasor(unsorted, signal, FREQ, PERIOD, 2 * PERIOD)

    with pytest.raises(ValueError, match="time has .* samples but signal has"):
        phasor(grid, signal[:-1], FREQ, PERIOD, 2 * PERIOD)

    with pytest.raises(ValueError, match="freq must be positive"):
        phasor(grid, signal, 0.0, PERIOD, 2 * PERIOD)

    with pytest.raises(ValueError, match="outside the data"):
        average(grid, signal, PERIOD, 13 * PERIOD)
