# ============================================================================
# twotone.py  Two-tone IMD3 of the model at a given output
# ============================================================================

import argparse
import math
import sys
import tempfile

from ustra_measure.sweep import number

from .icarus import SPACING, Model


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_model.twotone",
                                     description="Drive the model with two equal tones 5 MHz apart "
                                                 "at a total output power and print IMD3.")
    parser.add_argument("--table", required=True, help="model table (model/tables/RANGE_CORNER.tbl)")
    parser.add_argument("--pout", required=True, type=float, help="total output power of both tones (dBm)")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.pout):
        parser.error("--pout must be finite")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="ustra_twotone_") as work:
            model = Model(arguments.table, work)
            reading = model.drive_for(arguments.pout, model.two_tone)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ustra_model.twotone: error: {error}", file=sys.stderr)
        return 1
    table = model.table
    print(f"range {table.range_name}, corner {table.corner}, tones {SPACING / 1e6:g} MHz apart")
    print(f"pav_dbm = {number(reading.pav_dbm)}")
    print(f"pout_dbm = {number(reading.pout_dbm)}")
    print(f"imd3_dbc = {number(reading.imd3_dbc)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
