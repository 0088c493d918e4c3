#!/usr/bin/env python3
"""Loop gain of every OTA in place in lakro_top"""

import re
import sys
from pathlib import Path

import numpy as np

import fixture

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"

# Each OTA: its label, the level above, the core's instance there, and that level's path in the top
TARGETS = [
    ("int1", "lakro_leapfrog", "xint1", "xdut.xlf"),
    ("int2", "lakro_leapfrog", "xint2", "xdut.xlf"),
    ("int3", "lakro_leapfrog", "xint3", "xdut.xlf"),
    ("int4", "lakro_leapfrog", "xint4", "xdut.xlf"),
    ("rep", "lakro_replica", "xint", "xdut.xrep"),
]
TARGETS_BY_LABEL = {label: instance for label, _, instance, _ in TARGETS}

# Core ports in order, up to the output stage's drains
CORE_PORTS = ["vinp", "vinn", "voutp", "voutn", "drvp", "drvn"]

# Filtering state with the replica held in reset, so every node has a DC path, at both ends of the
# code. The margins move steadily with the code, so the nominal code between them is left out.
CODES = [0, 31]
CODE_LINES = [f"l_c{bit}" for bit in range(5)]

# Both bandwidths of the filter's OTAs; the replica's core is tied to WCDMA
MODES = {"wcdma": "", "gsm": "_gsm"}
REPLICA = "rep"

# Four excitations: differential and common mode, voltage and current
RUNS = [("dmv", "v", -1), ("dmi", "i", -1), ("cmv", "v", 1), ("cmi", "i", 1)]

# Start the sweep at 100 kHz, far below every crossing; margins() stops if a loop is under 0 dB there
SWEEP_START = 1e5


Failure = fixture.BenchError


