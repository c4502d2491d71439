# ============================================================================
# sweep.py  Power sweep figures from an ngspice wrdata file
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from .compression import COMPRESSION_DB, analyse, value_at_output, value_at_position
from .power import dbm_from_amplitude, pae, watts_from_dbm
from .tone import PERIOD_TOLERANCE, average, phasor

STEP_COUNT_TOLERANCE = 1e-3   # of one drive step
PIN_FLATNESS_DB      = 1e-6
TARGET_DBM           = 6.0

TIME   = "time"
OUTPUT = "v(rfout)"
PAV    = "v(pav)"
VDD    = "i(vvdd)"
VCCD   = "i(vvccd)"


@dataclass(frozen=True)
class Step:
    pin_dbm:  float
    pout_dbm: float
    pdc_w:    float
    pae_pct:  float
    block_ma: dict


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    if not names or any(is_number(name) for name in names):
        raise ValueError(f"{path} line 1 is not a header of column names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path} header repeats column {duplicates[0]}")

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise ValueError(f"{path} line {line_number} has {len(tokens)} values, the header has {len(names)}")
        rows.append(tokens)
    if not rows:
        raise ValueError(f"{path} holds a header but no data")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for line_number, tokens in enumerate(rows, start=2):
            for token in tokens:
                if not is_number(token):
                    raise ValueError(f"{path} line {line_number}: {token!r} is not a number") from None
        raise
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise ValueError(f"{path} line {bad[0] + 2} holds a non-finite value")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(columns, name):
    if name.lower() not in columns:
        raise ValueError(f"data has no column {name} (found: {', '.join(columns)})")
    return columns[name.lower()]


# ----------------------------------------------------------------------------
# Drive schedule
# ----------------------------------------------------------------------------

def drive_count(time, step_time, slack, kind):
    if time[0] != 0:
        raise ValueError(f"time starts at {time[0]:.9g} s, the first drive {kind} starts at 0")
    count = round(time[-1] / step_time)
    if count < 1:
        raise ValueError(f"run of {time[-1]:.9g} s is shorter than one drive {kind} of {step_time:.9g} s")
    if abs(time[-1] / step_time - count) > STEP_COUNT_TOLERANCE:
        raise ValueError(f"run of {time[-1]:.9g} s holds {time[-1] / step_time:.6g} drive {kind}s "
                         f"of {step_time:.9g} s, not a whole number")
    if time[-1] < count * step_time - slack:
        raise ValueError(f"data ends at {time[-1]:.9g} s, before {kind} {count} ends at "
                         f"{count * step_time:.9g} s (truncated last {kind})")
    return count


def drive_level(time, pav, start, stop, name):
    first = np.searchsorted(time, start, "left")
    last = np.searchsorted(time, stop, "right")
    spread = np.ptp(pav[first:last])
    if spread > PIN_FLATNESS_DB:
        raise ValueError(f"v(pav) varies by {spread:.3g} dB over the window of {name}")
    return float(np.mean(pav[first:last]))


# ----------------------------------------------------------------------------
# Step measurement
# ----------------------------------------------------------------------------

