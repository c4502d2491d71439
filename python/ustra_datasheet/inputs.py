# ============================================================================
# inputs.py  Readers of the sign-off run and configuration
# ============================================================================

import csv
import json
import math
import re
import tomllib
from dataclasses import astuple, dataclass
from pathlib import Path

from ustra_measure.amam import Point
from ustra_model.table import number

VALUE_HEADER  = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STEP_HEADER   = ["pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct"]
IMD3_HEADER   = ["corner", "imd3_6dbm_dbc", "view", "run"]
MODEL_FIGURES = ("imd3_dbc", "imd3_pav_dbm", "ip1db_dbm", "op1db_dbm", "pout_cw_dbm",
                 "pout_model_dbm", "error_db", "pae_backoff_pct")
GAIN_TOLERANCE_DB = 1e-3   # printed step columns against pout - pin
POINT_TOLERANCE   = 1e-3   # point lines are printed to 3 decimals

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL     = "model"
VIEWS     = (EXTRACTED, SCHEMATIC, MODEL)

# The netlist column says schematic whenever any cell of a bench has no
# layout, and the coils never have one. The view is therefore read from the
# cells.spice of each run folder, and the column is only held against it.
NETLISTS = {"schematic": SCHEMATIC, "configured": EXTRACTED, "layout": EXTRACTED}
DRAWN_KEYS = ("layout", "extracted", "parasitics", "netlist")

WHERE      = re.compile(r"(?P<corner>\w[\w.+-]*)(?P<changes>(?: [A-Za-z_]\w*=\S+)*)(?: sample (?P<sample>\d+))?")
EXTRACTION = re.compile(r"^\* (\S+), extracted by ", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
SUFFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Where:
    text:    str
    corner:  str
    changes: tuple
    sample:  int | None

    @property
    def folder(self):
        # the run folder name that signoff makes from the same text
        return re.sub(r"[^\w.+-]", "_", self.text)


@dataclass(frozen=True)
class Value:
    row:     str
    where:   Where
    value:   float
    unit:    str
    netlist: str


@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    minimum: float | None
    maximum: float | None
    unit:    str
    about:   str
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def label(self):
        return self.about or self.name


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    vccd:    float
    temp:    float
    res:     str
    cap:     str


@dataclass(frozen=True)
class Config:
    corners: list
    rows:    list
    drawn:   set


@dataclass(frozen=True)
class Summary:
    least:    float
    typical:  tuple | None   # least and greatest at the typical corner
    greatest: float


@dataclass(frozen=True)
class Step:
    pin_dbm:  float
    pout_dbm: float
    gain_db:  float
    pdc_mw:   float
    pae_pct:  float


@dataclass(frozen=True)
class ModelLog:
    points:  list
    figures: dict
    notes:   list


@dataclass(frozen=True)
class Transistor:
    corner:   str
    imd3_dbc: float
    view:     str
    run:      str


# ----------------------------------------------------------------------------
# Common
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path} is empty")
    return text


def spice_number(text, path):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"{path}: {text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def csv_rows(path, header):
    rows = list(csv.reader(read_text(path).splitlines()))
    if rows[0] != header:
        raise ValueError(f"{path} line 1 is not the header {','.join(header)}")
    found = []
    for line_number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path} line {line_number} has {len(fields)} fields, the header has {len(header)}")
        found.append((line_number, fields))
    if not found:
        raise ValueError(f"{path} holds a header but no data")
    return found


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def limit(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: row {entry.get('name')} has a {key} that is not a number")
    return float(value)


def config_rows(document, path):
    rows = []
    for entry in document.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not name or not figure or "." not in figure:
            raise ValueError(f"{path}: a [[spec]] entry needs a name and a figure BENCH.NAME ({entry})")
        minimum, maximum = limit(entry, "min", path), limit(entry, "max", path)
        if minimum is None and maximum is None:
            raise ValueError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, figure, minimum, maximum, entry.get("unit", ""), entry.get("about", ""),
                        bool(entry.get("stretch", False))))
    return rows


def config_corners(document, path):
    corners = []
    for entry in document.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["params"]["vccd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: a [[corner]] needs name, process, vdd, temp and params.vccd ({entry})") from None
    return corners


def drawn_cells(document):
    library = document.get("library", {})
    if any(key in library for key in DRAWN_KEYS):
        return set(library.get("cells", []))
    return {entry["name"] for entry in document.get("cell", []) if any(key in entry for key in DRAWN_KEYS)}


def read_config(path, root):
    path = Path(path)
    document = tomllib.loads(read_text(path))
    limits = Path(root) / document["include"] if "include" in document else None
    included = tomllib.loads(read_text(limits)) if limits else {}

    # included rows first, as in the run's own table
    rows = config_rows(included, limits) + config_rows(document, path)
    names = [row.name for row in rows]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path}: row {duplicates[0]} is defined twice")

    corners = config_corners(included, limits) + config_corners(document, path)
    if not corners:
        raise ValueError(f"{path} and its include define no [[corner]]")
    if [corner.process for corner in corners].count("tt") != 1:
        raise ValueError(f"{path}: exactly one corner must have process tt")
    return Config(corners, rows, drawn_cells(document))


