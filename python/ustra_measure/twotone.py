# ============================================================================
# twotone.py  Third-order intermodulation of a two-tone test
# ============================================================================

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

from .compression import value_at_output
from .power import dbm_from_watts
from .sweep import column, drive_count, drive_level, number, read_wrdata
from .tone import (PERIOD_TOLERANCE, check_density, checked_samples, dft_bin, interval,
                   positive, whole_periods, window)

TARGET_DBM = 6.0

TIME   = "time"
OUTPUT = "v(rfout)"
PAV    = "v(pav)"


@dataclass(frozen=True)
class Spectrum:
    tones:    tuple   # amplitudes at the lower and the upper tone
    products: tuple   # amplitudes at 2 low - high and 2 high - low


@dataclass(frozen=True)
class Level:
    pav_dbm:   float   # total available power of both tones
    pout_dbm:  float   # total output power of both tones
    lower_dbc: float
    upper_dbc: float
    imd3_dbc:  float


# ----------------------------------------------------------------------------
# Tones and products
# ----------------------------------------------------------------------------

def spectrum(time, signal, f1, f2, start, stop):
    time, signal = checked_samples(time, signal)
    low, high = sorted((positive(f1, "f1"), positive(f2, "f2")))
    if high == low:
        raise ValueError(f"f1 and f2 must differ, both are {low:.9g} Hz")
    lower_product = 2 * low - high
    upper_product = 2 * high - low
    if lower_product <= 0:
        raise ValueError(f"lower product falls at {lower_product:.9g} Hz, not a positive frequency")

    # Only the spacing has to fit the window, because the tones and products lie a
    # multiple of it apart. The negative-frequency image of a tone at f still leaks
    # into the bin at fb, by up to about 1 / (pi (f + fb) T) of the tone amplitude.
    start, stop = interval(start, stop)
    spacing = high - low
    whole_periods(start, stop, spacing, "tone spacing")
    cut_time, cut_signal = window(time, signal, start, stop, PERIOD_TOLERANCE / upper_product)
    check_density(time, start, stop, (stop - start) * upper_product)

    def amplitude(freq):
        return abs(dft_bin(cut_time, cut_signal, freq))

    return Spectrum(tones=(amplitude(low), amplitude(high)),
                    products=(amplitude(lower_product), amplitude(upper_product)))


def relative_products(result):
    tone = max(result.tones)
    if tone == 0:
        raise ValueError("both tones have zero amplitude")
    if max(result.products) == 0:
        raise ValueError("both third-order products have zero amplitude")
    return tuple(20.0 * math.log10(product / tone) if product > 0 else -math.inf
                 for product in result.products)


def imd3(time, signal, f1, f2, start, stop):
    return max(relative_products(spectrum(time, signal, f1, f2, start, stop)))


# ----------------------------------------------------------------------------
# Drive levels of a bench run
# ----------------------------------------------------------------------------

def measure_levels(columns, f1, f2, level_time, window_time, rl):
    if not 0 < window_time <= level_time:
        raise ValueError(f"window of {window_time:.9g} s must be positive and fit a level of {level_time:.9g} s")
    time = column(columns, TIME)
    output = column(columns, OUTPUT)
    pav = column(columns, PAV)

    upper_product = 2 * max(f1, f2) - min(f1, f2)
    count = drive_count(time, level_time, PERIOD_TOLERANCE / upper_product, "level")

    levels = []
    for index in range(count):
        stop = (index + 1) * level_time
        start = stop - window_time

        pav_dbm = drive_level(time, pav, start, stop, f"level {index}")

        result = spectrum(time, output, f1, f2, start, stop)
        lower, upper = relative_products(result)
        pout_w = sum(tone ** 2 for tone in result.tones) / (2.0 * rl)
        levels.append(Level(pav_dbm, dbm_from_watts(pout_w), lower, upper, max(lower, upper)))
    return levels


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

COLUMNS = ("pav_dbm", "pout_dbm", "gain_db", "lower_dbc", "upper_dbc", "imd3_dbc")


def rows(levels):
    return [(level.pav_dbm, level.pout_dbm, level.pout_dbm - level.pav_dbm,
             level.lower_dbc, level.upper_dbc, level.imd3_dbc) for level in levels]


def report(levels):
    pout = [level.pout_dbm for level in levels]
    if len(levels) < 2:
        raise ValueError(f"run holds {len(levels)} drive level, at least 2 are needed")
    if any(later <= earlier for earlier, later in zip(pout, pout[1:])):
        raise ValueError("total output power does not rise from level to level")
    imd3_target = value_at_output(pout, [level.imd3_dbc for level in levels], TARGET_DBM)
    if imd3_target is None:
        raise ValueError(f"the total output never reached {TARGET_DBM:g} dBm "
                         f"(largest {number(max(pout))} dBm)")
    gain_target = value_at_output(pout, [level.pout_dbm - level.pav_dbm for level in levels], TARGET_DBM)

    lines = ["level: " + " ".join(f"{name:>10}" for name in COLUMNS)]
    lines += ["level: " + " ".join(f"{number(value):>10}" for value in row) for row in rows(levels)]
    lines.append(f"gain_6dbm_db = {number(gain_target)}")
    lines.append(f"imd3_6dbm_dbc = {number(imd3_target)}")
    return lines


def write_table(path, levels):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([number(value) for value in row] for row in rows(levels))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ustra_measure.twotone",
                                     description="Measure IMD3 per drive level of a two-tone run written by ngspice wrdata.")
    parser.add_argument("--data", required=True, help="wrdata file with a header line")
    parser.add_argument("--f1", required=True, type=float, help="first tone (Hz)")
    parser.add_argument("--f2", required=True, type=float, help="second tone (Hz)")
    parser.add_argument("--level", required=True, type=float, help="duration of one drive level (s)")
    parser.add_argument("--window", required=True, type=float, help="measured end of each level (s)")
    parser.add_argument("--rl", required=True, type=float, help="load resistance (ohm)")
    parser.add_argument("--table", help="CSV file for the per-level table")
    arguments = parser.parse_args(argv)

    for name in ("f1", "f2", "level", "window", "rl"):
        value = getattr(arguments, name)
        if not np.isfinite(value) or value <= 0:
            parser.error(f"--{name} must be positive, got {value!r}")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        columns = read_wrdata(arguments.data)
        levels = measure_levels(columns, arguments.f1, arguments.f2, arguments.level,
                                arguments.window, arguments.rl)
        lines = report(levels)
        if arguments.table:
            write_table(arguments.table, levels)
    except (OSError, ValueError) as error:
        print(f"ustra_measure.twotone: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