def measure_steps(columns, freq, cycles, measured, rl, vdd, vccd, blocks):
    if not 1 <= measured <= cycles:
        raise ValueError(f"measured cycles ({measured}) must lie between 1 and cycles ({cycles})")
    time = column(columns, TIME)
    output = column(columns, OUTPUT)
    pav = column(columns, PAV)
    supply_vdd = column(columns, VDD)
    supply_vccd = column(columns, VCCD)
    block_columns = {name: column(columns, source) for name, source in blocks.items()}

    step_time = cycles / freq
    count = drive_count(time, step_time, PERIOD_TOLERANCE / freq, "step")

    steps = []
    for index in range(count):
        stop = (index + 1) * step_time
        start = stop - measured / freq

        amplitude = abs(phasor(time, output, freq, start, stop))
        pout_dbm = dbm_from_amplitude(amplitude, rl)
        pin_dbm = drive_level(time, pav, start, stop, f"step {index}")

        # A supply that delivers power carries negative current in ngspice.
        vdd_amps = -average(time, supply_vdd, start, stop)
        vccd_amps = -average(time, supply_vccd, start, stop)
        pdc_w = vdd * vdd_amps + vccd * vccd_amps
        efficiency = pae(watts_from_dbm(pout_dbm), watts_from_dbm(pin_dbm), pdc_w)

        block_ma = {name: -1e3 * average(time, current, start, stop)
                    for name, current in block_columns.items()}
        steps.append(Step(pin_dbm, pout_dbm, pdc_w, efficiency, block_ma))
    return steps


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def report(steps, blocks):
    pin = [step.pin_dbm for step in steps]
    pout = [step.pout_dbm for step in steps]
    efficiency = [step.pae_pct for step in steps]
    result = analyse(pin, pout)

    # Step table
    lines = [f"step: {'pin_dbm':>10} {'pout_dbm':>10} {'gain_db':>10} {'pdc_mw':>10} {'pae_pct':>10}"]
    for step in steps:
        values = (step.pin_dbm, step.pout_dbm, step.pout_dbm - step.pin_dbm, 1e3 * step.pdc_w, step.pae_pct)
        lines.append("step: " + " ".join(f"{number(value):>10}" for value in values))

    # Figures
    def at_p1db(values):
        return None if result.position is None else value_at_position(values, result.position)

    pae_p1db = at_p1db(efficiency)
    no_p1db = (f"the gain never fell {COMPRESSION_DB:g} dB below the small-signal gain "
               f"(largest drop {number(result.largest_drop_db)} dB)")
    no_target = f"the output never reached {TARGET_DBM:g} dBm (psat {number(result.psat_dbm)} dBm)"
    figures = [
        ("gain_db",           result.gain_db,                                None),
        ("op1db_dbm",         result.op1db_dbm,                              no_p1db),
        ("ip1db_dbm",         result.ip1db_dbm,                              no_p1db),
        ("pae_p1db_pct",      pae_p1db,                                      no_p1db),
        ("gain_expansion_db", result.gain_expansion_db,                      None),
        ("psat_dbm",          result.psat_dbm,                               None),
        ("pae_6dbm_pct",      value_at_output(pout, efficiency, TARGET_DBM), no_target),
    ]
    for name in blocks:
        currents = [step.block_ma[name] for step in steps]
        figures.append((f"i_{name}_p1db_ma", at_p1db(currents), no_p1db))
        figures.append((f"i_{name}_6dbm_ma", value_at_output(pout, currents, TARGET_DBM), no_target))
        figures.append((f"i_{name}_peak_ma", max(currents), None))

    for name, value, reason in figures:
        lines.append(f"note: {name} has no value, {reason}" if value is None else f"{name} = {number(value)}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def block_argument(text):
    name, separator, source = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", name) or not source:
        raise argparse.ArgumentTypeError(f"expected NAME=COLUMN with a word NAME, got {text!r}")
    return name, source


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_measure.sweep",
                                     description="Measure a stepped power sweep written by ngspice wrdata.")
    parser.add_argument("--data", required=True, help="wrdata file with a header line")
    parser.add_argument("--freq", required=True, type=float, help="carrier frequency (Hz)")
    parser.add_argument("--cycles", required=True, type=int, help="carrier cycles per drive step")
    parser.add_argument("--measured", required=True, type=int, help="last cycles of a step that are measured")
    parser.add_argument("--rl", required=True, type=float, help="load resistance (ohm)")
    parser.add_argument("--vdd", required=True, type=float, help="vdd supply (V)")
    parser.add_argument("--vccd", required=True, type=float, help="vccd supply (V)")
    parser.add_argument("--block", action="append", default=[], type=block_argument,
                        metavar="NAME=COLUMN",
                        help="report the current of COLUMN at P1dB (i_NAME_p1db_ma), at 6 dBm (i_NAME_6dbm_ma) and its largest step mean (i_NAME_peak_ma)")
    arguments = parser.parse_args(argv)

    for name in ("freq", "cycles", "rl"):
        value = getattr(arguments, name)
        if not np.isfinite(value) or value <= 0:
            parser.error(f"--{name} must be positive, got {value!r}")
    for name in ("vdd", "vccd"):
        if not np.isfinite(getattr(arguments, name)):
            parser.error(f"--{name} must be finite")
    names = [name for name, _ in arguments.block]
    if len(set(names)) != len(names):
        parser.error("--block names must be unique")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    blocks = dict(arguments.block)
    try:
        columns = read_wrdata(arguments.data)
        steps = measure_steps(columns, arguments.freq, arguments.cycles, arguments.measured,
                              arguments.rl, arguments.vdd, arguments.vccd, blocks)
        lines = report(steps, blocks)
    except (OSError, ValueError) as error:
        print(f"ustra_measure.sweep: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
