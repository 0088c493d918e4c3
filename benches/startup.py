#!/usr/bin/env python3
"""Start-up of LAKRO from a supply ramp"""

import re
import sys
from pathlib import Path

import numpy as np

import fixture

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"

CLOCK = 1 / 26e6
VREF = 1.2
VCM = 5 / 12 * VREF
FAST_RAMP = 1e-6
SLOW_RAMP = 100e-6
SETTLE_WINDOW = 20e-6
CAL_DELAY = 14e-6
CAL_WINDOW = 3e-6
LATCH_HOLD = 2e-6
# Recovery window of each mode
LATCH_WINDOW = {"latch": 10e-6, "latch_gsm": 40e-6}

# Filtering state at code 12 (01100) with the replica in reset
LOGIC = fixture.code_levels(12, l_rst=1)

# Probes, by instance path in the top
REFERENCE = "@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]"
KICK = "@m.xdut.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]"
KEEPER = "@m.xdut.xbias.xmsk.msky130_fd_pr__pfet_01v8[id]"
CORES = {"line": "xdut.xlf.xint1", "replica": "xdut.xrep.xint"}
OUTPUTS = [f"xdut.xlf.vout{side}{k}" for k in (1, 2, 3) for side in "pn"] + ["outp", "outn"]
GROUNDS = [f"xdut.xlf.vin{side}{k}" for k in (1, 2, 3, 4) for side in "pn"]


Failure = fixture.BenchError


# Measurements

def settle_time(time, value, start, tolerance, final=None):
    """Time after start until the value stays within a relative tolerance of its final value."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise Failure("a settling record needs matching time and value arrays of at least 4 points")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise Failure("the settling record holds nan or runs backwards")
    if not time[0] <= start < time[-1]:
        raise Failure(f"the start {start:g} s lies outside the record")
    final = value[-1] if final is None else final
    if final == 0:
        raise Failure("the final value is zero, so a relative tolerance means nothing")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise Failure("the value is still outside its band at the end of the record")
    return max(0.0, time[last + 1] - start)


def band_time(time, value, start, band, target):
    """Time after start until the value stays within an absolute band around a target."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or len(time) < 4 or not time[0] <= start < time[-1]:
        raise Failure("the band record is too short or misses its start")
    outside = np.nonzero((time >= start) & (np.abs(value - target) > band))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        return float("inf")
    return max(0.0, time[outside[-1] + 1] - start)


def steady(time, value, span, tolerance):
    """True when the value moves less than a relative tolerance over the last span of the record."""
    tail = np.asarray(value)[np.asarray(time) >= time[-1] - span]
    return len(tail) > 1 and np.ptp(tail) <= tolerance * abs(tail[-1])


# Decks

def supply_level(header):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.M | re.I)
    if not found:
        raise Failure(f"{header} sets no .param vdd")
    return float(found[-1])


def ramp(level, rise, at=0.0):
    return f"pwl(0 0 {at:g} 0 {at + rise:g} {level:g})" if at else f"pwl(0 0 {rise:g} {level:g})"


def diode_current(netlist, core):
    """Current of the OTA's bias diode in one core, the drawn core's included."""
    diode = fixture.core_device(netlist, "xota.xmb", "ibias", "ibias", "sky130_fd_pr__pfet_01v8_lvt")
    return f"@m.{CORES[core]}.{diode}.msky130_fd_pr__pfet_01v8_lvt[id]"


