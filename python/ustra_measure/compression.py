# ============================================================================
# compression.py  Gain compression of a stepped power sweep
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .tone import as_vector, scalar

COMPRESSION_DB = 1.0


@dataclass(frozen=True)
class Compression:
    gain_db:           float          # small-signal, at the lowest step
    gain_expansion_db: float          # largest gain above gain_db before P1dB
    largest_drop_db:   float          # largest gain below gain_db over the sweep
    psat_dbm:          float          # largest output power of the sweep
    op1db_dbm:         float | None
    ip1db_dbm:         float | None
    position:          float | None   # fractional step index of the P1dB drive


# ----------------------------------------------------------------------------
# Sweep checks
# ----------------------------------------------------------------------------

def checked_sweep(pin_dbm, pout_dbm):
    pin = as_vector(pin_dbm, "pin_dbm")
    pout = as_vector(pout_dbm, "pout_dbm")
    if pin.size != pout.size:
        raise ValueError(f"pin_dbm has {pin.size} steps but pout_dbm has {pout.size}")
    if pin.size < 3:
        raise ValueError(f"sweep has {pin.size} steps, at least 3 are needed")
    bad = np.flatnonzero(np.diff(pin) <= 0)
    if bad.size:
        raise ValueError(f"pin_dbm is not strictly increasing at step {bad[0] + 1}")
    return pin, pout


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def analyse(pin_dbm, pout_dbm):
    pin, pout = checked_sweep(pin_dbm, pout_dbm)
    gain = pout - pin
    small_signal = gain[0]
    target = small_signal - COMPRESSION_DB

    compressed = np.flatnonzero(gain <= target)
    if compressed.size == 0:
        return Compression(
            gain_db=float(small_signal),
            gain_expansion_db=float(gain.max() - small_signal),
            largest_drop_db=float(small_signal - gain.min()),
            psat_dbm=float(pout.max()),
            op1db_dbm=None,
            ip1db_dbm=None,
            position=None,
        )

    step = int(compressed[0])
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    return Compression(
        gain_db=float(small_signal),
        gain_expansion_db=float(gain[:step].max() - small_signal),
        largest_drop_db=float(small_signal - gain.min()),
        psat_dbm=float(pout.max()),
        op1db_dbm=float(pout[step - 1] + fraction * (pout[step] - pout[step - 1])),
        ip1db_dbm=float(pin[step - 1] + fraction * (pin[step] - pin[step - 1])),
        position=float(step - 1 + fraction),
    )


# ----------------------------------------------------------------------------
# Interpolation of other per-step quantities
# ----------------------------------------------------------------------------

def value_at_position(values, position):
    values = as_vector(values, "values")
    position = scalar(position, "position")
    if values.size < 2:
        raise ValueError(f"values has {values.size} steps, at least 2 are needed")
    if not 0 <= position <= values.size - 1:
        raise ValueError(f"position {position!r} lies outside steps 0 to {values.size - 1}")
    lower = min(int(position), values.size - 2)
    fraction = position - lower
    return float(values[lower] + fraction * (values[lower + 1] - values[lower]))


def value_at_output(pout_dbm, values, target_dbm):
    pout = as_vector(pout_dbm, "pout_dbm")
    values = as_vector(values, "values")
    target = scalar(target_dbm, "target_dbm")
    if pout.size != values.size:
        raise ValueError(f"pout_dbm has {pout.size} steps but values has {values.size}")
    if pout.size < 2:
        raise ValueError(f"sweep has {pout.size} steps, at least 2 are needed")

    reached = np.flatnonzero(pout >= target)
    if reached.size == 0:
        return None
    step = int(reached[0])
    if pout[step] == target:
        return float(values[step])
    if step == 0:
        raise ValueError(f"sweep starts at {pout[0]:.6g} dBm, above the target of {target:.6g} dBm")

    fraction = (target - pout[step - 1]) / (pout[step] - pout[step - 1])
    return float(values[step - 1] + fraction * (values[step] - values[step - 1]))