def typical_corner(config):
    return next(corner.name for corner in config.corners if corner.process == "tt")


# ----------------------------------------------------------------------------
# Values of the run
# ----------------------------------------------------------------------------

def parse_where(text, path, line_number):
    match = WHERE.fullmatch(text)
    if not match:
        raise ValueError(f"{path} line {line_number}: {text!r} is not CORNER [NAME=VALUE ...] [sample N]")
    changes = tuple(tuple(pair.split("=", 1)) for pair in match["changes"].split())
    sample = int(match["sample"]) if match["sample"] else None
    return Where(text, match["corner"], changes, sample)


def read_values(path):
    values = []
    for line_number, (row, where, value, unit, netlist) in csv_rows(path, VALUE_HEADER):
        if not row:
            raise ValueError(f"{path} line {line_number} names no row")
        if netlist not in NETLISTS:
            raise ValueError(f"{path} line {line_number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.append(Value(row, parse_where(where, path, line_number), number(value, path, line_number),
                            unit, netlist))
    return values


def summarize(values, typical):
    if not values:
        raise ValueError("no values to summarize")
    numbers = [value.value for value in values]
    at_typical = sorted(value.value for value in values if value.where.corner == typical)
    span = (at_typical[0], at_typical[-1]) if at_typical else None
    return Summary(min(numbers), span, max(numbers))


def read_status(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    table = []
    for line_number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise ValueError(f"{path}: {line!r} is not a table line")
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
        table.append(cells)
    if table[0] != TABLE_HEADER:
        raise ValueError(f"{path} does not begin with the header | {' | '.join(TABLE_HEADER)} |")
    if len(table) < 2 or not all(re.fullmatch(r":?-+:?", cell) for cell in table[1]):
        raise ValueError(f"{path}: the header is not followed by a rule line")

    status = {}
    for cells in table[2:]:
        if len(cells) != len(TABLE_HEADER):
            raise ValueError(f"{path}: row {cells[0]!r} has {len(cells)} cells, the header has {len(TABLE_HEADER)}")
        if cells[0] in status:
            raise ValueError(f"{path}: row {cells[0]!r} appears twice")
        if not cells[-1]:
            raise ValueError(f"{path}: row {cells[0]!r} has no status")
        status[cells[0]] = cells[-1]
    if not status:
        raise ValueError(f"{path} holds no rows")
    return status


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("figures"), dict):
        raise ValueError(f"{path} has no verdict and figures")
    return report


def check_report(report, values, path):
    # A report and a values.csv from different runs must not be mixed.
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value.value)
    named = set()
    for key, figure in report["figures"].items():
        if not key.startswith("spec."):
            continue
        name = key.removeprefix("spec.").removesuffix(".schematic")
        named.add(name)
        if not isinstance(figure, (int, float)) or not any(math.isclose(figure, value, rel_tol=1e-9, abs_tol=1e-15)
                                                         for value in by_row.get(name, [])):
            raise ValueError(f"{path} gives {key} = {figure}, which is not among the values of {name} "
                             "in values.csv: the two files are not from the same run")
    missing = sorted(set(by_row) - named)
    if missing:
        raise ValueError(f"{path} has no figure for {', '.join(missing)}, which values.csv holds: "
                         "the two files are not from the same run")


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def folder_view(folder, drawn):
    text = read_text(Path(folder) / "cells.spice")
    held = {name.lower() for name in SUBCIRCUIT.findall(text)}
    extracted = {name.lower() for name in EXTRACTION.findall(text)}
    wanted = {name.lower() for name in drawn} & held
    done = wanted & extracted
    if not wanted or not done:
        return SCHEMATIC
    if done == wanted:
        return EXTRACTED
    return f"{SCHEMATIC} with {', '.join(sorted(done))} extracted"


def value_view(run, row, value, drawn, cache):
    if row.bench == "model":
        return MODEL
    folder = Path(run) / "spec" / row.bench / value.where.folder
    if folder not in cache:
        cache[folder] = folder_view(folder, drawn)
    view = cache[folder]
    if NETLISTS[value.netlist] == EXTRACTED and view != EXTRACTED:
        raise ValueError(f"values.csv gives {row.name} at {value.where.text} on the {value.netlist} netlist, "
                         f"but {folder / 'cells.spice'} holds no extracted core")
    return view


# ----------------------------------------------------------------------------
# Drive sweeps
# ----------------------------------------------------------------------------