def probe_variant(label, parent, instance):
    """The level above with a probe between one core's output-stage drains and its loaded outputs.

    The drains carry only the output stage and the Miller capacitors. The banks and the
    common-mode sense sit on the outputs, so both the differential and the common-mode loop
    cross the probe.
    """
    lines, found = [], 0
    for line in (CIRCUIT / f"{parent}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance and words[-1].lower() == "lakro_intcore":
            found += 1
            ports = dict(zip(CORE_PORTS, words[1:]))
            if ports["drvp"] != ports["voutp"] or ports["drvn"] != ports["voutn"]:
                raise Failure(f"{parent}: {instance} does not join its drains to its outputs")
            words[5:7] = ["prb_drvp", "prb_drvn"]
            line = " ".join(words)
            line += f"""
* Series voltage and shunt current probes, all zero at DC
vprbp {ports['voutp']} prb_drvp dc 0 ac 0
vprbn {ports['voutn']} prb_drvn dc 0 ac 0
iprbp 0 prb_drvp dc 0 ac 0
iprbn 0 prb_drvn dc 0 ac 0"""
        lines.append(line)
    if found != 1:
        raise Failure(f"{parent}: found {found} instances {instance} of lakro_intcore, expected 1")
    return f"* Probe variant for {label}\n" + "\n".join(lines) + "\n"


def deck(label, parent, path, env, folder):
    header, netlist = env["header"], env["netlist"]
    variant = folder / f"probe_{label}.spice"
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {file}" for file in fixture.level_files(netlist, replaced={parent: variant})]
    lines = [f"* LAKRO loop gain of {path}.{TARGETS_BY_LABEL[label]}", *includes, "",
             fixture.surroundings(env), fixture.held_logic(env["vdd"], fixture.code_levels(CODES[0], l_rst=1, l_calen=1))]
    tail = fixture.core_device(netlist, "xota.xmt", "tail", "ibias", "sky130_fd_pr__pfet_01v8_lvt")
    mos = f"@m.{path}.{TARGETS_BY_LABEL[label]}.{tail}.msky130_fd_pr__pfet_01v8_lvt"
    vectors = f"v({path}.prb_drvp) v({path}.prb_drvn) v.{path}.vprbp#branch v.{path}.vprbn#branch"
    lines += [".control"]
    for key, code, gsm in runs_of(label):
        levels = fixture.code_levels(code)
        lines += [f"alter @vgsm[dc] = {env['vdd'] if gsm else 0}"]
        lines += [f"alter @v{name}[dc] = {env['vdd'] * levels[name]}" for name in CODE_LINES]
        for run, kind, sign in RUNS:
            lines += [f"alter @{kind}.{path}.{kind}prbp[acmag] = 1",
                      f"alter @{kind}.{path}.{kind}prbn[acmag] = {sign}",
                      f"ac dec 40 {SWEEP_START} 5e9",
                      f"wrdata {run}_{key}.txt {vectors}",
                      f"alter @{kind}.{path}.{kind}prbp[acmag] = 0",
                      f"alter @{kind}.{path}.{kind}prbn[acmag] = 0"]

            # Read the tail from the first sweep's operating point, because every ac solves one anew
            if run == RUNS[0][0]:
                lines += [f"print {mos}[vds] {mos}[vdsat] {mos}[id] > op_{key}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def runs_of(label):
    """(key, code, gsm) of every code and mode that one OTA runs through."""
    modes = {"wcdma": MODES["wcdma"]} if label == REPLICA else MODES
    return [(f"{label}{suffix}_c{code}", code, mode == "gsm") for mode, suffix in modes.items() for code in CODES]


def load(folder, run, label):
    path = folder / f"{run}_{label}.txt"
    if not path.is_file():
        raise Failure(f"{label}: ngspice wrote no {path.name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12 or len(data) < 10:
        raise Failure(f"{label}: {path.name} has an unexpected shape {data.shape}")
    frequency = data[:, 0]
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4)]
    return frequency, columns


def loop_gain(folder, label, mode):
    """Middlebrook's combination of the voltage and current injections."""
    sign = -1 if mode == "dm" else 1
    frequency, voltage = load(folder, f"{mode}v", label)
    _, current = load(folder, f"{mode}i", label)
    # The load side sits exactly one injected volt above each amplifier side
    amp = voltage[0] + sign * voltage[1]
    tv = -amp / (amp + 2)
    into_load = -(current[2] + sign * current[3])
    into_amp = 2 + current[2] + sign * current[3]
    ti = into_amp / into_load
    gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise Failure(f"{label}: the {mode} loop gain is not finite")
    return frequency, gain


def margins(frequency, gain, what):
    """Unity frequency, the least phase margin over every downward crossing of 0 dB, and the gain margin."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if magnitude[0] <= 0:
        raise Failure(f"{what}: the loop gain is below 0 dB at {frequency[0]:.0f} Hz")
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) == 0:
        raise Failure(f"{what}: the loop gain never crosses 0 dB")
    results = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        unity = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
        results.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), unity))
    margin = min(results)[0]
    unity = results[-1][1]

    # Gain margin at the first fall through -180 degrees, if the sweep reaches it
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(below) == 0:
        return margin, unity, float("inf")
    k = below[0]
    share = (phase[k] + 180) / (phase[k] - phase[k + 1])
    return margin, unity, -(magnitude[k] + share * (magnitude[k + 1] - magnitude[k]))


def loop_figures(folder, label):
    """Phase margin, unity frequency and gain margin of the differential and common-mode loops of one run."""
    figures = {}
    for mode, name in (("dm", "ota"), ("cm", "cmfb")):
        frequency, gain = loop_gain(folder, label, mode)
        margin, unity, gain_margin = margins(frequency, gain, f"{label} {name}")
        figures[f"pm_{name}_{label}_deg"] = margin
        figures[f"ugf_{name}_{label}_mhz"] = unity / 1e6
        figures[f"gain_margin_{name}_{label}_db"] = gain_margin
    return figures


def tail_margin(folder, label):
    path = folder / f"op_{label}.txt"
    values = dict(re.findall(r"\[(\w+)\]\s*=\s*(\S+)", path.read_text())) if path.is_file() else {}
    if not {"vds", "vdsat", "id"} <= values.keys():
        raise Failure(f"{label}: the operating point of the tail is missing")
    vds, vdsat, current = (abs(float(values[key])) for key in ("vds", "vdsat", "id"))
    if current < 1e-6:
        raise Failure(f"{label}: the OTA tail carries {current * 1e6:.3f} uA, so the OTA is off")
    return 1e3 * (vds - vdsat)


def main():
    header, netlist, folder = fixture.signoff_paths()
    env = fixture.environment() | {"header": header, "netlist": netlist, "folder": folder}
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # Write one variant and one deck for each OTA
    for label, parent, instance, path in TARGETS:
        print(f"stab: writing the probe variant for {path}.{instance}", flush=True)
        (folder / f"probe_{label}.spice").write_text(probe_variant(label, parent, instance))
        (folder / f"stab_{label}.sp").write_text(deck(label, parent, path, env, folder))

    # Run the decks, each through every code
    clean = fixture.run_decks(folder, [f"stab_{label}.sp" for label, *_ in TARGETS])

    figures, problems = {}, []
    for label, parent, instance, path in TARGETS:
        if not clean[f"stab_{label}.sp"]:
            problems.append(f"{label}: ngspice failed, see stab_{label}.log")
            continue
        for key, _, _ in runs_of(label):
            try:
                figures |= loop_figures(folder, key)
                figures[f"tail_margin_{key}_mv"] = tail_margin(folder, key)
            except Failure as problem:
                problems.append(str(problem))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if problems:
        for problem in problems:
            print(f"stab: {problem}", file=sys.stderr)
        sys.exit(1)

    # Report the least of every OTA over the codes of each mode, and where it falls
    for mode, suffix in MODES.items():
        keys = [key for label, *_ in TARGETS for key, _, gsm in runs_of(label) if gsm == (mode == "gsm")]
        for name, figure in ((f"pm_ota{suffix}_deg", "pm_ota_{}_deg"), (f"pm_cmfb{suffix}_deg", "pm_cmfb_{}_deg"),
                             (f"tail_margin{suffix}_mv", "tail_margin_{}_mv")):
            worst = min(keys, key=lambda key: figures[figure.format(key)])
            print(f"stab: least {name} at {worst.replace('_c', ', code ')}", flush=True)
            print(f"{name} = {figures[figure.format(worst)]:.4g}")
    print(f"core_vg_ff = {fixture.drawn_core_ff(netlist):.4g}")


if __name__ == "__main__":
    try:
        main()
    except Failure as problem:
        sys.exit(f"stab: {problem}")
