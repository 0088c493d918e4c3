"""Datasheet plot of the calibrated response"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import corner_3db, read_columns  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "lakro" / "spec" / "cal"
CORNERS = ["tt", "slow_cold", "fast_hot"]


def main():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = RUNS / corner / "ac.txt"
        print(f"reading {path}")
        data = read_columns(path, 2)
        freq, gain = data[:, 0], data[:, 1]
        label = f"{corner}, corner {corner_3db(freq, gain) / 1e6:.3f} MHz"
        axis.semilogx(freq, 20 * np.log10(gain), label=label)
    axis.set_xlim(1e4, 3e7)
    axis.set_ylim(-90, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("Calibrated response, drawn core extracted, signoff run", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "response.png"
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
