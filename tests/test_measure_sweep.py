# ============================================================================
# test_measure_sweep.py  Sweep command line on synthetic wrdata files
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"

FREQ     = 2.44e9
CYCLES   = 8
MEASURED = 4
RL       = 50.0
VDD      = 3.3
VCCD     = 1.8
STEP     = CYCLES / FREQ


# ----------------------------------------------------------------------------
# Synthetic bench output
# ----------------------------------------------------------------------------

def dbm_to_watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def sweep_columns(pin_dbm, gain_db, idd, iccd, iblock, seed=5):
    rng = np.random.default_rng(seed)
    pieces = [np.zeros(1)]
    for index in range(len(pin_dbm)):
        steps = 1 + 0.6 * (rng.random(CYCLES * 120) - 0.5)
        edges = np.cumsum(steps)
        pieces.append(index * STEP + edges * (STEP / edges[-1]))
    time = np.concatenate(pieces)

    # A boundary sample belongs to the step that it ends.
    step = np.clip(np.searchsorted(STEP * np.arange(1, len(pin_dbm)), time, "left"), 0, None)
    pout_dbm = np.asarray(pin_dbm) + np.asarray(gain_db)
    amplitude = np.sqrt(2 * RL * dbm_to_watts(pout_dbm))[step]
    omega = 2 * np.pi * FREQ
    ripple = np.cos(2 * omega * time)
    return {
        "time":     time,
        "v(rfout)": amplitude * np.cos(omega * time + 0.9) + 0.02 * np.cos(3 * omega * time),
        "v(pav)":   np.asarray(pin_dbm, dtype=float)[step],
        "i(vvdd)":  -np.asarray(idd)[step] * (1 + 0.5 * ripple),
        "i(vvccd)": -np.asarray(iccd)[step] * (1 + 0.1 * ripple),
        "i(vblk)":  -np.asarray(iblock)[step] * (1 + 0.2 * ripple),
    }


