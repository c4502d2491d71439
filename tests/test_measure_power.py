# ============================================================================
# test_measure_power.py  Power conversion and PAE checks
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ustra_measure.power import dbm_from_amplitude, dbm_from_watts, pae, watts_from_dbm  # noqa: E402


def test_one_volt_peak_across_50_ohm():
    assert dbm_from_amplitude(1.0, 50.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm_from_amplitude(0.1, 50.0) == pytest.approx(-10.0, abs=1e-12)


def test_dbm_watts_round_trip():
    assert dbm_from_watts(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert watts_from_dbm(30.0) == pytest.approx(1.0, rel=1e-12)
    assert dbm_from_watts(watts_from_dbm(-17.25)) == pytest.approx(-17.25, abs=1e-12)


def test_pae_known_case():
    # 20 dBm out, 10 dBm in, 300 mW from the supplies
    assert pae(0.1, 0.01, 0.3) == pytest.approx(30.0, rel=1e-12)
    assert pae(watts_from_dbm(20.0), watts_from_dbm(10.0), 0.3) == pytest.approx(30.0, rel=1e-12)


@pytest.mark.parametrize("call, message", [
    (lambda: dbm_from_watts(0.0), "must be positive"),
    (lambda: dbm_from_watts(-1e-3), "must be positive"),
    (lambda: dbm_from_amplitude(0.0, 50.0), "amplitude must be positive"),
    (lambda: dbm_from_amplitude(1.0, 0.0), "resistance must be positive"),
    (lambda: dbm_from_amplitude(float("nan"), 50.0), "must be finite"),
    (lambda: watts_from_dbm(float("inf")), "must be finite"),
    (lambda: pae(0.1, 0.01, 0.0), "DC power must be positive"),
    (lambda: pae(0.1, 0.01, -0.2), "DC power must be positive"),
    (lambda: pae(None, 0.01, 0.3), "not a number"),
])
def test_rejected_values(call, message):
    with pytest.raises(ValueError, match=message):
        call()
