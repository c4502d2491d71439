# ============================================================================
# test_measure_compression.py  P1dB and sweep interpolation checks
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.compression import analyse, value_at_output, value_at_position  # noqa: E402


def sweep(pin, gain):
    pin = np.asarray(pin, dtype=float)
    return pin, pin + np.asarray(gain, dtype=float)


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def test_known_p1db():
    # Gain reaches 19 dB at 0.6 of the way from -5 dBm to 0 dBm in.
    pin, pout = sweep([-20, -15, -10, -5, 0, 5], [20, 20, 20, 19.6, 18.6, 17])
    result = analyse(pin, pout)

    assert result.gain_db == pytest.approx(20.0)
    assert result.ip1db_dbm == pytest.approx(-2.0)
    assert result.op1db_dbm == pytest.approx(17.0)
    assert result.position == pytest.approx(3.6)
    assert result.gain_expansion_db == pytest.approx(0.0)
    assert result.psat_dbm == pytest.approx(22.0)


def test_expansion_before_compression():
    # The late gain rise after P1dB must count neither as expansion nor as a second P1dB.
    pin, pout = sweep([-10, -6, -2, 2, 6, 10], [15, 15.5, 15.8, 14.5, 13.0, 16.5])
    result = analyse(pin, pout)

    assert result.gain_expansion_db == pytest.approx(0.8)
    assert result.position == pytest.approx(3 + 1 / 3)
    assert result.ip1db_dbm == pytest.approx(2 + 4 / 3)
    assert result.op1db_dbm == pytest.approx(result.ip1db_dbm + 14.0)
    assert result.psat_dbm == pytest.approx(26.5)


def test_exactly_one_db_at_a_step():
    pin, pout = sweep([0, 3, 6, 9], [10, 9.5, 9.0, 8.0])
    result = analyse(pin, pout)
    assert result.position == pytest.approx(2.0)
    assert result.op1db_dbm == pytest.approx(15.0)


def test_never_compresses():
    pin, pout = sweep([-10, -5, 0], [10, 10.2, 9.5])
    result = analyse(pin, pout)

    assert result.op1db_dbm is None
    assert result.ip1db_dbm is None
    assert result.position is None
    assert result.gain_db == pytest.approx(10.0)
    assert result.gain_expansion_db == pytest.approx(0.2)
    assert result.largest_drop_db == pytest.approx(0.5)


@pytest.mark.parametrize("pin, pout, message", [
    ([0, 1], [10, 11], "at least 3"),
    ([0, 1, 1], [10, 11, 12], "not strictly increasing at step 2"),
    ([0, 2, 1], [10, 11, 12], "not strictly increasing at step 2"),
    ([0, 1, 2], [10, np.nan, 12], "non-finite"),
    ([0, 1, 2], [10, 11], "3 steps but pout_dbm has 2"),
])
def test_rejected_sweeps(pin, pout, message):
    with pytest.raises(ValueError, match=message):
        analyse(pin, pout)


# ----------------------------------------------------------------------------
# Interpolation at a drive or an output power
# ----------------------------------------------------------------------------

def test_value_at_position():
    assert value_at_position([1, 3, 7], 1.25) == pytest.approx(4.0)
    assert value_at_position([1, 3, 7], 2.0) == pytest.approx(7.0)
    with pytest.raises(ValueError, match="outside steps"):
        value_at_position([1, 3, 7], 2.5)


def test_value_at_output_hand_computed():
    # 6 dBm lies halfway between the 4 dBm and 8 dBm steps.
    assert value_at_output([0, 4, 8, 10], [10, 20, 40, 45], 6.0) == pytest.approx(30.0)
    assert value_at_output([0, 4, 8, 10], [10, 20, 40, 45], 8.0) == pytest.approx(40.0)


def test_value_at_output_first_crossing():
    # The first crossing (0 to 8 dBm) gives 60, the later one (5 to 9 dBm) would give 65.
    assert value_at_output([0, 8, 5, 9], [0, 80, 50, 90], 6.0) == pytest.approx(60.0)


def test_value_at_output_unreached_and_rejected():
    assert value_at_output([0, 2, 4], [1, 2, 3], 6.0) is None
    with pytest.raises(ValueError, match="above the target"):
        value_at_output([7, 8, 9], [1, 2, 3], 6.0)
    with pytest.raises(ValueError, match="non-finite"):
        value_at_output([0, 8, 9], [1, np.inf, 3], 6.0)
