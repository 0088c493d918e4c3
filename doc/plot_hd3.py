"""Datasheet plot of the output spectrum at the HD3 tone"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
from fixture import BenchError  # noqa: E402
from plotting import PlotError, checked, guarded, netlist_kind, save  # noqa: E402
from hd3 import MEASURED_PERIODS, TONES  # noqa: E402
from measure import MeasureError, hd3_dbc, read_columns  # noqa: E402

RUN = ROOT / "build" / "signoff" / "lakro" / "spec" / "hd3" / "tt"
POINTS_PER_PERIOD = 64
TONE = TONES["wcdma"]
FLOOR_DB = -160



def spectrum_dbc(time, out):
    """Bins of the last measured periods in dBc, with the bench's own grid and rectangular window."""
    start = time[-1] - MEASURED_PERIODS / TONE
    if start < time[0]:
        raise PlotError(f"the record is shorter than {MEASURED_PERIODS} periods of the tone")
    points = POINTS_PER_PERIOD * MEASURED_PERIODS
    grid = start + np.arange(points) / (POINTS_PER_PERIOD * TONE)
    samples = np.interp(grid, time, out)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    frequency = np.arange(len(magnitude)) * TONE / MEASURED_PERIODS
    level = 20 * np.log10(np.maximum(magnitude / magnitude[MEASURED_PERIODS], 10 ** (FLOOR_DB / 20)))
    return frequency, level


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of the hd3 bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "hd3_spectrum.png")
    arguments = parser.parse_args()

    data = read_columns(checked(arguments.run / "tone_wcdma.txt", "hd3"), 2)
    time, out = data[:, 0], data[:, 1]
    kind = netlist_kind(arguments.run, "hd3")
    frequency, level = spectrum_dbc(time, out)

    # The third harmonic must read as the bench's own figure
    third = level[3 * MEASURED_PERIODS]
    bench = hd3_dbc(time, out, TONE, MEASURED_PERIODS)
    if not math.isclose(third, bench, abs_tol=0.01):
        raise PlotError(f"the spectrum's third harmonic {third:.2f} dBc is not the bench's {bench:.2f} dBc")
    swing = np.ptp(out[time >= time[-1] - MEASURED_PERIODS / TONE])
    print(f"HD3 {third:.1f} dBc at {swing:.3f} Vppd output")

    # Draw every bin from the floor, then mark the fundamental and the third harmonic
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    shown = frequency > 0
    axis.vlines(frequency[shown] / 1e6, FLOOR_DB, level[shown], color="tab:blue", linewidth=1)
    for harmonic, name in ((1, "fundamental"), (3, "HD3")):
        index = harmonic * MEASURED_PERIODS
        axis.plot(frequency[index] / 1e6, level[index], "o", color="tab:red")
        axis.annotate(f"{name}, {level[index]:.1f} dBc", (frequency[index] / 1e6, level[index]),
                      textcoords="offset points", xytext=(6, 4), fontsize=8)
    axis.set_xlim(0, frequency[-1] / 1e6)
    axis.set_ylim(FLOOR_DB, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output (dBc)")
    axis.grid(True, alpha=0.3)
    title = f"Output spectrum, {TONE / 1e3:.0f} kHz at {swing:.2f} Vppd, calibrated at {arguments.run.name}, {kind}"
    axis.set_title(title, fontsize=9)
    save(figure, arguments.out)


if __name__ == "__main__":
    guarded(main, BenchError, MeasureError)