def wrdata_text(columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    # One upper-case name exercises the case-insensitive column match.
    lines = [" ".join(f"{name.upper() if name == 'v(pav)' else name:<24}" for name in names)]
    lines += ["  ".join(f"{value: .15e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def run_sweep(path, *extra):
    command = [sys.executable, "-m", "ustra_measure.sweep", "--data", str(path),
               "--freq", str(FREQ), "--cycles", str(CYCLES), "--measured", str(MEASURED),
               "--rl", str(RL), "--vdd", str(VDD), "--vccd", str(VCCD), *extra]
    environment = dict(os.environ, PYTHONPATH=str(PYTHON_DIR), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line and not line.startswith(("step:", "note:")):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


PIN   = [-10.0, 0.0, 5.0]
GAIN  = [12.0, 12.2, 10.7]
IDD   = [0.020, 0.060, 0.090]
ICCD  = [0.004, 0.005, 0.006]
IBLK  = [0.010, 0.030, 0.045]


@pytest.fixture
def compressing(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(wrdata_text(sweep_columns(PIN, GAIN, IDD, ICCD, IBLK)))
    return path


# ----------------------------------------------------------------------------
# End-to-end figures
# ----------------------------------------------------------------------------

def test_figures_of_compressing_sweep(compressing):
    result = run_sweep(compressing, "--block", "main=I(VBLK)")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    pout = np.add(PIN, GAIN)
    pdc = VDD * np.array(IDD) + VCCD * np.array(ICCD)
    pae = 100 * (dbm_to_watts(pout) - dbm_to_watts(PIN)) / pdc

    # P1dB at 0.8 of the way from step 1 to step 2, 6 dBm at 4/10.2 from step 0 to step 1
    p1db, reach = 0.8, 4.0 / 10.2
    expected = {
        "gain_db":           12.0,
        "op1db_dbm":         15.0,
        "ip1db_dbm":         4.0,
        "pae_p1db_pct":      pae[1] + p1db * (pae[2] - pae[1]),
        "gain_expansion_db": 0.2,
        "psat_dbm":          15.7,
        "pae_6dbm_pct":      pae[0] + reach * (pae[1] - pae[0]),
        "i_main_p1db_ma":    1e3 * (IBLK[1] + p1db * (IBLK[2] - IBLK[1])),
        "i_main_6dbm_ma":    1e3 * (IBLK[0] + reach * (IBLK[1] - IBLK[0])),
        "i_main_peak_ma":    1e3 * max(IBLK),
    }
    assert set(values) == set(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=2e-4, abs=1e-4), name

    table = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("step:")]
    assert table[0] == ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct"]
    assert len(table) == 1 + len(PIN)
    for row, pdc_w, pae_pct in zip(table[1:], pdc, pae):
        assert float(row[3]) == pytest.approx(1e3 * pdc_w, rel=1e-5)
        assert float(row[4]) == pytest.approx(pae_pct, rel=2e-4)


@pytest.mark.parametrize("block", [[0.010, 0.045, 0.030], [0.030, 0.045, 0.010], [-0.002, -0.001, -0.003]])
def test_peak_block_current_in_either_order(tmp_path, block):
    path = tmp_path / "sweep.txt"
    path.write_text(wrdata_text(sweep_columns(PIN, GAIN, IDD, ICCD, block)))
    result = run_sweep(path, "--block", "main=i(vblk)")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["i_main_peak_ma"] == pytest.approx(1e3 * max(block), rel=2e-4, abs=1e-6)


def test_notes_for_missing_figures(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text(wrdata_text(sweep_columns([-20.0, -15.0, -10.0], [12.0, 12.0, 11.9], IDD, ICCD, IBLK)))
    result = run_sweep(path, "--block", "main=i(vblk)")
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert values["gain_db"] == pytest.approx(12.0, abs=1e-3)
    assert values["psat_dbm"] == pytest.approx(1.9, abs=1e-3)
    notes = [line for line in result.stdout.splitlines() if line.startswith("note:")]
    for name in ("op1db_dbm", "ip1db_dbm", "pae_p1db_pct", "pae_6dbm_pct", "i_main_p1db_ma", "i_main_6dbm_ma"):
        assert name not in values
        assert any(name in note for note in notes), name


# ----------------------------------------------------------------------------
# Malformed files
# ----------------------------------------------------------------------------

def garble(text):
    lines = text.splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


def drop_token(text):
    lines = text.splitlines()
    lines[200] = lines[200].rsplit(None, 1)[0]
    return "\n".join(lines) + "\n"


def drop_column(text, name):
    rows = [line.split() for line in text.splitlines()]
    index = [token.lower() for token in rows[0]].index(name)
    return "\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n"


def cut_lines(text, fraction):
    lines = text.splitlines()
    return "\n".join(lines[:int(len(lines) * fraction)]) + "\n"


def cut_mid_line(text):
    lines = text.splitlines()
    return "\n".join(lines[:2600]) + "\n" + lines[2600][:30]


def end_early(text):
    # The last step then ends 2e-4 of a step short, inside the step-count tolerance.
    lines = text.splitlines()
    tokens = lines[-1].split()
    tokens[0] = f"{3 * STEP * (1 - 2e-4 / 3):.15e}"
    return "\n".join(lines[:-1] + ["  ".join(tokens)]) + "\n"


@pytest.mark.parametrize("damage, message", [
    (cut_mid_line, "line 2601 has 2 values, the header has 6"),
    (lambda text: cut_lines(text, 0.9), "not a whole number"),
    (end_early, "truncated last step"),
    (lambda text: cut_lines(text, 0.1), "shorter than one drive step"),
    (lambda text: drop_column(text, "v(pav)"), "no column v\\(pav\\)"),
    (lambda text: drop_column(text, "i(vvccd)"), "no column i\\(vvccd\\)"),
    (garble, "line 101: .* is not a number"),
    (drop_token, "line 201 has 5 values, the header has 6"),
    (lambda text: text.split("\n", 1)[1], "not a header"),
    (lambda text: "", "is empty"),
])
def test_malformed_file_fails(compressing, tmp_path, damage, message):
    path = tmp_path / "damaged.txt"
    path.write_text(damage(compressing.read_text()))
    result = run_sweep(path, "--block", "main=i(vblk)")

    assert result.returncode != 0
    assert "gain_db" not in result.stdout
    assert re.search(message, result.stderr), result.stderr


def test_two_steps_are_too_few(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(wrdata_text(sweep_columns(PIN[:2], GAIN[:2], IDD, ICCD, IBLK)))
    result = run_sweep(path)
    assert result.returncode != 0
    assert "2 steps, at least 3 are needed" in result.stderr


def test_pav_must_be_flat(tmp_path):
    columns = sweep_columns(PIN, GAIN, IDD, ICCD, IBLK)
    window = (columns["time"] > 2 * STEP - 0.5 / FREQ) & (columns["time"] < 2 * STEP)
    columns["v(pav)"] = np.where(window, columns["v(pav)"] + 1e-3, columns["v(pav)"])
    path = tmp_path / "ramp.txt"
    path.write_text(wrdata_text(columns))
    result = run_sweep(path)
    assert result.returncode != 0
    assert "v(pav) varies by 0.001 dB over the window of step 1" in result.stderr


def test_bad_arguments_fail(compressing, tmp_path):
    assert run_sweep(compressing, "--block", "main=i(vnone)").returncode != 0
    assert run_sweep(compressing, "--block", "main").returncode != 0
    assert run_sweep(tmp_path / "absent.txt").returncode != 0