def deck(run, header, netlist, vdd):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {path}" for path in fixture.level_files(netlist)]
    rise = SLOW_RAMP if run == "slow" else FAST_RAMP
    lines = [f"* LAKRO start-up, {run} run", *includes, "",
             "* Supply, reference and source, all ramping together",
             f"vdd vdd 0 {ramp(vdd, rise)}",
             f"vref vrefs 0 {ramp(VREF, rise)}", "rref vrefs vref 100",
             f"vin ins 0 {ramp(VCM, rise)}", "rinp ins inp 100", "rinn ins inn 100", "",
             "* Output load", "rload outp outn 50k", "cloadp outp 0 1p", "cloadn outn 0 1p", "",
             "* Logic held through the drivers"]
    for name, level in LOGIC.items():
        if run == "fast" and name == "l_calen":
            lines.append(f"v{name} {name} 0 {ramp(vdd, 100e-12, rise + CAL_DELAY)}")
        else:
            lines.append(f"v{name} {name} 0 {ramp(vdd, rise) if level else 0}")
    gsm_level = ramp(vdd, rise) if run == "latch_gsm" else 0
    lines += ["", "* Mode pin", f"vgsm gsm 0 {gsm_level}"]
    ports = fixture.top_ports()
    lines += ["", f"xdut {ports} lakro_top", ""]

    if run in LATCH_WINDOW:
        # Hold every leapfrog output at vdd and every virtual ground at 1.6 V through the ramp,
        # then let go once the bias is up, so the OTAs start from the latched state fully biased.
        release = rise + LATCH_HOLD
        lines += ["* Latched start, released after the ramp",
                  f"vhold hold 0 pwl(0 {vdd:g} {release:g} {vdd:g} {release + 1e-9:g} 0)",
                  ".model force sw vt=0.5 vh=0 ron=1 roff=1e12",
                  f"vground ground 0 {ramp(min(1.6, vdd), rise * min(1.6, vdd) / vdd)}"]
        for k, node in enumerate(OUTPUTS):
            lines.append(f"sout{k} vdd {node} hold 0 force")
        for k, node in enumerate(GROUNDS):
            lines.append(f"sgnd{k} ground {node} hold 0 force")
        lines.append("")
        stop = release + LATCH_WINDOW[run]
        saves = ["v(vcm)"] + [f"v({node})" for node in OUTPUTS]
    elif run == "fast":
        stop = rise + CAL_DELAY + CAL_WINDOW
        saves = [REFERENCE, diode_current(netlist, "line"), KICK, KEEPER, "v(xdut.repp)", "v(xdut.repn)",
                 diode_current(netlist, "replica")]
    else:
        stop = rise + SETTLE_WINDOW
        saves = [REFERENCE, diode_current(netlist, "line"), KICK, KEEPER]

    # Use Gear integration because the trapezoidal rule rings by about 1 mV from step to step
    # on the replica outputs, which would read as a settling failure.
    lines += [".option method=gear", ".control", "save " + " ".join(saves), f"tran 2n {stop:g} 0 20n",
              f"wrdata {run}.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def load(folder, run, count):
    path = folder / f"{run}.txt"
    if not path.is_file():
        raise Failure(f"{run}: ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 10:
        raise Failure(f"{run}: {path.name} has an unexpected shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise Failure(f"{run}: {path.name} holds nan or inf")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# Figures

def bias_figures(folder, run, count, rise):
    time, columns = load(folder, run, count)
    end = rise + (CAL_DELAY if run == "fast" else SETTLE_WINDOW)
    keep = time <= end
    time = time[keep]
    reference, line, kick, keeper = (np.abs(column[keep]) for column in columns[:4])
    for name, value in (("reference branch", reference), ("int1 bias line", line)):
        if not steady(time, value, 2e-6, 0.01):
            raise Failure(f"{run}: the {name} current still moves by over 1% at the end of the window")
        if value[-1] < 1e-6:
            raise Failure(f"{run}: the {name} carries {value[-1] * 1e6:.3f} uA, so the bias did not start")
    settle = max(settle_time(time, reference, rise, 0.1), settle_time(time, line, rise, 0.1))
    return {f"settle_{run}_us": settle * 1e6, f"ibias_{run}_ua": reference[-1] * 1e6,
            f"kick_{run}_na": kick[-1] * 1e9, f"keeper_{run}_ua": keeper[-1] * 1e6}


def replica_figures(folder, count):
    time, columns = load(folder, "fast", count)
    start = FAST_RAMP + CAL_DELAY
    before = (time >= start - 1e-6) & (time < start)
    after = time >= start - 1e-6
    if not np.any(before):
        raise Failure("fast: the record holds no point in the microsecond before cal_en")
    if np.abs(columns[6][before]).max() > 0.01 * abs(columns[6][-1]):
        raise Failure("fast: the replica OTA was not off before cal_en")
    time = time[after]
    common = (columns[4][after] + columns[5][after]) / 2
    diode = np.abs(columns[6][after])
    if diode[-1] < 1e-6:
        raise Failure(f"fast: the replica OTA draws {diode[-1] * 1e6:.3f} uA after cal_en, so it did not turn on")
    by_output = band_time(time, common, start, 1e-3, common[-1])
    by_line = settle_time(time, diode, start, 0.01)
    if not np.isfinite(by_output):
        raise Failure("fast: the replica common mode is still moving at the end of the record")
    return {"rep_settle_cm_cycles": by_output / CLOCK, "rep_settle_line_cycles": by_line / CLOCK,
            "rep_settle_cycles": max(by_output, by_line) / CLOCK, "rep_ibias_ua": diode[-1] * 1e6}


def latch_figures(folder, run, count):
    time, columns = load(folder, run, count)
    release = FAST_RAMP + LATCH_HOLD
    window = LATCH_WINDOW[run]
    vcm = columns[0]
    late = time >= release + window - 50e-9
    latched, recover = 0, 0.0
    for node, value in zip(OUTPUTS, columns[1:]):
        if np.any(np.abs(value[late] - vcm[late]) > 0.02):
            latched += 1
            print(f"startup: {run}: {node} ends at {value[-1]:.3f} V against vcm {vcm[-1]:.3f} V", flush=True)
            continue
        recover = max(recover, band_time(time, value - vcm, release, 0.02, 0.0))
    return {"latched_outputs": latched, "recover_us": recover * 1e6 if latched == 0 else window * 1e6,
            "vcm_v": float(vcm[-1])}


def main():
    header, netlist, folder = fixture.signoff_paths()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    vdd = supply_level(header)
    runs = ["fast", "slow", "latch", "latch_gsm"]
    counts = {}
    for run in runs:
        text, saves = deck(run, header, netlist, vdd)
        counts[run] = len(saves)
        (folder / f"startup_{run}.sp").write_text(text)
        print(f"startup: wrote the {run} deck", flush=True)

    # Run the decks
    clean = fixture.run_decks(folder, [f"startup_{run}.sp" for run in runs])
    for run in runs:
        if not clean[f"startup_{run}.sp"]:
            raise Failure(f"{run}: ngspice failed, see startup_{run}.log")

    figures = {}
    figures |= bias_figures(folder, "fast", counts["fast"], FAST_RAMP)
    figures |= bias_figures(folder, "slow", counts["slow"], SLOW_RAMP)
    figures["settle_us"] = max(figures["settle_fast_us"], figures["settle_slow_us"])
    figures["core_vg_ff"] = fixture.drawn_core_ff(netlist)
    figures |= replica_figures(folder, counts["fast"])
    figures |= latch_figures(folder, "latch", counts["latch"])
    gsm = latch_figures(folder, "latch_gsm", counts["latch_gsm"])
    figures |= {"latched_outputs_gsm": gsm["latched_outputs"], "recover_gsm_us": gsm["recover_us"], "vcm_gsm_v": gsm["vcm_v"]}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Failure as problem:
        sys.exit(f"startup: {problem}")
