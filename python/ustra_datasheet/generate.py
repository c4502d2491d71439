# ============================================================================
# generate.py  Ustra datasheet and plots from a sign-off run
# ============================================================================

import argparse
import csv
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from ustra_model import table as tables
from ustra_model.icarus import Model

from . import plots, sheet

ROOT    = Path(__file__).resolve().parents[2]
CONFIG  = ROOT / "signoff" / "ustra.toml"
TOP     = ROOT / "spice" / "ustra.spice"
PACKAGE = ROOT / "benches" / "bench_package.spice"
LAYOUT  = ROOT / "doc" / "layout_core.png"
LEF     = ROOT / "build" / "layout" / "ustra_core.lef"
GRID_DB = 0.25   # model drive step of the AM-AM plot
SCALE   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SPANS   = {frozenset({1.0}): "high range", frozenset({0.0}): "low range", frozenset({0.0, 1.0}): "both ranges"}

Value = namedtuple("Value", "row where corner changes sample value")


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------

def read_config():
    own = tomllib.loads(CONFIG.read_text())
    included = tomllib.loads((ROOT / own["include"]).read_text())
    drawn = {cell["name"] for cell in own.get("cell", []) if "layout" in cell}
    return included["corner"], included["spec"] + own.get("spec", []), drawn


def read_values(path):
    values = []
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            words = entry["where"].split()
            changes = dict(word.split("=", 1) for word in words if "=" in word)
            sample = words[-1] if "sample" in words else None
            values.append(Value(entry["row"], entry["where"], words[0], changes, sample, float(entry["value"])))
    return values


def read_status(path):
    # table.md below its header and rule, keyed by the row's words
    lines = [line.strip("|").split(" | ") for line in Path(path).read_text().splitlines() if line.startswith("|")]
    return {cells[0].strip(): cells[-1].strip() for cells in lines[2:]}


def run_folder(run, bench, where):
    # signoff names a run folder after its where, every other character made _
    return run / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def printed(path):
    # every "name = value" line that a bench or command printed
    return dict(re.findall(r"^(\w+) = (\S+)$", Path(path).read_text(), re.M))


def folder_view(folder, drawn):
    text = (folder / "cells.spice").read_text()
    held = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M)) & drawn
    extracted = set(re.findall(r"^\* (\S+), extracted by ", text, re.M)) & held
    if held and extracted == held:
        return "extracted core"
    return f"schematic with {', '.join(sorted(extracted))} extracted" if extracted else "schematic"


# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------

def range_of(row, values):
    setting = row.get("at", {}).get("high_range", [])
    found = {float(value.changes["high_range"]) for value in values if "high_range" in value.changes} if values \
        else {float(number) for number in (setting if isinstance(setting, list) else [setting])}
    return SPANS.get(frozenset(found), "")


def coverage(values, corners):
    names = [corner for corner in corners if any(value.corner == corner for value in values)]
    names += sorted({value.corner for value in values} - set(corners))
    parts = ["every corner" if names == corners else ", ".join(names)]
    samples = {(value.corner, value.sample) for value in values if value.sample is not None}
    parts += [f"{len(samples)} mismatch samples"] if samples else []
    settings = sorted({name for value in values for name in value.changes} - {"high_range"})
    return parts + [f"{sheet.SETTINGS.get(name, name)} {' and '.join(sorted({value.changes.get(name, '') for value in values}))}"
                    for name in settings]


def characteristics(run, corners, rows, values, status, drawn):
    stray = sorted({value.row for value in values} - {row["name"] for row in rows})
    if stray:
        raise ValueError(f"values.csv holds rows that {CONFIG.name} does not define ({', '.join(stray)}), "
                         "so the run is not of this checkout")

    lines = []
    for row in rows:
        found = [value for value in values if value.row == row["name"]]
        group, parameter, condition = sheet.PARAMETERS.get(row["figure"], ("Other", row["name"], ""))
        span = range_of(row, found)
        if group == "range":
            group = span.capitalize() or "Other"
        parts = [span, *condition.split(", ")]
        if found:
            bench = row["figure"].split(".")[0]
            views = " and ".join(sorted({folder_view(run_folder(run, bench, value.where), drawn) for value in found}))
            parts += [f"model fitted on the {views}" if bench == "model" else views,
                      *coverage(found, [corner["name"] for corner in corners])]
        # signoff says "on the schematic" whenever the coils are in the bench
        result = status.get(row.get("about") or row["name"], "not run").replace(" on the schematic", "")
        lines.append(sheet.Line(row["figure"], group, parameter, ", ".join(dict.fromkeys(filter(None, parts))), row.get("min"),
                                row.get("max"), [value.value for value in found],
                                [value.value for value in found if value.corner == "tt"], row.get("unit", ""), result))

    # by group, then as the parameter table lists them, then as configured
    order = [*sheet.PARAMETERS, None]
    return sorted(lines, key=lambda line: (sheet.GROUPS.index(line.group),
                                           order.index(line.figure if line.figure in order else None)))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def sweeps(run, corners, high_range, drawn):
    steps, views = {}, set()
    for corner in corners:
        folder = run_folder(run, "sweep", f"{corner['name']} high_range={high_range}")
        if folder.is_dir():
            lines = [line.split()[1:] for line in (folder / "post.log").read_text().splitlines()
                     if line.startswith("step:")]
            steps[corner["name"]] = np.array(lines[1:], dtype=float)   # pin pout gain pdc pae
            views.add(folder_view(folder, drawn))
    if not steps:
        raise FileNotFoundError(f"{run / 'spec' / 'sweep'} holds no sweep at high_range={high_range}")
    return steps, " and ".join(sorted(views))


