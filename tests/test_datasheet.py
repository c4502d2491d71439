# ============================================================================
# test_datasheet.py  Datasheet readers on small known files
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_datasheet import inputs  # noqa: E402
from ustra_datasheet.generate import main  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"

STEPS = """\
step:    pin_dbm   pout_dbm    gain_db     pdc_mw    pae_pct
step:        -25   -4.36002      20.64    48.2708   0.752575
step:        -20    0.53449    20.5345    51.0449    2.19604
step:         -5    16.0204    21.0204    120.318    32.9809
gain_db = 20.64
op1db_dbm = 16.9667
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def value(where, number):
    return inputs.Value("row", inputs.parse_where(where, "values.csv", 2), number, "dB", "schematic")


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

def test_values_are_read(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "gain_high,ss_hot high_range=1,18.5105,dB,schematic\n"
                                                  "iq_high,tt high_range=1 sample 5,14.8815,mA,configured\n"
                                                  "k_high,ff_cold,13586.1,,layout\n")
    values = inputs.read_values(path)
    assert [value.row for value in values] == ["gain_high", "iq_high", "k_high"]
    assert values[0].where.corner == "ss_hot"
    assert values[0].where.changes == (("high_range", "1"),)
    assert values[1].where.sample == 5
    assert values[1].where.folder == "tt_high_range_1_sample_5"
    assert values[2].value == 13586.1 and values[2].unit == ""


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest(order):
    values = [value("ss_hot", 18.5), value("tt", 20.6), value("ff_cold", 24.0)][::order]
    summary = inputs.summarize(values, "tt")
    assert (summary.least, summary.typical, summary.greatest) == (18.5, (20.6, 20.6), 24.0)


@pytest.mark.parametrize("order", [1, -1])
def test_typical_span_of_samples(order):
    values = [value("tt high_range=1 sample 1", 14.9), value("tt high_range=1 sample 2", 13.5),
              value("ss_hot high_range=1", 12.0)][::order]
    summary = inputs.summarize(values, "tt")
    assert (summary.least, summary.typical, summary.greatest) == (12.0, (13.5, 14.9), 14.9)


def test_no_typical_without_tt():
    assert inputs.summarize([value("ss_hot", 1.0), value("ff_hot", 2.0)], "tt").typical is None


def test_missing_values_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        inputs.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value,unit\ngain_high,tt,20.6,dB\n",
    HEADER + "gain_high,tt,20.6x,dB,schematic\n",
    HEADER + "gain_high,tt,nan,dB,schematic\n",
    HEADER + "gain_high,tt,20.6,dB\n",
    HEADER + "gain_high,tt,20.6,dB,drawn\n",
    HEADER + "gain_high,tt high_range 1,20.6,dB,schematic\n",
    HEADER + ",tt,20.6,dB,schematic\n",
])
def test_garbled_values_raise(tmp_path, text):
    with pytest.raises(ValueError):
        inputs.read_values(write(tmp_path, "values.csv", text))


# ----------------------------------------------------------------------------
# Step table of post.log
# ----------------------------------------------------------------------------

def test_step_table(tmp_path):
    steps = inputs.read_steps(write(tmp_path, "post.log", STEPS))
    assert [step.pin_dbm for step in steps] == [-25.0, -20.0, -5.0]
    assert steps[2] == inputs.Step(-5.0, 16.0204, 21.0204, 120.318, 32.9809)


def test_missing_post_log_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        inputs.read_steps(tmp_path / "post.log")


@pytest.mark.parametrize("text", [
    "",
    "gain_db = 20.64\n",
    STEPS.replace("pdc_mw", "pdc_w"),
    STEPS.replace("0.53449", "0.534x9"),
    STEPS.replace("   0.752575", ""),
    STEPS.replace("16.0204", "16.5204"),
    "\n".join([STEPS.splitlines()[index] for index in (0, 1, 3, 2)]) + "\n",
    "\n".join(STEPS.splitlines()[:2]) + "\n",
])
def test_garbled_post_log_raises(tmp_path, text):
    with pytest.raises(ValueError):
        inputs.read_steps(write(tmp_path, "post.log", text))


@pytest.mark.parametrize("suffix", ["1", "1.0"])
def test_sweep_folder_suffix(tmp_path, suffix):
    folder = tmp_path / "spec" / "sweep" / f"tt_high_range_{suffix}"
    folder.mkdir(parents=True)
    assert inputs.sweep_folder(tmp_path, "tt", 1) == folder


def test_sweep_folder_missing_or_doubled(tmp_path):
    with pytest.raises(FileNotFoundError):
        inputs.sweep_folder(tmp_path, "tt", 1)
    for suffix in ("1", "1.0"):
        (tmp_path / "spec" / "sweep" / f"tt_high_range_{suffix}").mkdir(parents=True)
    with pytest.raises(ValueError):
        inputs.sweep_folder(tmp_path, "tt", 1)


# ----------------------------------------------------------------------------
# View of a run folder
# ----------------------------------------------------------------------------

def test_view_from_cells(tmp_path):
    drawn = {"ustra_driver", "ustra_main"}
    write(tmp_path, "cells.spice", "* The cells of bench sweep\n* ustra_driver, extracted by Magic\n"
                                   ".subckt ustra_driver a b\n.ends\n* ustra_main, extracted by Magic\n"
                                   ".subckt ustra_main a b\n.ends\n* ustra_coils\n.subckt ustra_coils a b\n.ends\n")
    assert inputs.folder_view(tmp_path, drawn) == inputs.EXTRACTED
    write(tmp_path, "cells.spice", "* ustra_driver\n.subckt ustra_driver a b\n.ends\n")
    assert inputs.folder_view(tmp_path, drawn) == inputs.SCHEMATIC


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_run_fails(tmp_path, capsys):
    status = main(["--run", "test", "--signoff", str(tmp_path / "none"), "--out", str(tmp_path / "datasheet.md")])
    assert status == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
