"""White level and 1/f corner of a noise spectrum"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ota_noise  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = np.logspace(1, 8, 141)


def spectrum(white=6.4e-9, corner=140e3, slope=1.0):
    return white * np.sqrt(1 + (corner / FREQ) ** slope)


def test_white_level_at_10mhz():
    print("noise: the level at 10 MHz of a spectrum with a 140 kHz corner")
    level = ota_noise.value_at(FREQ, spectrum(), 10e6)
    assert level == pytest.approx(6.4e-9 * np.sqrt(1 + 140e3 / 10e6), rel=1e-3)


def test_corner_of_a_known_spectrum():
    print("noise: the corner is where the 1/f power equals the white power")
    for corner in (30e3, 140e3, 280e3):
        density = spectrum(corner=corner)
        assert ota_noise.flicker_corner(FREQ, density, 6.4e-9) == pytest.approx(corner, rel=0.01)
    assert ota_noise.flicker_corner(FREQ, spectrum(slope=1.2), 6.4e-9) == pytest.approx(140e3, rel=0.01)


def test_corner_follows_the_white_level():
    density = spectrum()
    # A white level read twice too high puts the corner far up the 1/f slope
    assert ota_noise.flicker_corner(FREQ, density, 12.8e-9) == pytest.approx(140e3 / 7, rel=0.02)


def test_corner_is_the_highest_crossing():
    print("noise: a dip below the corner does not end the search")
    density = spectrum()
    dip = (FREQ > 20e3) & (FREQ < 50e3)
    dipped = np.where(dip, 6.5e-9, density)
    assert ota_noise.flicker_corner(FREQ, dipped, 6.4e-9) == pytest.approx(140e3, rel=0.01)
    early = np.where(dip, 6.5e-9, spectrum(corner=10e3))
    late = np.where((FREQ > 200e3) & (FREQ < 400e3), 9.5e-9, early)
    assert ota_noise.flicker_corner(FREQ, late, 6.4e-9) > 200e3


def test_flat_spectrum_has_no_corner():
    with pytest.raises(MeasureError, match="never rises"):
        ota_noise.flicker_corner(FREQ, np.full_like(FREQ, 6.4e-9), 6.4e-9)
    with pytest.raises(MeasureError, match="at its top"):
        ota_noise.flicker_corner(FREQ, spectrum(corner=1e12), 6.4e-9)


def test_garbled_spectrum_fails():
    print("noise: nan, zero, falling or short spectra fail")
    density = spectrum()
    with pytest.raises(MeasureError):
        ota_noise.value_at(FREQ, np.where(FREQ > 1e6, np.nan, density), 10e6)
    with pytest.raises(MeasureError):
        ota_noise.value_at(FREQ, np.where(FREQ > 1e6, 0.0, density), 10e6)
    with pytest.raises(MeasureError):
        ota_noise.value_at(FREQ[::-1], density, 10e6)
    with pytest.raises(MeasureError):
        ota_noise.value_at(FREQ[:4], density[:4], 20)
    with pytest.raises(MeasureError, match="outside"):
        ota_noise.value_at(FREQ[:60], density[:60], 10e6)
    with pytest.raises(MeasureError):
        ota_noise.flicker_corner(FREQ, density, 0.0)