def read_steps(path):
    header = None
    steps = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.startswith("step:"):
            continue
        tokens = line.removeprefix("step:").split()
        if header is None:
            if tokens != STEP_HEADER:
                raise ValueError(f"{path} line {line_number}: the first step line is not the header "
                                 f"{' '.join(STEP_HEADER)}")
            header = line_number
            continue
        if len(tokens) != len(STEP_HEADER):
            raise ValueError(f"{path} line {line_number} has {len(tokens)} values, the header has {len(STEP_HEADER)}")
        step = Step(*(number(token, path, line_number) for token in tokens))
        if abs(step.pout_dbm - step.pin_dbm - step.gain_db) > GAIN_TOLERANCE_DB:
            raise ValueError(f"{path} line {line_number}: gain_db is not pout_dbm - pin_dbm")
        if steps and step.pin_dbm <= steps[-1].pin_dbm:
            raise ValueError(f"{path} line {line_number}: pin_dbm does not rise")
        steps.append(step)
    if header is None:
        raise ValueError(f"{path} holds no step table")
    if len(steps) < 2:
        raise ValueError(f"{path} needs at least 2 drive steps, it holds {len(steps)}")
    return steps


def sweep_folder(run, corner, high_range):
    base = Path(run) / "spec" / "sweep"
    candidates = [base / f"{corner}_high_range_{high_range}", base / f"{corner}_high_range_{high_range}.0"]
    found = [folder for folder in candidates if folder.is_dir()]
    if not found:
        raise FileNotFoundError(f"{candidates[0]} is missing (the sweep of {corner} at high_range={high_range})")
    if len(found) > 1:
        raise ValueError(f"{base} holds both {found[0].name} and {found[1].name}")
    return found[0]


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def read_model_log(path):
    points, figures, notes = [], {}, []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("point:"):
            tokens = text.removeprefix("point:").split()
            if len(tokens) != 5:
                raise ValueError(f"{path} line {line_number}: a point needs 5 numbers, {len(tokens)} given")
            point = Point(*(number(token, path, line_number) for token in tokens))
            if points and point.pin_dbm <= points[-1].pin_dbm:
                raise ValueError(f"{path} line {line_number}: pin_dbm does not rise")
            points.append(point)
        elif text.startswith("note:"):
            notes.append(text.removeprefix("note:").strip())
        elif " = " in text:
            name, _, value = text.partition(" = ")
            if name not in MODEL_FIGURES:
                raise ValueError(f"{path} line {line_number}: unknown figure {name}")
            figures[name] = number(value, path, line_number)
        else:
            raise ValueError(f"{path} line {line_number}: {text!r} is neither a point, a figure nor a note")
    if len(points) < 2:
        raise ValueError(f"{path} holds {len(points)} points, at least 2 are needed")
    return ModelLog(points, figures, notes)


def model_figure(log, name, path):
    if name not in log.figures:
        reason = f" ({'; '.join(log.notes)})" if log.notes else ""
        raise ValueError(f"{path} gives no {name}{reason}")
    return log.figures[name]


def check_table(table, points, table_path, log_path):
    if len(table.points) != len(points):
        raise ValueError(f"{table_path} holds {len(table.points)} points, {log_path} {len(points)}: "
                         "the table is not from this run's model bench")
    for fitted, printed in zip(table.points, points):
        if any(abs(a - b) > POINT_TOLERANCE for a, b in zip(astuple(fitted), astuple(printed))):
            raise ValueError(f"{table_path} point at {fitted.pin_dbm:g} dBm differs from {log_path}: "
                             "the table is not from this run's model bench")


# ----------------------------------------------------------------------------
# Other sources
# ----------------------------------------------------------------------------

def read_transistor_imd3(path, corners):
    found = {}
    for line_number, (corner, value, view, run) in csv_rows(path, IMD3_HEADER):
        if corner not in corners:
            raise ValueError(f"{path} line {line_number}: unknown corner {corner!r}")
        if corner in found:
            raise ValueError(f"{path} line {line_number}: corner {corner} appears twice")
        if not view.strip() or not run.strip():
            raise ValueError(f"{path} line {line_number} gives no view or run")
        found[corner] = Transistor(corner, number(value, path, line_number), view.strip(), run.strip())
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ValueError(f"{path} gives no value at {', '.join(missing)}")
    return found


def read_ports(path, name):
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            words = tokens[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            return [word for word in words if "=" not in word]
    raise ValueError(f"{path} has no .subckt {name}")


def read_bondwire(path):
    inductors, resistors = [], []
    for line in read_text(path).splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0][0].lower() == "l":
            inductors.append(spice_number(tokens[3], path))
        elif len(tokens) == 4 and tokens[0][0].lower() == "r":
            resistors.append(spice_number(tokens[3], path))
    if len(inductors) != 1 or len(resistors) != 1:
        raise ValueError(f"{path} must hold exactly one inductor and one resistor")
    return inductors[0], resistors[0]
