# ============================================================================
# power.py  Power unit conversions and power-added efficiency
# ============================================================================

import math

from .tone import scalar


def dbm_from_watts(watts):
    watts = scalar(watts, "power")
    if watts <= 0:
        raise ValueError(f"power must be positive to be expressed in dBm, got {watts!r} W")
    return 10.0 * math.log10(watts / 1e-3)


def watts_from_dbm(dbm):
    return 1e-3 * 10.0 ** (scalar(dbm, "power in dBm") / 10.0)


def dbm_from_amplitude(volts_peak, resistance):
    volts_peak = scalar(volts_peak, "amplitude")
    resistance = scalar(resistance, "resistance")
    if resistance <= 0:
        raise ValueError(f"resistance must be positive, got {resistance!r} ohm")
    if volts_peak <= 0:
        raise ValueError(f"amplitude must be positive to be expressed in dBm, got {volts_peak!r} V")
    return dbm_from_watts(volts_peak ** 2 / (2.0 * resistance))


def pae(pout_w, pin_w, pdc_w):
    pout_w = scalar(pout_w, "output power")
    pin_w = scalar(pin_w, "input power")
    pdc_w = scalar(pdc_w, "DC power")
    if pdc_w <= 0:
        raise ValueError(f"DC power must be positive for PAE, got {pdc_w!r} W")
    return 100.0 * (pout_w - pin_w) / pdc_w
