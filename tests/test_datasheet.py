# ============================================================================
# test_datasheet.py  Datasheet generator on a small sign-off run
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_datasheet import generate, sheet  # noqa: E402

# Four rows and their run folders from signoff sim at tt, with each netlist
# cut down to the cell lines that give its view. The case holds what a run
# keeps under spec/, a folder name that git ignores, so each test copies it.
CASE    = Path(__file__).resolve().parent / "cases" / "datasheet"
LEF     = CASE / "ustra_core.lef"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
DRAWN   = {"ustra_driver", "ustra_main", "ustra_aux", "ustra_replica"}


def value(where, number, row="gain_high"):
    words = where.split()
    changes = dict(word.split("=") for word in words if "=" in word)
    return generate.Value(row, where, words[0], changes, words[-1] if "sample" in words else None, number)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run" / "spec")
    return tmp_path / "run"


def main(tmp_path, signoff, pdk="1.0.493"):
    return generate.main(["--run", "test run", "--pdk", pdk, "--signoff", str(signoff), "--lef", str(LEF),
                          "--out", str(tmp_path / "datasheet.md"), "--work", str(tmp_path / "work")])


def test_readers_and_views():
    values = generate.read_values(CASE / "values.csv")
    assert (values[1].row, values[1].corner, values[1].changes) == ("pae_6dbm_low", "tt", {"high_range": "0"})
    status = generate.read_status(CASE / "table.md")
    assert status["Combining transformer loss at 2.44 GHz into 50 ohm, coils alone"] == "met on the schematic"
    sweep = CASE / "sweep" / "tt_high_range_1"
    assert generate.folder_view(sweep, DRAWN) == "extracted core"
    assert generate.folder_view(CASE / "coils_load" / "tt", DRAWN) == "schematic"
    assert generate.folder_view(sweep, DRAWN | {"ustra_coils"}).startswith("schematic with ustra_aux, ustra_driver")


def test_coverage_and_range():
    everywhere = [value(f"{corner} high_range=1", 1.0) for corner in CORNERS]
    samples = [value(f"tt high_range=0 sample {index}", 1.0) for index in range(1, 9)]
    spread = [value("ss_hot high_range=0 lscale=0.9", 1.0), value("ss_hot high_range=0 lscale=1.1", 1.0)]
    assert generate.coverage(everywhere, CORNERS) == ["every corner"]
    assert generate.coverage(samples, CORNERS) == ["tt", "8 mismatch samples"]
    assert generate.coverage(spread, CORNERS) == ["ss_hot", "windings scaled by 0.9 and 1.1"]
    assert generate.range_of({}, everywhere + samples) == "both ranges"
    assert generate.range_of({"at": {"high_range": 0}}, []) == "low range"


def test_known_unknown_and_missing_rows(run):
    rows = [{"name": "vfwd_max", "figure": "sweep.vfwd_max_v", "max": 0.3, "unit": "V", "at": {"high_range": 0}},
            {"name": "q_int", "figure": "coils_load.q_int", "min": 9.5, "about": "Interstage Q"},
            {"name": "gain_high", "figure": "sweep.gain_db", "min": 16.0, "unit": "dB", "at": {"high_range": 1}}]
    status = {"gain_high": "met on the schematic", "Interstage Q": "missed, no value"}
    values = [value("tt high_range=1", 19.6), value("tt high_range=1", 17.0)]
    lines = generate.characteristics(run, [{"name": name} for name in CORNERS], rows, values, status, DRAWN)
    assert [(line.group, line.parameter) for line in lines] == \
        [("High range", "Small-signal gain"), ("Coils", "Interstage winding Q"), ("Other", "vfwd_max")]
    assert [line.conditions for line in lines] == \
        ["high range, transducer gain at the lowest drive, extracted core, tt",
         "coils alone, 2.44 GHz, differential", "low range"]
    assert [[sheet.limit(line), *sheet.figures(line), line.result] for line in lines] == \
        [["at least 16", "17", "17 to 19.6", "19.6", "met"],
         ["at least 9.5", "", "no value", "", "missed, no value"],
         ["at most 0.3", "", "not run", "", "not run"]]
    with pytest.raises(ValueError, match="zz_row"):
        generate.characteristics(run, [{"name": "tt"}], [], [value("tt", 1.0, row="zz_row")], {}, set())


def test_datasheet_of_the_case(tmp_path, run):
    assert main(tmp_path, run) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| PDK               | SKY130 (sky130A), open_pdks 1.0.493" in text
    assert "| coils alone, 2.44 GHz into 50 ohm, schematic, tt " in text
    assert "| Quiescent current " in text and "| not run " in text
    assert all((tmp_path / "datasheet" / name).stat().st_size > 10000
               for name in ("sweep_high.png", "sweep_low.png", "amam_high.png"))
    assert "drawn cell of 200 by 100 um (0.020 mm2)" in text
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines() if line.startswith("| `")]
    assert ["`drv_p`", "met5", "south", "40.0 to 45.0", "0.0 to 20.0"] in cells
    assert ["`range`", "met4", "west", "0.0 to 4.0", "40.0 to 42.0"] in cells
    assert "| main stage, p side, to the south vss pin of the west trunk " in text


def test_outline_and_drops():
    width, height, pins = generate.outline(LEF)
    assert (width, height) == (200.0, 100.0)
    assert [(pin.name, pin.edge) for pin in pins] == [("drv_p", "south"), ("pa_p", "north"), ("range", "west")]
    rows = sheet.drop_rows({"tt": (20.0, 8.0), "ss_cold": (30.0, 4.0)})
    assert rows[0][2:] == ["15", rows[0][2:][1], "ss_cold"]
    assert float(rows[0][3]) == pytest.approx(15.0 * float(rows[0][1]), rel=1e-3)
    assert rows[-1][2] == "8" and rows[-1][4] == "tt"


def test_pin_off_the_edge_fails(tmp_path, run):
    lef = tmp_path / "inner.lef"
    lef.write_text(LEF.read_text().replace("RECT -60.000 0.000 -55.000 20.000", "RECT -60.000 5.000 -55.000 20.000"))
    with pytest.raises(ValueError):
        generate.outline(lef)


@pytest.mark.parametrize("pdk", ["", "release", "1"])
def test_pdk_release_is_required(tmp_path, run, pdk):
    with pytest.raises(SystemExit):
        main(tmp_path, run, pdk)


def test_missing_sweep_fails(tmp_path, run):
    shutil.rmtree(run / "spec" / "sweep" / "tt_high_range_0")
    assert main(tmp_path, run) == 1
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("text", [None, "r_drain_ohm = 1.0437e+02\n", "r_drain_ohm = x\nc_tune_ff = 1.1e+03\n"])
def test_missing_or_garbled_drain_load_fails(tmp_path, run, text):
    log = run / "spec" / "coils_load" / "tt" / "run.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    assert main(tmp_path, run) == 1
    assert not (tmp_path / "datasheet.md").exists()
