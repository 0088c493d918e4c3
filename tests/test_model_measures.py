"""Model bench measurements against records of known answer"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

sys.path.insert(0, str(CASES))
import make_model_cases  # noqa: E402

GAIN = 1.7
START = 2.5e-6


def two_tone(iip3):
    """Two tones of 0.5 V peak, made in memory by the cases' generator"""
    return make_model_cases.two_tone(iip3, 0.5)


@pytest.mark.parametrize("iip3", [40, 25])
def test_iip3_of_a_known_record(iip3):
    print(f"two tones of 0.5 V peak with IIP3 {iip3} dBV")
    time, pins, out = two_tone(iip3)
    value, tone, referred = model.iip3_dbv(time, pins, out, GAIN, START)
    assert tone == pytest.approx(20 * math.log10(0.5 / math.sqrt(2)), abs=0.02)
    assert value == pytest.approx(iip3, abs=0.05)
    assert referred == pytest.approx(3 * tone - 2 * iip3, abs=0.1)


def test_iip3_follows_the_gain():
    time, pins, out = two_tone(40)
    value, _, _ = model.iip3_dbv(time, pins, out, GAIN / 10, START)
    assert value == pytest.approx(40 - 10, abs=0.05)


def test_spectrum_needs_whole_bins():
    time, pins, _ = two_tone(40)
    with pytest.raises(MeasureError):
        model.spectrum_rms(time, pins, START, [10.1e6])
    with pytest.raises(MeasureError):
        model.spectrum_rms(time, pins, 4e-6, [10e6])
    with pytest.raises(MeasureError):
        model.spectrum_rms(time[:20], pins[:20], 0.0, [10e6])
    with pytest.raises(MeasureError):
        model.spectrum_rms(time, np.where(time > 5e-6, np.nan, pins), START, [10e6])


def test_iip3_without_a_product():
    time, pins, _ = two_tone(40)
    with pytest.raises(MeasureError):
        model.iip3_dbv(time, pins, np.zeros_like(time), GAIN, START)


def test_code_span_of_a_bank():
    print("bank of (28 + code) units of 125 fF plus 200 fF: the low side is 1500 / 5200")
    bank = np.loadtxt(CASES / "bank_ff.txt")[:, 1]
    assert model.code_span_pct(bank) == pytest.approx(100 * 1500 / 5200, rel=1e-9)
    assert model.code_span_pct(bank[:20]) == pytest.approx(100 * 7 * 125 / 5200, rel=1e-9)


def test_code_span_errors():
    bank = np.loadtxt(CASES / "bank_ff.txt")[:, 1]
    with pytest.raises(MeasureError):
        model.code_span_pct(bank[::-1])
    with pytest.raises(MeasureError):
        model.code_span_pct(bank[:10])
    with pytest.raises(MeasureError):
        model.code_span_pct(np.where(bank > 5000, 0.0, bank))


def test_nearest_code():
    corners = np.loadtxt(CASES / "model_corners.txt")[:, 1]
    print("1.98 MHz at code 12, 2.031 MHz at code 11: code 12 lies nearer 2.0 MHz")
    assert model.nearest_code(corners) == 12
    assert model.nearest_code(corners, target=2.9e6) == 0
    assert model.nearest_code(corners, target=1.0e6) == 31
    assert model.nearest_code([2.1e6, 1.9e6]) == 0
    with pytest.raises(MeasureError):
        model.nearest_code([2.0e6, float("nan")])
    with pytest.raises(MeasureError):
        model.nearest_code([])


def test_cubic_ratio_of_a_pair():
    print("tanh pair of 0.1 V: g3 / g1 is -1 / (3 * 0.01), less the seventh order left in a fifth-order fit")
    vin = np.linspace(-0.05, 0.05, 201) + 1e-3
    current = 1e-4 * np.tanh((vin - 1e-3) / 0.1)
    ratio, gm = model.cubic_ratio(vin, current, 1e-3)
    assert ratio == pytest.approx(-1 / 0.03, rel=1e-2)
    assert gm == pytest.approx(1e-3, rel=1e-3)


def test_unity_frequency_of_one_pole():
    freq = np.logspace(5, 9, 161)
    gain = 800 / np.abs(1 + 1j * freq * 800 / 200e6)
    assert model.unity_frequency(freq, gain, 800) == pytest.approx(200e6, rel=1e-4)
    with pytest.raises(MeasureError):
        model.unity_frequency(freq, gain, 800, at=2e9)
