import math

import numpy as np
import pytest

from vilvec.compression import output_dbm, output_p1db, source_peak
from vilvec.measure import MeasurementError


def rapp(pin_dbm, gain_db, saturation_dbm, smoothness=2.0):
    """Output level of a Rapp limiter; its output P1dB has a closed form."""
    vin = 10 ** ((np.asarray(pin_dbm) + gain_db) / 20)
    vsat = 10 ** (saturation_dbm / 20)
    vout = vin / (1 + (vin / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return 20 * np.log10(vout)


def rapp_p1db(gain_db, saturation_dbm, smoothness=2.0):
    ratio = (10 ** (0.1 * smoothness) - 1) ** (1 / (2 * smoothness))
    return saturation_dbm + 20 * math.log10(ratio) - 1


def test_known_compression_point():
    levels = np.arange(-40.0, -2.0, 0.5)
    found = output_p1db(levels, rapp(levels, 19.0, 0.0))
    assert found == pytest.approx(rapp_p1db(19.0, 0.0), abs=0.05)


def test_gain_is_taken_from_the_first_level_not_doubled():
    levels = np.arange(-40.0, -2.0, 0.5)
    assert output_p1db(levels, rapp(levels, 25.0, 0.0)) == pytest.approx(rapp_p1db(25.0, 0.0), abs=0.05)
    assert output_p1db(levels, rapp(levels, 19.0, 6.0)) == pytest.approx(rapp_p1db(19.0, 6.0), abs=0.05)


def test_sweep_that_does_not_compress_fails():
    levels = np.arange(-40.0, -30.0, 1.0)
    with pytest.raises(MeasurementError):
        output_p1db(levels, levels + 19)


def test_sweep_that_stops_at_compression_fails():
    levels = np.arange(-40.0, -2.0, 0.5)
    pout = rapp(levels, 19.0, 0.0)
    stop = np.nonzero(levels <= rapp_p1db(19.0, 0.0) - 19 + 2)[0][-1] + 1
    with pytest.raises(MeasurementError):
        output_p1db(levels[:stop], pout[:stop])


def test_garbled_levels_fail():
    with pytest.raises(MeasurementError):
        output_p1db([-30, -20, -25, -10, -5], [-11, -1, -6, 8, 12])
    with pytest.raises(MeasurementError):
        output_p1db([-30, -20, -15, -10, -5], [-11, -1, float("nan"), 8, 12])


def test_level_conversions():
    assert source_peak(0.0) == pytest.approx(math.sqrt(0.8))
    assert output_dbm(math.sqrt(0.2)) == pytest.approx(0.0)
    assert output_dbm(2 * math.sqrt(0.2)) == pytest.approx(6.0206, abs=1e-3)
