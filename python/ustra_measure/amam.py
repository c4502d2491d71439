# ============================================================================
# amam.py  AM-AM, AM-PM and supply current of a stepped sweep
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .power import dbm_from_amplitude
from .sweep import column, drive_count, drive_level
from .tone import PERIOD_TOLERANCE, average, phasor

TIME   = "time"
OUTPUT = "v(rfout)"
SOURCE = "v(src)"
PAV    = "v(pav)"
VDD    = "i(vvdd)"
VCCD   = "i(vvccd)"


@dataclass(frozen=True)
class Point:
    pin_dbm:   float   # available from the source
    gain_db:   float   # transducer
    phase_deg: float   # output tone against the source EMF
    idd_ma:    float
    iccd_ma:   float


# ----------------------------------------------------------------------------
# Points of a sweep
# ----------------------------------------------------------------------------
# The phase is unwrapped from step to step, so it may pass 180 degrees.

def measure_points(columns, freq, cycles, measured, rl):
    if not 1 <= measured <= cycles:
        raise ValueError(f"measured cycles ({measured}) must lie between 1 and cycles ({cycles})")
    time = column(columns, TIME)
    output = column(columns, OUTPUT)
    source = column(columns, SOURCE)
    pav = column(columns, PAV)
    supply_vdd = column(columns, VDD)
    supply_vccd = column(columns, VCCD)

    step_time = cycles / freq
    count = drive_count(time, step_time, PERIOD_TOLERANCE / freq, "step")

    points = []
    phases = []
    for index in range(count):
        stop = (index + 1) * step_time
        start = stop - measured / freq

        out = phasor(time, output, freq, start, stop)
        emf = phasor(time, source, freq, start, stop)
        if emf == 0:
            raise ValueError(f"the source has no tone in step {index}")
        pin_dbm = drive_level(time, pav, start, stop, f"step {index}")
        pout_dbm = dbm_from_amplitude(abs(out), rl)
        phases.append(math.atan2((out / emf).imag, (out / emf).real))

        # A supply that delivers power carries negative current in ngspice.
        idd_ma = -1e3 * average(time, supply_vdd, start, stop)
        iccd_ma = -1e3 * average(time, supply_vccd, start, stop)
        points.append(Point(pin_dbm, pout_dbm - pin_dbm, 0.0, idd_ma, iccd_ma))

    unwrapped = np.degrees(np.unwrap(phases))
    return [Point(point.pin_dbm, point.gain_db, float(phase), point.idd_ma, point.iccd_ma)
            for point, phase in zip(points, unwrapped)]
