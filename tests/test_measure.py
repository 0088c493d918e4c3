"""Measurement code against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, attenuation_db, corner_3db, hd3_dbc, read_columns  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(name):
    data = read_columns(CASES / name, 2)
    return data[:, 0], data[:, 1]


def test_corner_of_butterworth():
    print("corner of an analytic fifth-order Butterworth at 2.0 MHz")
    assert corner_3db(*sweep("butter5_2m0.txt")) == pytest.approx(2.0e6, rel=2e-3)


def test_corner_tells_half_the_frequency():
    assert corner_3db(*sweep("butter5_1m0.txt")) == pytest.approx(1.0e6, rel=2e-3)


def test_corner_needs_a_falling_edge():
    with pytest.raises(MeasureError):
        corner_3db(*sweep("highpass_2m0.txt"))


def test_attenuation_at_10mhz():
    # 10 log10(1 + 5^10) for a fifth-order Butterworth at five times its corner
    assert attenuation_db(*sweep("butter5_2m0.txt")) == pytest.approx(69.90, abs=0.05)
    assert attenuation_db(*sweep("butter5_1m0.txt")) == pytest.approx(100.0, abs=0.05)


def test_attenuation_is_positive_below_passband():
    freq, gain = sweep("butter5_2m0.txt")
    assert attenuation_db(freq, gain, at=3e6) > 0
    assert attenuation_db(freq, gain, at=1.5e6) < attenuation_db(freq, gain, at=3e6)


def test_sweep_errors():
    with pytest.raises(MeasureError):
        read_columns(CASES / "garbled_sweep.txt", 2)
    with pytest.raises(MeasureError):
        read_columns(CASES / "missing_sweep.txt", 2)
    freq, gain = sweep("butter5_2m0.txt")
    with pytest.raises(MeasureError):
        corner_3db(freq[::-1], gain[::-1])
    with pytest.raises(MeasureError):
        corner_3db(freq, np.where(freq > 1e6, np.nan, gain))
    with pytest.raises(MeasureError):
        attenuation_db(freq[freq > 2e5], gain[freq > 2e5])


def test_hd3_of_known_tones():
    print("third harmonic of synthetic tones at -60 and -45 dBc")
    for name, expected in (("tone_hd3_m60.txt", -60.0), ("tone_hd3_m45.txt", -45.0)):
        data = read_columns(CASES / name, 2)
        assert hd3_dbc(data[:, 0], data[:, 1], 500e3) == pytest.approx(expected, abs=0.2)


def test_hd3_is_below_the_fundamental():
    data = read_columns(CASES / "tone_hd3_m45.txt", 2)
    louder = hd3_dbc(data[:, 0], data[:, 1], 500e3)
    data = read_columns(CASES / "tone_hd3_m60.txt", 2)
    quieter = hd3_dbc(data[:, 0], data[:, 1], 500e3)
    assert quieter < louder < 0
    assert louder - quieter == pytest.approx(15.0, abs=0.3)


def test_hd3_errors():
    data = read_columns(CASES / "tone_hd3_m60.txt", 2)
    with pytest.raises(MeasureError):
        hd3_dbc(data[:, 0], data[:, 1], 500e3, periods=20)
    with pytest.raises(MeasureError):
        hd3_dbc(data[::-1, 0], data[:, 1], 500e3)
    with pytest.raises(MeasureError):
        hd3_dbc(data[:, 0], np.where(data[:, 0] > 1e-5, np.inf, data[:, 1]), 500e3)
    with pytest.raises(MeasureError):
        hd3_dbc(data[:10, 0], data[:10, 1], 500e3)
