# ============================================================================
# test_model.py  SystemVerilog model in Icarus against its equations
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.amam import Point  # noqa: E402
from ustra_model import table as tables  # noqa: E402
from ustra_model.check import compare, off_grid, wrap_degrees  # noqa: E402
from ustra_model.icarus import SOURCES, Model, Reading, build, simulate  # noqa: E402
from ustra_model.points import against_table, parse_arguments  # noqa: E402

POINTS = [Point(-20.0, 20.0, 10.0, 15.0, 0.01),
          Point(-10.0, 21.0, 12.0, 20.0, 0.01),
          Point(0.0, 17.0, 30.0, 40.0, 0.02)]


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "high_tt.tbl"
    tables.write(path, tables.Table("high", "tt", 3.3, 1.8, POINTS), "tests/test_model.py")
    return Model(path, tmp_path / "icarus")


def write_text(tmp_path, text):
    path = tmp_path / "bad.tbl"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# CW through the table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pav, gain", [
    (-30.0, 20.0),             # below the table, small-signal gain
    (-20.0, 20.0),
    (-15.0, 20.5),             # halfway, linear in dB
    (-4.0, 21.0 - 0.6 * 4.0),
    (0.0, 17.0),
    (5.0, 12.0),               # above the table, output holds at 17 dBm
])
def test_cw_gain(model, pav, gain):
    assert model.cw(pav).pout_dbm == pytest.approx(pav + gain, abs=1e-4)


def test_cw_phase_and_current(model):
    columns = model.simulate(-15.0, 0.0, 2)
    angle = math.degrees(math.atan2(columns["out_q"][-1], columns["out_i"][-1])
                         - math.atan2(columns["in_q"][-1], columns["in_i"][-1]))
    assert angle == pytest.approx(11.0, abs=1e-4)
    assert model.cw(-15.0).phase_deg == pytest.approx(11.0, abs=1e-4)
    reading = model.cw(-5.0)
    assert reading.idd_a == pytest.approx(30e-3, rel=1e-6)
    assert reading.iccd_a == pytest.approx(0.015e-3, rel=1e-6)


def test_source_power(model):
    # 0 dBm available is 0.632 V peak EMF in 50 ohm
    columns = model.simulate(0.0, 0.0, 2)
    assert columns["in_i"][-1] == pytest.approx(math.sqrt(8 * 50 * 1e-3), rel=1e-6)


def test_pae(model):
    reading = model.cw(-10.0)
    pout, pin = 1e-3 * 10 ** 1.1, 1e-4
    assert model.pae_pct(reading) == pytest.approx(100 * (pout - pin) / (3.3 * 20e-3 + 1.8 * 0.01e-3), rel=1e-6)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def reference_imd3(pav_dbm):
    # the model's equations in numpy, over one period of the spacing
    time = np.linspace(0.0, 200e-9, 401)[:-1]
    amplitude = math.sqrt(4 * 50 * 1e-3 * 10 ** (pav_dbm / 10))
    x = 2 * amplitude * np.cos(np.pi * 5e6 * time)
    pin = 10 * np.log10(np.maximum(x ** 2, 1e-30) / 400 / 1e-3)
    table_pin = [point.pin_dbm for point in POINTS]
    gain = np.interp(pin, table_pin, [point.gain_db for point in POINTS])
    gain = np.where(pin > 0.0, 17.0 - pin, gain)
    phase = np.radians(np.interp(pin, table_pin, [point.phase_deg for point in POINTS]))
    y = np.sign(x) * np.sqrt(100 * 1e-3 * 10 ** ((pin + gain) / 10)) * np.exp(1j * phase)
    def amplitude(offset):
        return abs(np.mean(y * np.exp(-2j * np.pi * offset * time)))

    tone = max(amplitude(-2.5e6), amplitude(2.5e6))
    product = max(amplitude(-7.5e6), amplitude(7.5e6))
    return 20 * math.log10(product / tone)


@pytest.mark.parametrize("pav", [-16.0, -9.0])
def test_two_tone_against_equations(model, pav):
    assert model.two_tone(pav).imd3_dbc == pytest.approx(reference_imd3(pav), abs=0.05)


def test_linear_table_has_no_products(tmp_path):
    path = tmp_path / "linear.tbl"
    flat = [Point(-20.0, 20.0, 10.0, 15.0, 0.0), Point(10.0, 20.0, 10.0, 15.0, 0.0)]
    tables.write(path, tables.Table("high", "tt", 3.3, 1.8, flat), "tests/test_model.py")
    assert Model(path, tmp_path / "icarus").two_tone(-15.0).imd3_dbc < -100.0


def test_drive_search(model):
    reading = model.drive_for(6.0, model.two_tone)
    assert reading.pout_dbm == pytest.approx(6.0, abs=2e-3)
    with pytest.raises(ValueError, match="not 30.000 dBm"):
        model.drive_for(30.0, model.cw)


# ----------------------------------------------------------------------------
# Tables that must stop the model
# ----------------------------------------------------------------------------

GOOD_HEAD = "range high\ncorner tt\nvdd 3.3\nvccd 1.8\n"


@pytest.mark.parametrize("text, message", [
    (GOOD_HEAD, "holds 0 points"),
    (GOOD_HEAD + "point -20 20 10 15\npoint 0 17 30 40 0.02\n", "needs 5 numbers"),
    (GOOD_HEAD + "point 0 20 10 15 0\npoint -20 17 30 40 0.02\n", "does not rise"),
    (GOOD_HEAD + "point -20 20 10 15 0\npoint 0 17 30 40 0.02\ngain 3\n", "unknown keyword"),
    ("range high\ncorner tt\npoint -20 20 10 15 0\npoint 0 17 30 40 0.02\n", "positive vdd and vccd"),
])
def test_bad_table_stops_icarus(tmp_path, text, message):
    # built with no check in Python, so that the model's own reader is tested
    build(write_text(tmp_path, text), tmp_path / "bad.vvp")
    with pytest.raises(RuntimeError, match=message):
        simulate(tmp_path / "bad.vvp", tmp_path / "bad.dat", -10.0, 0.0, 2)


