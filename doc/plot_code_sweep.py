"""Datasheet plot of the corner against the code"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
from fixture import BenchError  # noqa: E402
from plotting import PlotError, checked, guarded, netlist_kind, save  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "lakro" / "spec" / "model"
CORNERS = ["tt", "slow_cold", "fast_hot"]
TARGET_MHZ = 2.0
TOLERANCE = 0.05
SWEEP_COLUMNS = ["code", "bank_ff", "pole_pf", "f3db_mhz"]
POINT_COLUMNS = ["code", "model_mhz", "transistor_mhz", "error_pct"]



def read_table(path, columns):
    """Rows of a csv file with exactly the given header, as numbers."""
    with checked(path, "model").open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if not any(cell.strip() for cell in row):
            continue
        try:
            values = [float(cell) for cell in row]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {','.join(row)[:60]}") from None
        if len(values) != len(columns):
            raise PlotError(f"{path}:{number}: {len(values)} columns, {len(columns)} wanted")
        table.append(dict(zip(columns, values)))
    if not table:
        raise PlotError(f"{path}: no rows")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="model bench folder with one subfolder a corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "code_sweep.png")
    arguments = parser.parse_args()

    # Read every corner first, so that a missing file stops the plot before it is drawn
    corners = {}
    for corner in CORNERS:
        folder = arguments.runs / corner
        sweep = read_table(folder / "model_sweep.csv", SWEEP_COLUMNS)
        if len(sweep) != 32 or [row["code"] for row in sweep] != list(range(32)):
            raise PlotError(f"{folder / 'model_sweep.csv'}: codes are not 0 to 31 in order")
        points = read_table(folder / "transistor.csv", POINT_COLUMNS)
        corners[corner] = (sweep, points, netlist_kind(folder, "model"))
    kinds = sorted({kind for _, _, kind in corners.values()})

    # Draw the model lines, then the transistor points on top
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.axhspan(TARGET_MHZ * (1 - TOLERANCE), TARGET_MHZ * (1 + TOLERANCE), color="0.9", label="2.0 MHz ±5%")
    axis.axhline(TARGET_MHZ, color="0.3", linestyle="--", linewidth=1)
    for corner, (sweep, points, _) in corners.items():
        line, = axis.plot([row["code"] for row in sweep], [row["f3db_mhz"] for row in sweep], label=f"{corner}, model")
        axis.plot([row["code"] for row in points], [row["transistor_mhz"] for row in points], "o",
                  color=line.get_color(), markerfacecolor="none", label=f"{corner}, transistors")
    axis.set_xlim(-0.5, 31.5)
    axis.set_xlabel("code")
    axis.set_ylabel("corner (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=7, ncol=2)
    axis.set_title(f"Corner against code, model sweep (lines) and {' / '.join(kinds)} channel (points)", fontsize=9)
    save(figure, arguments.out)


if __name__ == "__main__":
    guarded(main, BenchError)
