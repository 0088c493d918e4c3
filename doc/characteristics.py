"""Electrical characteristics table of the datasheet"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from plotting import PlotError, guarded, write_block  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SAMPLES = 8
BEGIN = "<!-- characteristics: written by doc/characteristics.py from the run folders, do not edit by hand -->"
END = "<!-- end of characteristics -->"


def printed(path):
    """Every 'name = number' line of a bench's log."""
    print(f"reading {path}", flush=True)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found[1]] = float(found[2])
    return values


class Runs:
    """Figures of one signoff run of the channel and of the drawn core."""

    def __init__(self, folder):
        self.spec = folder / "lakro" / "spec"
        self.core = folder / "intcore" / "spec"

    def figure(self, bench, case, name, log="command.log", spec=None):
        values = printed((spec or self.spec) / bench / case / log)
        if name not in values:
            raise PlotError(f"{bench} at {case} printed no {name}")
        return values[name]

    def corners(self, bench, name, **options):
        return [self.figure(bench, corner, name, **options) for corner in CORNERS]

    def samples(self, name):
        cases = [f"{corner}_sample_{number}" for corner in CORNERS for number in range(1, SAMPLES + 1)]
        return [self.figure("cal", case, name) for case in cases]


def spread(values, digits):
    """Min, typical (tt, the first value) and max, formatted."""
    return [f"{min(values):.{digits}f}", f"{values[0]:.{digits}f}", f"{max(values):.{digits}f}"]


def rows(runs, iip3):
    """The table's rows: parameter, conditions, min, typ, max, unit, netlist, run."""
    corner = runs.corners("cal", "f3db_mhz")
    sampled = runs.samples("f3db_mhz")
    scaled = [runs.figure("cal", f"tt_rscale_{scale}", "f3db_mhz") for scale in ("0.8", "1.2")]
    codes = runs.corners("cal", "code")
    power = runs.corners("cal", "power_mw")
    drift = {name: runs.figure("drift", "tt", f"f3db_{name}_mhz") for name in ("27c", "m40c", "85c")}
    model_error = runs.corners("model", "corner_error_pct")
    span = runs.corners("model", "code_span_pct")
    model_iip3 = runs.corners("model", "iip3_dbv")
    core_margin = runs.corners("core", "pm_deg", spec=runs.core)
    done = runs.corners("cal", "done_cycles") + runs.samples("done_cycles")
    table = [
        ["-3 dB corner after calibration", "tt, slow_cold, fast_hot", *spread(corner, 3), "MHz", "extracted", "CI"],
        ["-3 dB corner after calibration", f"{SAMPLES} mismatch samples at each corner",
         f"{min(sampled):.3f}", "", f"{max(sampled):.3f}", "MHz", "extracted", "CI"],
        ["-3 dB corner after calibration", "tt, every res_high_po scaled by 0.8 and 1.2",
         f"{min(scaled):.3f}", "", f"{max(scaled):.3f}", "MHz", "extracted", "CI"],
        ["Code found", "tt, slow_cold, fast_hot", f"{min(codes):.0f}", f"{codes[0]:.0f}", f"{max(codes):.0f}", "",
         "extracted", "CI"],
        ["Calibration time", "rising clk edges from rst_n release to done", "", f"{done[0]:.0f}", f"{max(done):.0f}",
         "cycles", "extracted", "CI"],
        ["Passband gain", "1 kHz", *spread(runs.corners("cal", "passband_db"), 1), "dB",
         "extracted", "CI"],
        ["Attenuation at 10 MHz", "below the passband", *spread(runs.corners("cal", "atten_10mhz_db"), 1), "dB",
         "extracted", "CI"],
        ["Third harmonic", "500 kHz tone at 1 Vppd output", *spread(runs.corners("hd3", "hd3_dbc"), 1), "dBc",
         "extracted", "CI"],
        ["Input-referred noise", "1 kHz to 2 MHz, tt, .noise estimate", "",
         f"{runs.figure('cal', 'tt', 'noise_uvrms'):.1f}", "", "uVrms", "extracted", "CI"],
        ["Supply power while filtering", "vdd and vref, after calibration", *spread(power, 2), "mW", "extracted", "CI"],
        ["OTA phase margin, differential", "least of the five OTAs in place", *spread(runs.corners("stab", "pm_ota_deg"), 1),
         "deg", "extracted", "CI"],
        ["OTA phase margin, common mode", "least of the five OTAs in place", *spread(runs.corners("stab", "pm_cmfb_deg"), 1),
         "deg", "extracted", "CI"],
        ["Core phase margin", "drawn core alone with integrator 4's load, gsm low and high", *spread(core_margin, 1), "deg",
         "extracted", "CI"],
        ["Bias settling", "after a fast or slow supply ramp", *spread(runs.corners("startup", "settle_us"), 2), "us",
         "extracted", "CI"],
        ["-3 dB corner, code held from 27 C", "tt at -40 C and 85 C", f"{min(drift.values()):.3f}",
         f"{drift['27c']:.3f}", f"{max(drift.values()):.3f}", "MHz", "extracted", "CI"],
        ["Model corner against the transistors", "codes 0, 12, 31 and the code nearest 2.0 MHz", *spread(model_error, 2),
         "%", "model and extracted", "CI"],
        ["Tuning range", "smaller side of the RC range of codes 0 to 31 about code 12", *spread(span, 1), "%",
         "extracted", "CI"],
        ["Out-of-band IIP3", "equal tones at 10 and 20.2 MHz, product at 200 kHz", *spread(model_iip3, 1), "dBV", "model",
         "CI"],
        ["Out-of-band IIP3", "as above, tt, code 12", "", f"{iip3['transistor_iip3_dbv']:.1f}", "", "dBV", "extracted",
         "iip3"],
        ["Search logic setup slack", "routed, slow and fast, 5% derate", "",
         f"{runs.figure('flow', 'tt', 'setup_slack_ns'):.2f}", "", "ns", "routed", "CI"],
        ["Search logic hold slack", "routed, slow and fast, 5% derate", "",
         f"{runs.figure('flow', 'tt', 'hold_slack_ns'):.3f}", "", "ns", "routed", "CI"],
    ]
    return table


def markdown(table):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in table]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder with the signoff runs lakro/ and intcore/")
    parser.add_argument("--iip3", type=Path, default=ROOT / "build" / "iip3" / "result.txt",
                        help="result of make iip3")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()

    iip3 = printed(arguments.iip3)
    if "transistor_iip3_dbv" not in iip3:
        raise PlotError(f"{arguments.iip3} has no transistor_iip3_dbv")
    table = markdown(rows(Runs(arguments.runs), iip3))
    write_block(arguments.datasheet, BEGIN, END, table)
    print(f"wrote the characteristics of {arguments.runs} into {arguments.datasheet}")


if __name__ == "__main__":
    guarded(main)
