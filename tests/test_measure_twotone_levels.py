# ============================================================================
# test_measure_twotone_levels.py  Two-tone command line on synthetic files
# ============================================================================

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"

F1     = 100e6
F2     = 110e6
LEVEL  = 150e-9
WINDOW = 100e-9
RL     = 50.0

PAV   = [-15.0, -14.0, -13.0, -12.0]
POUT  = [3.2, 4.5, 5.5, 6.8]
LOWER = [-36.0, -33.0, -31.0, -27.5]
UPPER = [-35.0, -34.0, -30.0, -28.0]


# ----------------------------------------------------------------------------
# Synthetic bench output
# ----------------------------------------------------------------------------

def level_columns(pav, pout, lower, upper, seed=3):
    rng = np.random.default_rng(seed)
    pieces = [np.zeros(1)]
    for index in range(len(pav)):
        steps = 1 + 0.6 * (rng.random(4000) - 0.5)
        edges = np.cumsum(steps)
        pieces.append(index * LEVEL + edges * (LEVEL / edges[-1]))
    time = np.concatenate(pieces)

    # A boundary sample belongs to the level that it ends.
    level = np.clip(np.searchsorted(LEVEL * np.arange(1, len(pav)), time, "left"), 0, None)
    tone = np.sqrt(RL * 1e-3 * 10 ** (np.asarray(pout) / 10))[level]
    components = [(F1, 1.0, 0.4), (F2, 1.0, -0.8),
                  (2 * F1 - F2, 10 ** (np.asarray(lower) / 20)[level], 1.1),
                  (2 * F2 - F1, 10 ** (np.asarray(upper) / 20)[level], -2.2)]
    output = sum(tone * scale * np.cos(2 * np.pi * freq * time + phase)
                 for freq, scale, phase in components)
    return {"time": time, "v(rfout)": output, "v(pav)": np.asarray(pav, dtype=float)[level]}


def wrdata_text(columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<24}" for name in names)]
    lines += ["  ".join(f"{value: .15e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def run_twotone(path, *extra):
    command = [sys.executable, "-m", "ustra_measure.twotone", "--data", str(path),
               "--f1", str(F1), "--f2", str(F2), "--level", str(LEVEL), "--window", str(WINDOW),
               "--rl", str(RL), *extra]
    environment = dict(os.environ, PYTHONPATH=str(PYTHON_DIR), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)


def write(tmp_path, columns):
    path = tmp_path / "twotone.dat"
    path.write_text(wrdata_text(columns))
    return path


# ----------------------------------------------------------------------------
# Table and interpolated figure
# ----------------------------------------------------------------------------

def test_table_and_figure(tmp_path):
    data = write(tmp_path, level_columns(PAV, POUT, LOWER, UPPER))
    table = tmp_path / "levels.csv"
    result = run_twotone(data, "--table", str(table))
    assert result.returncode == 0, result.stderr

    printed = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("level:")]
    with open(table) as handle:
        written = list(csv.reader(handle))
    assert printed[0] == written[0] == ["pav_dbm", "pout_dbm", "gain_db", "lower_dbc", "upper_dbc", "imd3_dbc"]
    assert len(printed) == len(written) == 1 + len(PAV)

    worst = np.maximum(LOWER, UPPER)
    for printed_row, written_row, expected in zip(printed[1:], written[1:], zip(PAV, POUT, LOWER, UPPER, worst)):
        pav, pout, lower, upper, imd3 = expected
        for row in (printed_row, written_row):
            values = [float(value) for value in row]
            assert values == pytest.approx([pav, pout, pout - pav, lower, upper, imd3], abs=2e-3)

    # 6 dBm lies 0.5/1.3 of the way from level 2 to level 3
    fraction = 0.5 / 1.3
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["imd3_6dbm_dbc"]) == pytest.approx(worst[2] + fraction * (worst[3] - worst[2]), abs=2e-3)
    assert float(figures["gain_6dbm_db"]) == pytest.approx(18.5 + fraction * 0.3, abs=2e-3)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_output_below_target(tmp_path):
    data = write(tmp_path, level_columns(PAV, [1.0, 2.0, 3.0, 4.0], LOWER, UPPER))
    result = run_twotone(data)
    assert result.returncode == 1
    assert "never reached 6 dBm" in result.stderr


def test_truncated_run(tmp_path):
    columns = level_columns(PAV, POUT, LOWER, UPPER)
    keep = columns["time"] <= 3.5 * LEVEL
    result = run_twotone(write(tmp_path, {name: values[keep] for name, values in columns.items()}))
    assert result.returncode == 1
    assert "not a whole number" in result.stderr


def test_drive_changes_inside_window(tmp_path):
    columns = level_columns(PAV, POUT, LOWER, UPPER)
    columns["v(pav)"] = np.where(columns["time"] > 1.5 * LEVEL + 0.5 * WINDOW, columns["v(pav)"] + 0.1, columns["v(pav)"])
    result = run_twotone(write(tmp_path, columns))
    assert result.returncode == 1
    assert "varies by" in result.stderr
