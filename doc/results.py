"""Results table of the README"""

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from plotting import PlotError, guarded, write_block  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
BEGIN = "<!-- results: written by doc/results.py from the values of the last signoff run, do not edit by hand -->"
END = "<!-- end of results -->"

# Label, configuration, row, unit, digits, what each corner's cell shows, limit, whose limit.
# nominal: the corner's own run; samples: least to greatest over its mismatch samples;
# at: the runs at that corner with an 'at' combination, in the order printed.
ROWS = [
    ("-3 dB corner after calibration", "lakro", "corner", "MHz", 3, "nominal", "1.90 to 2.10", "specification"),
    ("Corner over 8 mismatch samples", "lakro", "corner_mismatch", "MHz", 3, "samples", "1.90 to 2.10",
     "specification"),
    ("Corner with every resistor scaled by 0.8 and 1.2", "lakro", "corner_rscale", "MHz", 3, "at", "1.90 to 2.10",
     "specification"),
    ("Code found with vref from 1 kohm", "lakro", "vref_source", "", 0, "at", "12, the code from 100 ohm",
     "project"),
    ("Cycles from reset release to done", "lakro", "done_cycles", "", 0, "nominal", "64 max", "specification"),
    ("Attenuation at 10 MHz", "lakro", "attenuation_10mhz", "dB", 1, "nominal", "55 min", "specification"),
    ("HD3, 500 kHz, 1 Vppd out", "lakro", "hd3", "dBc", 1, "nominal", "-50 max", "specification"),
    ("Input noise, 1 kHz to 2 MHz, .noise", "lakro", "noise", "uVrms", 1, "nominal", "120 max", "specification"),
    ("Power while filtering, 1.8 V, 27 C", "lakro", "power", "mW", 2, "nominal", "9.5 max", "specification"),
    ("Least OTA phase margin, differential", "lakro", "phase_margin_ota", "deg", 1, "nominal", "50 min",
     "specification"),
    ("Least OTA phase margin, common mode", "lakro", "phase_margin_cmfb", "deg", 1, "nominal", "50 min",
     "specification"),
    ("Drawn core alone, least loop margin", "intcore", "core_phase_margin", "deg", 1, "nominal", "50 min",
     "specification"),
    ("Bias settling after a supply ramp", "lakro", "startup", "us", 2, "nominal", "20 max", "specification"),
    ("Model corner against the transistors", "lakro", "model_agreement", "%", 2, "nominal", "3 max",
     "specification"),
    ("Tuning range about code 12, smaller side", "lakro", "code_span", "%", 1, "nominal", "25 min", "specification"),
    ("Out-of-band IIP3 on the model (stretch)", "lakro", "iip3", "dBV", 1, "nominal", "25 min", "specification"),
    ("Corner drift, code from 27 C held (stretch)", "lakro", "drift", "%", 2, "nominal", "4 max", "specification"),
    ("Logic bench, failed checks", "lakro", "logic_bench", "", 0, "nominal", "0", "specification"),
    ("Routed logic, setup slack", "lakro", "flow_setup", "ns", 2, "nominal", "0 min", "specification"),
    ("Routed logic, hold slack", "lakro", "flow_hold", "ns", 3, "nominal", "0 min", "specification"),
    ("Least OTA tail Vds - Vdsat", "lakro", "tail_headroom", "mV", 0, "nominal", "50 min", "project"),
    ("Outputs latched after starting at VDD", "lakro", "latched_start", "", 0, "nominal", "0", "project"),
    ("Replica OTA settling after cal_en", "lakro", "replica_wake", "cycles", 1, "nominal", "16 max", "project"),
    ("Replica drift, strobe to registering edge", "lakro", "strobe_drift", "mV", 3, "nominal", "0.1 max",
     "project"),
    ("Plate step error, fractional trials", "lakro", "plate_shift", "%", 1, "nominal", "20 max", "project"),
    ("Plate step error, held replica", "lakro", "plate_step", "%", 1, "nominal", "8 max", "project"),
    ("Comparator trip after a large input", "lakro", "cmp_memory", "mV", 3, "nominal", "0.5 max", "project"),
    ("Phase line edge, slowest", "lakro", "driver_phase_edge", "ps", 0, "nominal", "150 max", "project"),
    ("Driver rise against fall delay", "lakro", "driver_delay_match", "ps", 0, "nominal", "50 max", "project"),
    ("Code line edge, slowest", "lakro", "driver_code_edge", "ns", 2, "nominal", "1 max", "project"),
    ("Logic, worst step with the input pair's 3 sigma offset, 13.3 mV", "lakro", "logic_worst_step", "steps", 2,
     "nominal", "0.81 max", "project"),
    ("Extracted capacitance on integrator 1's virtual ground", "lakro", "drawn_core", "fF", 1, "nominal",
     "1 min", "project"),
    ("Replica output Vds - Vdsat at the decisions, every sample", "lakro", "replica_headroom", "mV", 1, "samples",
     "30 min", "project"),
]


def values(folder):
    """Every figure of one run's values.csv, by row and by where."""
    path = folder / "spec" / "values.csv"
    print(f"reading {path}", flush=True)
    if not path.is_file():
        raise PlotError(f"{path} is missing (run signoff on that configuration first)")
    table = defaultdict(dict)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                table[record["row"]][record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: unreadable line {record}") from None
    return table


def split_where(where):
    """The corner of a run and what follows it (empty for the nominal run)."""
    found = re.match(rf"^({'|'.join(CORNERS)})(.*)$", where)
    if not found:
        raise PlotError(f"run {where!r} is at no known corner")
    return found[1], found[2].strip("_ ")


def cell(figures, corner, mode, digits):
    """The text of one corner's cell, blank where the row has no run there."""
    runs = {rest: value for where, value in figures.items() for at, rest in [split_where(where)] if at == corner}
    if mode == "nominal":
        return f"{runs['']:.{digits}f}" if "" in runs else ""
    if mode == "samples":
        sampled = [value for rest, value in runs.items() if "sample" in rest]
        return f"{min(sampled):.{digits}f} to {max(sampled):.{digits}f}" if sampled else ""
    picked = [f"{runs[rest]:.{digits}f}" for rest in sorted(runs) if rest and "sample" not in rest]
    return " and ".join(picked)


def markdown(configurations):
    lines = ["| Figure | tt | slow_cold | fast_hot | Limit | Limit from |", "|---|---|---|---|---|---|"]
    for label, configuration, row, unit, digits, mode, limit, owner in ROWS:
        figures = configurations[configuration].get(row)
        if not figures:
            raise PlotError(f"{configuration} has no figure of row {row}")
        cells = [cell(figures, corner, mode, digits) for corner in CORNERS]
        if not any(cells):
            raise PlotError(f"{configuration} row {row} has no run for the table")
        label = f"{label} ({unit})" if unit else label
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} | {owner} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder with the signoff runs lakro/ and intcore/")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    arguments = parser.parse_args()

    configurations = {name: values(arguments.runs / name) for name in ("lakro", "intcore")}
    table = markdown(configurations)
    write_block(arguments.readme, BEGIN, END, table)
    print(f"wrote the results of {arguments.runs} into {arguments.readme}")


if __name__ == "__main__":
    guarded(main)
