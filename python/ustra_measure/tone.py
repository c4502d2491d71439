# ============================================================================
# tone.py  Single-bin DFT of a tone over whole periods
# ============================================================================

import numpy as np

PERIOD_TOLERANCE   = 1e-6   # of one period
SAMPLES_PER_PERIOD = 16     # minimum, averaged over the window


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def as_vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers ({error})") from error
    if vector.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {vector.shape}")
    bad = np.flatnonzero(~np.isfinite(vector))
    if bad.size:
        raise ValueError(f"{name} holds a non-finite value at sample {bad[0]}")
    return vector


def checked_samples(time, signal):
    time = as_vector(time, "time")
    signal = as_vector(signal, "signal")
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} samples but signal has {signal.size}")
    if time.size < 2:
        raise ValueError(f"waveform holds {time.size} samples, at least 2 are needed")

    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        kind = "repeated" if steps[bad[0]] == 0 else "decreasing"
        raise ValueError(f"time is not strictly increasing ({kind} value at sample {bad[0] + 1})")
    return time, signal


def scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number ({error})") from error
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def positive(value, name):
    value = scalar(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def interval(start, stop):
    start, stop = scalar(start, "window start"), scalar(stop, "window stop")
    if stop <= start:
        raise ValueError(f"window [{start!r}, {stop!r}] s is empty or reversed")
    return start, stop


def whole_periods(start, stop, freq, what):
    periods = (stop - start) * freq
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE:
        raise ValueError(f"window [{start:.9g}, {stop:.9g}] s holds {periods:.9g} periods of "
                         f"the {what} ({freq:.9g} Hz), not a whole number")
    return count


def check_density(time, start, stop, periods):
    count = np.searchsorted(time, stop, "right") - np.searchsorted(time, start, "left")
    if count < SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"window [{start:.9g}, {stop:.9g}] s holds {count} samples over "
                         f"{periods:.6g} periods, at least {SAMPLES_PER_PERIOD} a period are needed")


# ----------------------------------------------------------------------------
# Window cut
# ----------------------------------------------------------------------------

def window(time, signal, start, stop, tolerance):
    start, stop = interval(start, stop)
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise ValueError(f"window [{start:.9g}, {stop:.9g}] s lies outside the data "
                         f"[{time[0]:.9g}, {time[-1]:.9g}] s")

    # Edges that overrun the data by rounding only are pulled back onto it.
    start = max(start, time[0])
    stop = min(stop, time[-1])

    first = np.searchsorted(time, start, "right")
    last = np.searchsorted(time, stop, "left")
    edges = np.interp([start, stop], time, signal)
    cut_time = np.concatenate(([start], time[first:last], [stop]))
    cut_signal = np.concatenate((edges[:1], signal[first:last], edges[1:]))
    return cut_time, cut_signal


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def dft_bin(time, signal, freq):
    span = time[-1] - time[0]
    rotated = signal * np.exp(-2j * np.pi * freq * time)
    return complex(2.0 / span * np.trapezoid(rotated, time))


def phasor(time, signal, freq, start, stop):
    time, signal = checked_samples(time, signal)
    freq = positive(freq, "freq")
    start, stop = interval(start, stop)
    periods = whole_periods(start, stop, freq, "tone")
    cut_time, cut_signal = window(time, signal, start, stop, PERIOD_TOLERANCE / freq)
    check_density(time, start, stop, periods)
    return dft_bin(cut_time, cut_signal, freq)


def average(time, signal, start, stop):
    time, signal = checked_samples(time, signal)
    start, stop = interval(start, stop)
    tolerance = PERIOD_TOLERANCE * (stop - start)
    cut_time, cut_signal = window(time, signal, start, stop, tolerance)
    return float(np.trapezoid(cut_signal, cut_time) / (cut_time[-1] - cut_time[0]))