def test_missing_table_stops_icarus(tmp_path):
    build(tmp_path / "none.tbl", tmp_path / "none.vvp")
    with pytest.raises(RuntimeError, match="cannot open table"):
        simulate(tmp_path / "none.vvp", tmp_path / "none.dat", 0.0, 0.0, 2)


@pytest.mark.parametrize("text, message", [
    (GOOD_HEAD, "holds 0 points"),
    (GOOD_HEAD + "point -20 20 10 15\npoint 0 17 30 40 0.02\n", "needs 5 numbers"),
    (GOOD_HEAD + "point -20 20 10 15 x\npoint 0 17 30 40 0.02\n", "not a number"),
])
def test_bad_table_refused_by_reader(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        tables.read(write_text(tmp_path, text))


# ----------------------------------------------------------------------------
# Model against a CW transistor run
# ----------------------------------------------------------------------------

def cw_reading(pav, pout, phase):
    return Reading(pav, pout, 0.02, 1e-5, phase, None)


@pytest.mark.parametrize("angle, wrapped", [
    (0.0, 0.0), (180.0, 180.0), (-180.0, 180.0), (190.0, -170.0), (-190.0, 170.0),
    (540.0, 180.0), (-725.0, -5.0),
])
def test_wrap_degrees(angle, wrapped):
    assert wrap_degrees(angle) == pytest.approx(wrapped, abs=1e-9)


def test_comparison_known_answer(model):
    transistor = Point(-9.0, 20.25, -12.5, 22.0, 0.01)
    result = compare(transistor, model.cw(-9.0))
    # the table gives 20.6 dB and 13.8 degrees at -9 dBm
    assert result.pout_transistor_dbm == pytest.approx(11.25, abs=1e-9)
    assert result.pout_model_dbm == pytest.approx(11.6, abs=1e-4)
    assert result.error_db == pytest.approx(0.35, abs=1e-4)
    assert result.phase_error_deg == pytest.approx(26.3, abs=1e-4)


@pytest.mark.parametrize("model_phase, transistor_phase", [(179.0, -179.0), (-179.0, 179.0)])
def test_phase_error_across_180_degrees(model_phase, transistor_phase):
    transistor = Point(-10.0, 20.0, transistor_phase, 20.0, 0.01)
    result = compare(transistor, cw_reading(-10.0, 10.5, model_phase))
    assert result.phase_error_deg == pytest.approx(2.0, abs=1e-9)
    assert result.error_db == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("model_pout, transistor_gain", [(10.3, 20.0), (10.0, 20.3)])
def test_output_error_is_a_magnitude(model_pout, transistor_gain):
    result = compare(Point(-10.0, transistor_gain, 0.0, 20.0, 0.01), cw_reading(-10.0, model_pout, 0.0))
    assert result.error_db == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("transistor, reading, message", [
    (Point(-10.0, 20.0, 5.0, 20.0, 0.01), cw_reading(-9.5, 10.0, 5.0), "model ran at"),
    (Point(-10.0, 20.0, 5.0, 20.0, 0.01), cw_reading(-10.0, 10.0, None), "model phase has no value"),
    (Point(-10.0, math.nan, 5.0, 20.0, 0.01), cw_reading(-10.0, 10.0, 5.0), "transistor gain is not finite"),
    (Point(-10.0, 20.0, 5.0, 20.0, 0.01), cw_reading(-10.0, math.inf, 5.0), "model output is not finite"),
    (Point("x", 20.0, 5.0, 20.0, 0.01), cw_reading(-10.0, 10.0, 5.0), "transistor drive is not a number"),
])
def test_bad_comparison_fails(transistor, reading, message):
    with pytest.raises(ValueError, match=message):
        compare(transistor, reading)


@pytest.mark.parametrize("drive, moved", [
    (-19.0, -19.0),            # midway between points
    (-8.6, -8.6),              # outside the clearance
    (-8.449, -8.5),
    (-7.8, -7.5),
    (-6.0, -5.5),              # on a point, moved up
    (-20.0, -19.5),            # first point
    (6.0, 6.5),                # last point
    (-20.3, -20.5),            # just below the grid
    (-25.0, -25.0),            # far below the grid
    (9.0, 9.0),                # far above the grid
])
def test_off_grid(drive, moved):
    assert off_grid(drive, -20.0, 2.0, 14, 0.5) == pytest.approx(moved, abs=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((math.nan, -20.0, 2.0, 14, 0.5), "drive is not finite"),
    ((-10.0, -20.0, 0.0, 14, 0.5), "is empty"),
    ((-10.0, -20.0, 2.0, 0, 0.5), "is empty"),
    ((-10.0, -20.0, 2.0, 14, 1.0), "half a step"),
])
def test_off_grid_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        off_grid(*arguments)


def test_points_refuse_a_drive_off_the_table(tmp_path):
    table = tables.Table("high", "tt", 3.3, 1.8, POINTS)
    with pytest.raises(ValueError, match="-15 dBm is not a point"):
        against_table(tmp_path, tmp_path, table, [-20.0, -15.0], 24, 8)


def test_points_refuse_garbled_drives():
    with pytest.raises(SystemExit):
        parse_arguments(["--run", "build", "--pav=-20,x"])


# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

def test_verilator_lint_is_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", *map(str, SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr + result.stdout
