# ============================================================================
# twotone.py  Third-order intermodulation of a two-tone test
# ============================================================================

import math

from .tone import (PERIOD_TOLERANCE, check_density, checked_samples, dft_bin, interval,
                   positive, whole_periods, window)


def imd3(time, signal, f1, f2, start, stop):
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

    tone = max(abs(dft_bin(cut_time, cut_signal, freq)) for freq in (low, high))
    product = max(abs(dft_bin(cut_time, cut_signal, freq)) for freq in (lower_product, upper_product))
    if tone == 0:
        raise ValueError("both tones have zero amplitude")
    if product == 0:
        raise ValueError("both third-order products have zero amplitude")
    return 20.0 * math.log10(product / tone)