def model_curves(run, corners, drawn, work):
    # The model's phase comes wrapped and the fit points unwrapped, so each
    # curve is unwrapped and moved by whole turns onto its first point. The
    # high-range run folder has a range in its name once a model row sets one.
    curves, views = {}, set()
    for corner in (corner["name"] for corner in corners):
        found = [run_folder(run, "model", where) for where in (corner, f"{corner} high_range=1")]
        folder = next((folder for folder in found if (folder / f"high_{corner}.tbl").is_file()), None)
        if folder is None:
            continue
        points = tables.read(folder / f"high_{corner}.tbl").points
        figures = printed(folder / "command.log")
        model = Model(folder / f"high_{corner}.tbl", work / corner)
        grid = np.arange(points[0].pin_dbm, points[-1].pin_dbm + GRID_DB / 2, GRID_DB)
        readings = [model.cw(float(pav)) for pav in grid]
        phase = np.degrees(np.unwrap(np.radians([reading.phase_deg for reading in readings])))
        phase += 360.0 * round((points[0].phase_deg - phase[0]) / 360.0)
        drive = float(figures["ip1db_dbm"])
        curves[corner] = plots.Curve(grid, [reading.pout_dbm - reading.pav_dbm for reading in readings], phase,
                                     points, (drive, float(figures["pout_cw_dbm"]) - drive))
        views.add(folder_view(folder, drawn))
    if not curves:
        raise FileNotFoundError(f"{run / 'spec' / 'model'} holds the model bench of no corner")
    return curves, " and ".join(sorted(views))


# ----------------------------------------------------------------------------
# Other sources
# ----------------------------------------------------------------------------

def package():
    found = re.findall(r"^([lr])\S*\s+\S+\s+\S+\s+([-+.\de]+)(meg|[fpnumk])?\s*$", PACKAGE.read_text(), re.M | re.I)
    values = {kind.lower(): float(value) * SCALE.get(scale.lower(), 1.0) for kind, value, scale in found}
    return values["l"], values["r"]


def drain_load(run, corners):
    # per-drain parallel load and tuning capacitance that the coils bench printed
    loads = {}
    for corner in corners:
        folder = run_folder(run, "coils_load", corner["name"])
        if corner["name"] != "tt" and not folder.is_dir():
            continue
        figures = printed(folder / "run.log")
        if not {"r_drain_ohm", "c_tune_ff"} <= figures.keys():
            raise ValueError(f"the coils bench at {corner['name']} printed no r_drain_ohm or c_tune_ff")
        loads[corner["name"]] = (float(figures["r_drain_ohm"]), float(figures["c_tune_ff"]))
    return loads


def ports():
    words = re.search(r"^\.subckt ustra (.*)$", re.sub(r"\n\+", " ", TOP.read_text()), re.M)[1].split()
    return [[f"`{word}`", *sheet.PORTS[word]] for word in words if "=" not in word]


def outline(path):
    # size and pins of the abstract, each pin's first shape from the lower-left corner
    text = Path(path).read_text()
    origin = [float(value) for value in re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M).groups()]
    width, height = (float(value) for value in re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M).groups())
    pins = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layer = re.search(r"LAYER\s+(\S+)\s*;", body)[1]
        x1, y1, x2, y2 = (float(value) for value in re.search(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body).groups())
        x1, x2 = x1 + origin[0], x2 + origin[0]
        y1, y2 = y1 + origin[1], y2 + origin[1]
        edges = [edge for edge, touches in (("south", y1 <= 0.01), ("north", y2 >= height - 0.01),
                                            ("west", x1 <= 0.01), ("east", x2 >= width - 0.01)) if touches]
        if not edges:
            raise ValueError(f"pin {name} of {path} lies on no edge")
        pins.append(sheet.Pin(name, layer, edges[0], x1, y1, x2, y2))
    if not pins:
        raise ValueError(f"{path} holds no pin")
    return width, height, pins


