"""README results table against known values"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402
from plotting import PlotError  # noqa: E402


def write_values(folder, records):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},MHz,schematic" for row, where, value in records]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_cells_by_corner_sample_and_combination(tmp_path):
    print("a nominal run, two samples in either order and two resistor scales land in their cells")
    folder = write_values(tmp_path / "lakro", [
        ("corner", "slow_cold", 1.998), ("corner", "tt", 1.987),
        ("corner_mismatch", "fast_hot_sample_2", 1.975), ("corner_mismatch", "fast_hot_sample_1", 1.969),
        ("corner_rscale", "tt_rscale_1.2", 2.012), ("corner_rscale", "tt_rscale_0.8", 1.991)])
    figures = results.values(folder)
    assert results.cell(figures["corner"], "tt", "nominal", 3) == "1.987"
    assert results.cell(figures["corner"], "fast_hot", "nominal", 3) == ""
    assert results.cell(figures["corner_mismatch"], "fast_hot", "samples", 3) == "1.969 to 1.975"
    assert results.cell(figures["corner_rscale"], "tt", "at", 3) == "1.991 and 2.012"


def test_missing_or_garbled_values_fail(tmp_path):
    print("a missing file, an unreadable value, an unknown corner and a missing row each fail")
    with pytest.raises(PlotError):
        results.values(tmp_path / "nothing")
    garbled = write_values(tmp_path / "garbled", [("corner", "tt", "about 2")])
    with pytest.raises(PlotError):
        results.values(garbled)
    with pytest.raises(PlotError):
        results.cell({"nowhere": 1.0}, "tt", "nominal", 3)
    with pytest.raises(PlotError):
        results.markdown({"lakro": {}, "intcore": {}})
