# ============================================================================
# test_measure_amam.py  AM-AM and AM-PM points of a synthetic sweep
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.amam import measure_points  # noqa: E402

FREQ     = 2.44e9
CYCLES   = 8
MEASURED = 4
RL       = 50.0
STEP     = CYCLES / FREQ

PIN   = [-20.0, -10.0, 0.0]
GAIN  = [18.0, 20.0, 15.0]
PHASE = [40.0, 170.0, -170.0]   # the last wraps, read as 190
IDD   = [14e-3, 20e-3, 40e-3]
ICCD  = [1e-6, 1e-6, 2e-6]


def sweep_columns(phase_deg=PHASE, samples_per_step=CYCLES * 80):
    time = np.linspace(0.0, len(PIN) * STEP, len(PIN) * samples_per_step + 1)
    step = np.clip(np.searchsorted(STEP * np.arange(1, len(PIN)), time, "left"), 0, None)
    pin = np.asarray(PIN)[step]
    emf = np.sqrt(8 * RL * 1e-3 * 10 ** (pin / 10))
    amplitude = np.sqrt(2 * RL * 1e-3 * 10 ** ((pin + np.asarray(GAIN)[step]) / 10))
    omega = 2 * np.pi * FREQ
    return {
        "time":     time,
        "v(rfout)": amplitude * np.sin(omega * time + np.radians(np.asarray(phase_deg)[step])),
        "v(src)":   emf * np.sin(omega * time),
        "v(pav)":   pin,
        "i(vvdd)":  -np.asarray(IDD)[step] * (1 + 0.3 * np.cos(2 * omega * time)),
        "i(vvccd)": -np.asarray(ICCD)[step],
    }


def test_known_sweep():
    points = measure_points(sweep_columns(), FREQ, CYCLES, MEASURED, RL)
    assert [point.pin_dbm for point in points] == pytest.approx(PIN)
    assert [point.gain_db for point in points] == pytest.approx(GAIN, abs=1e-3)
    assert [point.phase_deg for point in points] == pytest.approx([40.0, 170.0, 190.0], abs=0.05)
    assert [point.idd_ma for point in points] == pytest.approx([1e3 * value for value in IDD], rel=1e-3)
    assert [point.iccd_ma for point in points] == pytest.approx([1e3 * value for value in ICCD], rel=1e-3)


def test_phase_sign():
    points = measure_points(sweep_columns(phase_deg=[-30.0, -30.0, -30.0]), FREQ, CYCLES, MEASURED, RL)
    assert points[0].phase_deg == pytest.approx(-30.0, abs=0.05)


def test_truncated_sweep():
    columns = sweep_columns()
    cut = len(columns["time"]) - 200
    truncated = {name: values[:cut] for name, values in columns.items()}
    with pytest.raises(ValueError, match="drive step"):
        measure_points(truncated, FREQ, CYCLES, MEASURED, RL)


def test_missing_source():
    columns = sweep_columns()
    del columns["v(src)"]
    with pytest.raises(ValueError, match="no column v\\(src\\)"):
        measure_points(columns, FREQ, CYCLES, MEASURED, RL)
