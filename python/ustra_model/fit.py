# ============================================================================
# fit.py  Model fit against the transistors at one corner
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ustra_measure.amam import measure_points
from ustra_measure.compression import analyse
from ustra_measure.sweep import number, read_wrdata

from . import table as tables
from .check import compare, off_grid
from .icarus import ROOT, Model

FREQ          = 2.44e9
SWEEP_FIRST   = -20.0   # dBm available
SWEEP_STEP    = 2.0     # dB
SWEEP_STEPS   = 14
SWEEP_LEAD    = 1       # unmeasured steps at the first drive
SWEEP_CYCLES  = 10
SWEEP_MEASURE = 4
CW_CYCLES     = 24
CW_MEASURE    = 8
R_LOAD        = 50.0
IMD3_DBM      = 6.0
BACKOFF_DB    = 6.0
SMALL_DBM     = -19.0   # low-range check near small signal, available
OUTPUT_DBM    = 6.0     # low-range check near this output
CLEARANCE_DB  = 0.5     # least distance of a check drive from a grid point
ORIGIN        = "python3 -m ustra_model.fit from benches/model_sweep.sp (make model copies it to model/tables)"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# A bench deck is copied into the run folder behind the corner's header and
# cells, with its own includes made absolute, since ngspice runs there.

INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


def compose(deck, header, netlist, parameters, target):
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str(ROOT / match.group(2))
        body.append(line)
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    text = [lines[0], f".include {header}", f".include {netlist}", f".param {settings}", *body, ".end"]
    Path(target).write_text("\n".join(text) + "\n")