def ground_currents(run, corners):
    # main-stage source current at the high-range P1dB drive, both sides, mA:
    # the primary's current less the auxiliary stage's, which returns on vss_aux
    found = {}
    for corner in corners:
        folder = run_folder(run, "sweep", f"{corner['name']} high_range=1")
        if corner["name"] != "tt" and not folder.is_dir():
            continue
        figures = printed(folder / "post.log")
        if not {"i_pa_p1db_ma", "i_aux_p1db_ma"} <= figures.keys():
            raise ValueError(f"the high-range sweep at {corner['name']} printed no i_pa_p1db_ma or i_aux_p1db_ma")
        found[corner["name"]] = (float(figures["i_pa_p1db_ma"]) - float(figures["i_aux_p1db_ma"]),
                                 float(figures["i_aux_p1db_ma"]))
    return found


def imd3(corners, values, path):
    with open(path, newline="") as handle:
        transistors = {entry["corner"]: entry for entry in csv.DictReader(handle)}
    model = {value.corner: value.value for value in values if value.row == "imd3_high"}
    return [(corner["name"], model.get(corner["name"]), transistors[corner["name"]]) for corner in corners]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def generate(arguments):
    run, out, label = Path(arguments.signoff), Path(arguments.out), arguments.run
    folder = out.parent / out.stem

    # every input read before anything is written
    corners, rows, drawn = read_config()
    values = read_values(run / "spec" / "values.csv")
    lines = characteristics(run, corners, rows, values, read_status(run / "spec" / "table.md"), drawn)
    swept = {name: sweeps(run, corners, high_range, drawn) for name, high_range in (("high", 1), ("low", 0))}
    curves, model_view = model_curves(run, corners, drawn, Path(arguments.work))
    names, bondwire, compared = ports(), package(), imd3(corners, values, arguments.imd3)
    loads = drain_load(run, corners)
    abstract, grounds = outline(arguments.lef), ground_currents(run, corners)
    if not LAYOUT.is_file():
        raise FileNotFoundError(f"{LAYOUT} is missing")

    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    for name, (steps, view) in swept.items():
        path = folder / f"sweep_{name}.png"
        plots.sweep(path, f"Ustra drive sweep at 2.44 GHz, {name} range", f"From {label}, {view}.", steps)
        figures.append((path, f"Output power, transducer gain and PAE against available input power at 2.44 GHz, "
                              f"{name} range, at {', '.join(steps)}. Sweep testbench on the {view}, from {label}."))
    path = folder / "amam_high.png"
    plots.amam(path, "Ustra AM-AM and AM-PM, high range", "Lines model, circles fit points, stars CW check at P1dB.\n"
                                                            f"From {label}, model fitted on the {model_view}.", curves)
    figures.append((path, "Transducer gain and output phase against available input power, high range. Lines are "
                          "the model run from the tables of the model bench, circles the transistor points that the "
                          f"tables were fitted on ({model_view}), and stars the CW transistor check at the P1dB "
                          f"drive. Corners {', '.join(curves)}, from {label}."))

    out.write_text(sheet.datasheet(names, corners, bondwire, loads, arguments.pdk, lines, label,
                                   [(path.relative_to(out.parent), caption) for path, caption in figures],
                                   os.path.relpath(LAYOUT, out.parent.resolve()), compared, abstract, grounds))
    return [out, *(path for path, _ in figures)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_datasheet",
                                     description="Write the Ustra datasheet and its plots from a sign-off run.")
    parser.add_argument("--run", required=True, help="the run named on every figure")
    parser.add_argument("--pdk", required=True, help="open_pdks release of the kit, for example 1.0.493")
    parser.add_argument("--signoff", default="build/signoff/ustra", help="sign-off run folder")
    parser.add_argument("--imd3", default="doc/imd3_transistors.csv", help="transistor two-tone IMD3 per corner")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet, its plots go to a folder beside it")
    parser.add_argument("--work", default="build/datasheet", help="work folder of the model runs")
    parser.add_argument("--lef", default=str(LEF), help="LEF abstract of ustra_core that make layout writes")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"\d+(\.\d+)+", arguments.pdk):
        parser.error(f"--pdk {arguments.pdk!r} is not an open_pdks release")

    try:
        written = generate(arguments)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"ustra_datasheet: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"wrote {path}" for path in written))
    return 0
