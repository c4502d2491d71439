# ============================================================================
# check.py  Model against a CW transistor run at one drive
# ============================================================================

import math
from dataclasses import dataclass

DRIVE_TOLERANCE_DB = 1e-3


@dataclass(frozen=True)
class Comparison:
    pav_dbm:              float
    pout_transistor_dbm:  float
    pout_model_dbm:       float
    phase_transistor_deg: float
    phase_model_deg:      float

    @property
    def error_db(self):
        return abs(self.pout_model_dbm - self.pout_transistor_dbm)

    @property
    def phase_error_deg(self):
        return abs(wrap_degrees(self.phase_model_deg - self.phase_transistor_deg))


def finite(value, name):
    if value is None:
        raise ValueError(f"{name} has no value")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def wrap_degrees(angle):
    angle = finite(angle, "angle")
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0.0:
        wrapped += 360.0
    return wrapped - 180.0


# ----------------------------------------------------------------------------
# Drive off the fit grid
# ----------------------------------------------------------------------------
# A drive closer than clearance to a point of the grid is moved to exactly
# clearance from it, away from the point, so that the check never lands on a
# measured step. Drives beyond the grid's ends are left where they are.

def off_grid(pav_dbm, first_dbm, step_db, steps, clearance_db):
    pav_dbm = finite(pav_dbm, "drive")
    if step_db <= 0 or steps < 1:
        raise ValueError(f"grid of {steps} steps of {step_db} dB is empty")
    if not 0 < clearance_db < step_db / 2:
        raise ValueError(f"clearance of {clearance_db} dB must lie between 0 and half a step")
    index = min(max(round((pav_dbm - first_dbm) / step_db), 0), steps - 1)
    nearest = first_dbm + index * step_db
    offset = pav_dbm - nearest
    if abs(offset) >= clearance_db:
        return pav_dbm
    return nearest - clearance_db if offset < 0 else nearest + clearance_db


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(transistor, model):
    pav = finite(transistor.pin_dbm, "transistor drive")
    if abs(finite(model.pav_dbm, "model drive") - pav) > DRIVE_TOLERANCE_DB:
        raise ValueError(f"the model ran at {model.pav_dbm:.4f} dBm and the transistors at {pav:.4f} dBm")
    return Comparison(pav,
                      pav + finite(transistor.gain_db, "transistor gain"),
                      finite(model.pout_dbm, "model output"),
                      finite(transistor.phase_deg, "transistor phase"),
                      finite(model.phase_deg, "model phase"))