def simulate(deck, header, netlist, parameters, work, data, name=None, home=None):
    # Each run keeps its own deck, log and data under name. home names the
    # folder of the .spiceinit to use, where signoff has not set HOME.
    name = name or Path(deck).stem
    environment = {**os.environ, "HOME": str(home)} if home else None
    composed = Path(work) / f"{name}.sp"
    kept = Path(work) / f"{name}.dat"
    compose(ROOT / deck, header, netlist, parameters, composed)
    for path in (Path(work) / data, kept):
        path.unlink(missing_ok=True)
    with open(Path(work) / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", composed.name], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise RuntimeError(f"ngspice failed on {composed} with status {status}, see {name}.log")
    if not (Path(work) / data).is_file():
        raise RuntimeError(f"ngspice wrote no {data} from {composed}, see {name}.log")
    (Path(work) / data).rename(kept)
    return read_wrdata(kept)


# ----------------------------------------------------------------------------
# Fit and check
# ----------------------------------------------------------------------------

def sweep(arguments, work):
    schedule = {"high_range": arguments.high_range, "pav_first": SWEEP_FIRST, "pav_step": SWEEP_STEP,
                "nsteps": SWEEP_STEPS, "nlead": SWEEP_LEAD, "ncycles": SWEEP_CYCLES}
    columns = simulate("benches/model_sweep.sp", arguments.header, arguments.netlist, schedule, work,
                       "model_sweep.dat")
    points = measure_points(columns, FREQ, SWEEP_CYCLES, SWEEP_MEASURE, R_LOAD)
    if len(points) != SWEEP_LEAD + SWEEP_STEPS:
        raise ValueError(f"the sweep holds {len(points)} steps, not {SWEEP_LEAD + SWEEP_STEPS}")
    return points[SWEEP_LEAD:]


def cw_run(header, netlist, high_range, pav_dbm, work, name, cycles=CW_CYCLES, measured=CW_MEASURE, home=None):
    # the transistors from a cold start at this drive alone
    parameters = {"high_range": high_range, "pav_dbm": f"{pav_dbm:.6f}", "ncycles": cycles}
    columns = simulate("benches/model_cw.sp", header, netlist, parameters, work, "model_cw.dat", name, home)
    points = measure_points(columns, FREQ, cycles, measured, R_LOAD)
    if len(points) != 1:
        raise ValueError(f"the CW run at {pav_dbm:.3f} dBm holds {len(points)} steps, not 1")
    return points[0]


def cw_check(arguments, work, model, pav_dbm, name):
    transistor = cw_run(arguments.header, arguments.netlist, arguments.high_range, pav_dbm, work, f"model_cw_{name}")
    return compare(transistor, model.cw(float(f"{pav_dbm:.6f}")))


def check_lines(result, name):
    return [f"pav_{name}_dbm = {number(result.pav_dbm)}",
            f"pout_{name}_cw_dbm = {number(result.pout_transistor_dbm)}",
            f"pout_{name}_model_dbm = {number(result.pout_model_dbm)}",
            f"error_{name}_db = {number(result.error_db)}",
            f"phase_error_{name}_deg = {number(result.phase_error_deg)}"]


def moved_off_grid(pav_dbm):
    return off_grid(pav_dbm, SWEEP_FIRST, SWEEP_STEP, SWEEP_STEPS, CLEARANCE_DB)


def fit(arguments):
    work = Path(arguments.work)
    range_name = "high" if arguments.high_range else "low"
    lines = []

    # tables from the sweep
    points = sweep(arguments, work)
    table_path = work / f"{range_name}_{arguments.corner}.tbl"
    tables.write(table_path, tables.Table(range_name, arguments.corner, arguments.vdd, arguments.vccd, points),
                 ORIGIN)
    for point in points:
        lines.append(f"point: {point.pin_dbm:8.3f} {point.gain_db:8.3f} {point.phase_deg:8.3f} "
                     f"{point.idd_ma:8.3f} {point.iccd_ma:8.4f}")
    compression = analyse([point.pin_dbm for point in points],
                          [point.pin_dbm + point.gain_db for point in points])
    model = Model(table_path, work / "icarus")
    if compression.ip1db_dbm is not None:
        lines += [f"ip1db_dbm = {number(compression.ip1db_dbm)}",
                  f"op1db_dbm = {number(compression.op1db_dbm)}"]

    if arguments.high_range:
        lines += high_range_checks(arguments, work, model, compression)
    else:
        lines += low_range_checks(arguments, work, model)
    return lines


def low_range_checks(arguments, work, model):
    lines = []

    # near small signal, between two grid points
    small = cw_check(arguments, work, model, moved_off_grid(SMALL_DBM), "small")
    lines += check_lines(small, "small")

    # near 6 dBm output, at the model's drive for it
    try:
        drive = model.drive_for(OUTPUT_DBM, model.cw).pav_dbm
    except ValueError as error:
        return lines + [f"note: error_6dbm_db has no value, {error}"]
    lines += check_lines(cw_check(arguments, work, model, moved_off_grid(drive), "6dbm"), "6dbm")
    return lines


def high_range_checks(arguments, work, model, compression):
    lines = []

    # two tones at 6 dBm total output
    try:
        tones = model.drive_for(IMD3_DBM, model.two_tone)
        lines.append(f"imd3_dbc = {number(tones.imd3_dbc)}")
        lines.append(f"imd3_pav_dbm = {number(tones.pav_dbm)}")
    except ValueError as error:
        lines.append(f"note: imd3_dbc has no value, {error}")

    if compression.ip1db_dbm is None:
        lines.append(f"note: error_db, error_backoff_db and pae_backoff_pct have no value, the sweep never "
                     f"compressed by 1 dB (largest drop {number(compression.largest_drop_db)} dB)")
        return lines

    # at the P1dB drive, which falls between grid points
    at_p1db = cw_check(arguments, work, model, compression.ip1db_dbm, "p1db")
    lines += [f"pout_cw_dbm = {number(at_p1db.pout_transistor_dbm)}",
              f"pout_model_dbm = {number(at_p1db.pout_model_dbm)}",
              f"error_db = {number(at_p1db.error_db)}"]

    # 6 dB below the P1dB drive
    backoff = cw_check(arguments, work, model, moved_off_grid(compression.ip1db_dbm - BACKOFF_DB), "backoff")
    lines += check_lines(backoff, "backoff")

    # PAE 6 dB below the sweep's output P1dB
    try:
        reading = model.drive_for(compression.op1db_dbm - BACKOFF_DB, model.cw)
        lines.append(f"pae_backoff_pct = {number(model.pae_pct(reading))}")
    except ValueError as error:
        lines.append(f"note: pae_backoff_pct has no value, {error}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"ustra_model.fit: error: {name} is not set; run this as a signoff command bench")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_model.fit",
                                     description="Fit the model tables at one corner and check the model.")
    parser.add_argument("--high-range", type=float, default=1.0, help="1 high range, 0 low")
    arguments = parser.parse_args(argv)
    if arguments.high_range not in (0.0, 1.0):
        parser.error(f"--high-range must be 0 or 1, got {arguments.high_range!r}")
    arguments.high_range = int(arguments.high_range)
    arguments.work = environment("SIGNOFF_DIR")
    arguments.header = environment("SIGNOFF_HEADER")
    arguments.netlist = environment("SIGNOFF_NETLIST")
    arguments.corner = environment("SIGNOFF_CORNER")
    arguments.vdd = float(environment("SIGNOFF_VDD"))
    arguments.vccd = float(environment("SIGNOFF_VCCD"))
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        lines = fit(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ustra_model.fit: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
