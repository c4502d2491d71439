# ============================================================================
# power.py  Power unit conversions and power-added efficiency
# ============================================================================

import math


def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number ({error})") from error
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def dbm_from_watts(watts):
    watts = finite(watts, "power")
    if watts <= 0:
        raise ValueError(f"power must be positive to be expressed in dBm, got {watts!r} W")
    return 10.0 * math.log10(watts / 1e-3)


def watts_from_dbm(dbm):
    return 1e-3 * 10.0 ** (finite(dbm, "power in dBm") / 10.0)


def dbm_from_amplitude(volts_peak, resistance):
    volts_peak = finite(volts_peak, "amplitude")
    resistance = finite(resistance, "resistance")
    if resistance <= 0:
        raise ValueError(f"resistance must be positive, got {resistance!r} ohm")
    if volts_peak <= 0:
        raise ValueError(f"amplitude must be positive to be expressed in dBm, got {volts_peak!r} V")
    return dbm_from_watts(volts_peak ** 2 / (2.0 * resistance))


def pae(pout_w, pin_w, pdc_w):
    pout_w = finite(pout_w, "output power")
    pin_w = finite(pin_w, "input power")
    pdc_w = finite(pdc_w, "DC power")
    if pdc_w <= 0:
        raise ValueError(f"DC power must be positive for PAE, got {pdc_w!r} W")
    return 100.0 * (pout_w - pin_w) / pdc_w
