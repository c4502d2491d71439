# ============================================================================
# points.py  Table points against CW transistor runs at their drives
# ============================================================================

import argparse
import sys
from pathlib import Path

from ustra_measure.sweep import number

from . import table as tables
from .check import wrap_degrees
from .fit import CW_CYCLES, CW_MEASURE, cw_run


def against_table(run, init, table, pav_list, cycles, measured):
    # every drive is looked up before the first run
    points = []
    for pav in pav_list:
        point = next((point for point in table.points if abs(point.pin_dbm - pav) < 1e-6), None)
        if point is None:
            raise ValueError(f"{pav:g} dBm is not a point of the table")
        points.append(point)

    high_range = 1 if table.range_name == "high" else 0
    return [(point, cw_run(run / "header.spice", run / "cells.spice", high_range, point.pin_dbm, run,
                           f"points_cw_{point.pin_dbm:+.2f}", cycles, measured, init))
            for point in points]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_model.points",
                                     description="Run one CW transistor run at each given table drive, in "
                                                 "the folder of a model bench run, and print the table "
                                                 "point against it.")
    parser.add_argument("--run", required=True, type=Path,
                        help="folder of one model bench run (header.spice, cells.spice and the table)")
    parser.add_argument("--pav", required=True, help="table drives, comma separated (dBm available), as --pav=-20,-10")
    parser.add_argument("--init", type=Path,
                        help="folder of the run's .spiceinit (default: spice/ of the signoff output above --run)")
    parser.add_argument("--cycles", type=int, default=CW_CYCLES, help="carrier cycles of each CW run")
    parser.add_argument("--measured", type=int, default=CW_MEASURE, help="last cycles measured")
    arguments = parser.parse_args(argv)
    try:
        arguments.pav = [float(text) for text in arguments.pav.split(",")]
    except ValueError:
        parser.error(f"--pav must list numbers, got {arguments.pav!r}")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        found = sorted(arguments.run.glob("*.tbl"))
        if len(found) != 1:
            raise ValueError(f"{arguments.run} holds {len(found)} tables, not 1")
        table = tables.read(found[0])
        # the extracted cells are read wrongly without signoff's .spiceinit
        init = (arguments.init or arguments.run.resolve().parents[2] / "spice").resolve()
        if not (init / ".spiceinit").is_file():
            raise ValueError(f"{init} holds no .spiceinit")
        rows = against_table(arguments.run.resolve(), init, table, arguments.pav, arguments.cycles, arguments.measured)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ustra_model.points: error: {error}", file=sys.stderr)
        return 1
    print(f"range {table.range_name}, corner {table.corner}, CW runs of {arguments.cycles} cycles, "
          f"last {arguments.measured} measured")
    print(f"{'pav_dbm':>8} {'gain_table':>10} {'gain_cw':>8} {'error_db':>8} "
          f"{'phase_table':>11} {'phase_cw':>8} {'error_deg':>9}")
    for point, transistor in rows:
        print(f"{point.pin_dbm:8.2f} {point.gain_db:10.3f} {transistor.gain_db:8.3f} "
              f"{number(abs(point.gain_db - transistor.gain_db)):>8} {point.phase_deg:11.2f} "
              f"{transistor.phase_deg:8.2f} {number(abs(wrap_degrees(point.phase_deg - transistor.phase_deg))):>9}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
