# ============================================================================
# generate.py  Ustra datasheet and plots from a sign-off run
# ============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ustra_model import table as tables
from ustra_model.icarus import Model

from . import inputs, plots, sheet

ROOT     = Path(__file__).resolve().parents[2]
CONFIG   = ROOT / "signoff" / "ustra.toml"
TOP      = ROOT / "spice" / "ustra.spice"
BONDWIRE = ROOT / "benches" / "bench_package.spice"
LAYOUT   = ROOT / "doc" / "layout_core.png"
IMD3_ROW = "imd3_high"
RANGES   = (("high", 1), ("low", 0))
GRID_DB  = 0.25   # model drive step of the AM-AM plot


@dataclass(frozen=True)
class Curve:
    pav_dbm:       list
    gain_db:       list
    phase_deg:     list
    points:        list
    check_pav_dbm: float
    check_gain_db: float


def describe(views):
    distinct = list(dict.fromkeys(views.values()))
    if len(distinct) == 1:
        return distinct[0]
    return "; ".join(f"{view} at {', '.join(corner for corner in views if views[corner] == view)}"
                     for view in distinct)


# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------

def characteristics(config, values, status, run):
    names = {row.name for row in config.rows}
    unknown = sorted({value.row for value in values} - names)
    if unknown:
        raise ValueError(f"values.csv holds row {unknown[0]}, which no configuration file defines: "
                         "run signoff again")
    labels = {row.label for row in config.rows}
    stale = [label for label in status if label not in labels]
    if stale:
        raise ValueError(f"table.md holds the row {stale[0]!r}, which no configuration file defines: "
                         "run signoff again")

    typical = inputs.typical_corner(config)
    cache = {}
    lines = []
    for row in config.rows:
        found = [value for value in values if value.row == row.name]
        if found and row.label not in status:
            raise ValueError(f"values.csv holds values of {row.name}, which table.md does not list")
        views = {inputs.value_view(run, row, value, config.drawn, cache) for value in found}
        lines.append(sheet.Line(row.label, sheet.limit_text(row),
                                inputs.summarize(found, typical) if found else None, row.unit,
                                [view for view in inputs.VIEWS if view in views] + sorted(views - set(inputs.VIEWS)),
                                row.stretch, status.get(row.label, "not in this run")))
    return lines


# ----------------------------------------------------------------------------
# Drive sweeps
# ----------------------------------------------------------------------------

def sweeps(run, config, high_range):
    steps, views = {}, {}
    for corner in config.corners:
        folder = inputs.sweep_folder(run, corner.name, high_range)
        steps[corner.name] = inputs.read_steps(folder / "post.log")
        views[corner.name] = inputs.folder_view(folder, config.drawn)
    return steps, views


# ----------------------------------------------------------------------------
# Model against the transistors
# ----------------------------------------------------------------------------
# The model's phase comes wrapped from cmath.phase, while the fitted points
# are unwrapped from step to step. The curve is unwrapped and moved by whole
# turns onto the first point.

def model_curve(table_path, work, points, check_pav_dbm, check_pout_dbm):
    model = Model(table_path, work)
    first, last = model.table.points[0].pin_dbm, model.table.points[-1].pin_dbm
    grid = np.linspace(first, last, round((last - first) / GRID_DB) + 1)
    readings = [model.cw(float(pav)) for pav in grid]
    gain = [reading.pout_dbm - reading.pav_dbm for reading in readings]
    phase = np.degrees(np.unwrap(np.radians([reading.phase_deg for reading in readings])))
    if not all(map(math.isfinite, [*gain, *phase])):
        raise ValueError(f"the model of {table_path} gives a non-finite gain or phase")
    phase += 360.0 * round((points[0].phase_deg - phase[0]) / 360.0)
    return Curve(list(grid), gain, list(phase), points, check_pav_dbm, check_pout_dbm - check_pav_dbm)


def model_corners(run, config, tables_folder, work):
    curves, views = {}, {}
    for corner in config.corners:
        folder = Path(run) / "spec" / "model" / corner.name
        if not folder.is_dir():
            continue
        log_path = folder / "command.log"
        log = inputs.read_model_log(log_path)
        table_path = Path(tables_folder) / f"high_{corner.name}.tbl"
        if not table_path.is_file():
            raise FileNotFoundError(f"{table_path} is missing (make model writes it)")
        table = tables.read(table_path)
        if (table.range_name, table.corner) != ("high", corner.name):
            raise ValueError(f"{table_path} is of range {table.range_name} at {table.corner}, "
                             f"not high at {corner.name}")
        inputs.check_table(table, log.points, table_path, log_path)
        check_pav = inputs.model_figure(log, "ip1db_dbm", log_path)
        check_pout = inputs.model_figure(log, "pout_cw_dbm", log_path)
        curves[corner.name] = model_curve(table_path, Path(work) / "icarus" / corner.name, log.points,
                                          check_pav, check_pout)
        views[corner.name] = inputs.folder_view(folder, config.drawn)
    if not curves:
        raise FileNotFoundError(f"{Path(run) / 'spec' / 'model'} holds the model bench of no corner")
    return curves, views


