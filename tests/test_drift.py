"""Drift bench and HD3 spectrum helpers against known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import drift  # noqa: E402
import plot_hd3  # noqa: E402
from fixture import BenchError  # noqa: E402
from measure import hd3_dbc, read_columns  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
"""


def test_drift_takes_the_larger_side():
    print("a corner 1% low when cold and 3% high when hot drifts 3%")
    corners = {"27c": 2.0e6, "m40c": 1.98e6, "85c": 2.06e6}
    assert drift.corner_drift_pct(corners) == pytest.approx(3.0)
    assert drift.corner_drift_pct({"27c": 2.0e6, "m40c": 1.9e6, "85c": 2.02e6}) == pytest.approx(5.0)


def test_drift_errors():
    with pytest.raises(BenchError):
        drift.corner_drift_pct({"m40c": 1.98e6, "85c": 2.06e6})
    with pytest.raises(BenchError):
        drift.corner_drift_pct({"27c": 0.0, "85c": 2.06e6})


def test_analysis_temperatures():
    drift.check_temps(LOG, [27, 27, -40, -40, 85, 85])
    print("an analysis left at 27 C is caught")
    with pytest.raises(BenchError):
        drift.check_temps(LOG.replace("TEMP = 85.000000", "TEMP = 27.000000"), [27, 27, -40, -40, 85, 85])
    with pytest.raises(BenchError):
        drift.check_temps(LOG, [27, 27, -40, -40, 85, 85, 85])
    with pytest.raises(BenchError):
        drift.check_temps("", [27])


@pytest.mark.parametrize("name", ["tone_hd3_m45.txt", "tone_hd3_m60.txt"])
def test_spectrum_matches_the_bench(name):
    print(f"the plotted third harmonic of {name} is the bench's figure")
    data = read_columns(ROOT / "tests" / "cases" / name, 2)
    time, out = data[:, 0], data[:, 1]
    frequency, level = plot_hd3.spectrum_dbc(time, out)
    third = 3 * plot_hd3.MEASURED_PERIODS
    assert frequency[third] == pytest.approx(3 * plot_hd3.TONE)
    assert level[plot_hd3.MEASURED_PERIODS] == pytest.approx(0.0)
    assert level[third] == pytest.approx(hd3_dbc(time, out, plot_hd3.TONE, plot_hd3.MEASURED_PERIODS), abs=1e-6)


def test_spectrum_needs_the_measured_periods():
    time = np.linspace(0, 2e-6, 1000)
    with pytest.raises(plot_hd3.PlotError):
        plot_hd3.spectrum_dbc(time, np.sin(2 * np.pi * 5e5 * time))


def test_calibration_header_at_27c(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n")
    assert drift.calibration_header({"header": header, "folder": tmp_path}) == header

    print("a corner at -40 C calibrates from a copy of its header at 27 C")
    header.write_text("* slow_cold\n.option seed=1\n.temp -40\n.param vdd=1.62\n")
    copy = drift.calibration_header({"header": header, "folder": tmp_path})
    assert copy != header
    assert copy.read_text() == "* slow_cold\n.option seed=1\n.temp 27\n.param vdd=1.62\n"

    header.write_text("* no temperature\n")
    with pytest.raises(BenchError):
        drift.calibration_header({"header": header, "folder": tmp_path})