# ----------------------------------------------------------------------------
# IMD3 and ports
# ----------------------------------------------------------------------------

def imd3_rows(config, values, transistors_path):
    if IMD3_ROW not in {row.name for row in config.rows}:
        raise ValueError(f"no configuration file defines the row {IMD3_ROW}")
    corners = [corner.name for corner in config.corners]
    transistors = inputs.read_transistor_imd3(transistors_path, corners)
    rows = []
    for corner in corners:
        found = [value.value for value in values if value.row == IMD3_ROW and value.where.corner == corner]
        if len(found) > 1:
            raise ValueError(f"values.csv holds {len(found)} values of {IMD3_ROW} at {corner}")
        rows.append(sheet.Imd3(corner, found[0] if found else None, transistors[corner]))
    return rows


def ports():
    names = inputs.read_ports(TOP, "ustra")
    unknown = [name for name in names if name not in sheet.PORTS]
    missing = [name for name in sheet.PORTS if name not in names]
    if unknown or missing:
        raise ValueError(f"{TOP}: the ports of ustra differ from the datasheet's "
                         f"(new: {', '.join(unknown) or 'none'}, gone: {', '.join(missing) or 'none'})")
    return names


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_datasheet",
                                     description="Write the Ustra datasheet and its plots from a sign-off run "
                                                 "and the model tables.")
    parser.add_argument("--run", required=True,
                        help="the run named on every figure (signoff run signoff/ustra.toml, commit ...)")
    parser.add_argument("--signoff", default="build/signoff/ustra", help="sign-off run folder")
    parser.add_argument("--tables", default="model/tables", help="folder of the model tables")
    parser.add_argument("--imd3", default="doc/imd3_transistors.csv", help="transistor two-tone IMD3 per corner")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet; its plots go to a folder beside it")
    parser.add_argument("--work", default="build/datasheet", help="work folder of the model runs")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        parser.error("--run must name the run")
    return arguments


def generate(arguments):
    run = Path(arguments.signoff)
    out = Path(arguments.out)
    plot_folder = out.parent / out.stem
    label = arguments.run.strip()

    # inputs, all read before anything is written
    config = inputs.read_config(CONFIG, ROOT)
    values = inputs.read_values(run / "spec" / "values.csv")
    status = inputs.read_status(run / "spec" / "table.md")
    report = inputs.read_report(run / "report.json")
    inputs.check_report(report, values, run / "report.json")
    lines = characteristics(config, values, status, run)
    swept = {name: sweeps(run, config, high_range) for name, high_range in RANGES}
    imd3 = imd3_rows(config, values, arguments.imd3)
    names = ports()
    bondwire = inputs.read_bondwire(BONDWIRE)
    if not LAYOUT.is_file():
        raise FileNotFoundError(f"{LAYOUT} is missing")
    curves, model_views = model_corners(run, config, arguments.tables, arguments.work)

    # plots
    plot_folder.mkdir(parents=True, exist_ok=True)
    sweep_plots = []
    for name, _ in RANGES:
        steps, views = swept[name]
        path = plot_folder / f"sweep_{name}.png"
        title = f"Ustra drive sweep at 2.44 GHz, {name} range"
        footer = f"From {label}. Transistors, {describe(views)}."
        plots.sweep(path, title, footer, steps, label)
        sweep_plots.append(sheet.Plot(title, os.path.relpath(path, out.parent),
                                      f"Output power, transducer gain and PAE against available input power at "
                                      f"2.44 GHz, {name} range, at every corner. Sweep testbench on the "
                                      f"{describe(views)}, from {label}."))
    path = plot_folder / "amam_high.png"
    title = "Ustra AM-AM and AM-PM, high range"
    footer = f"From {label} and the model tables. Model lines, transistor points on the {describe(model_views)}."
    plots.amam(path, title, footer, curves, label)
    amam_plot = sheet.Plot(title, os.path.relpath(path, out.parent),
                           "Transducer gain and output phase against available input power, high range. Lines "
                           "are the model run from the tables, circles the transistor points that the tables "
                           f"were fitted on ({describe(model_views)}), and stars the CW transistor check at the "
                           f"P1dB drive. Corners {', '.join(curves)}, from {label}.")

    # datasheet, replaced whole
    text = sheet.datasheet(names, config.corners, bondwire, lines, label, report["verdict"], sweep_plots,
                           [amam_plot], os.path.relpath(LAYOUT, out.parent), imd3)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return [out, *(plot_folder / Path(plot.path).name for plot in [*sweep_plots, amam_plot])]


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        written = generate(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ustra_datasheet: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0
