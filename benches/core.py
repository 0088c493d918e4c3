#!/usr/bin/env python3
"""Loop gain of the drawn integrator core alone, in integrator 4's place"""

import os
import sys

import fixture
import stab

CODES = [0, 12, 31]
VCM = 5 / 12 * fixture.VREF
BIAS = 10e-6

# Integrator 4 loads the core most: its outputs carry the channel's 1 pF and 25 kohm a side
# besides 22.5 units to integrator 3 and its own 73.5-unit damping. Each entry is a resistor
# in units and its far end, either a neighbour held at VCM or this core's opposite node.
GROUND_UNITS = [(21.0, "vcm"), (73.5, "own")]
OUTPUT_UNITS = [(22.5, "vcm"), (73.5, "own")]
OUTPUT_LOAD = {"cap": "1p", "res": "25k"}
WIRE = {"ground": "10f", "output": "40f"}

# VCM as the ladder gives it: its two middle halves in parallel (w 1.41, l 198.08 at 325 ohm a
# square) and its own decoupling MIM
VCM_OHMS = 325 * 198.08 / 1.41 / 2

CHAIN = [(64, "lakro_r64"), (32, "lakro_r32"), (16, "lakro_r16"), (8, "lakro_r8"), (4, "lakro_r4"),
         (2, "lakro_r2"), (1, "lakro_runit"), (0.5, "lakro_rhalf")]


def chain(name, start, end, units):
    """A resistor of whole and half units built from the channel's own chain cells."""
    parts, left = [], units
    for size, cell in CHAIN:
        while left >= size - 1e-9:
            parts.append(cell)
            left -= size
    if abs(left) > 1e-9 or not parts:
        raise fixture.BenchError(f"{units} units is not a sum of half units")
    nodes = [start] + [f"{name}_{k}" for k in range(1, len(parts))] + [end]
    return [f"x{name}{k} {nodes[k]} {nodes[k + 1]} vss {cell}" for k, cell in enumerate(parts)]


def loads(ground=GROUND_UNITS, output=OUTPUT_UNITS, output_load=OUTPUT_LOAD):
    lines = []
    for side, other in (("p", "n"), ("n", "p")):
        lines.append(f"* Side {side}")
        for k, (units, far) in enumerate(ground):
            lines += chain(f"rg{side}{k}", f"vout{other}" if far == "own" else "far", f"vin{side}", units)
        for k, (units, far) in enumerate(output):
            lines += chain(f"ro{side}{k}", f"vout{side}", f"vin{other}" if far == "own" else "far", units)
        lines += [f"cwg{side} vin{side} vss {WIRE['ground']}", f"cwo{side} vout{side} vss {WIRE['output']}"]
        if output_load:
            lines += [f"cl{side} vout{side} vss {output_load['cap']}", f"rl{side} vout{side} far {output_load['res']}"]
    return lines


def deck(header, netlist, code, vdd, label, **load):
    """One integrator at one code, with the probe between the drains and the loaded outputs."""
    levels = [f"{fixture.ROOT}/circuit/lakro_runit.spice", f"{fixture.ROOT}/circuit/lakro_rchain.spice"]
    lines = [f"* LAKRO drawn core as an integrator, code {code}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in levels]
    lines += ["", "* Supply, bias sink and VCM from the ladder's tap",
              f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ibias ibias 0 dc {BIAS}",
              f"vvcm vcm_src 0 {VCM}", f"rvcm vcm_src vcm {VCM_OHMS:.0f}", "cwvcm vcm vss 200f",
              "xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45",
              "* Neighbours' virtual grounds and outputs", f"vfar far 0 {VCM}", "", "* Code lines held"]
    lines += [f"vd{bit} d{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
    lines += ["", "* Core, its drains apart from its outputs",
              "xcore vinp vinn voutp voutn prb_drvp prb_drvn d0 d1 d2 d3 d4 vcm ibias vdd vss lakro_intcore",
              "* Series voltage and shunt current probes, all zero at DC",
              "vprbp voutp prb_drvp dc 0 ac 0", "vprbn voutn prb_drvn dc 0 ac 0",
              "iprbp 0 prb_drvp dc 0 ac 0", "iprbn 0 prb_drvn dc 0 ac 0", ""]
    lines += loads(**load)
    vectors = "v(prb_drvp) v(prb_drvn) vprbp#branch vprbn#branch"
    lines += ["", ".control", "op"]
    for run, kind, sign in stab.RUNS:
        lines += [f"alter @{kind}prbp[acmag] = 1", f"alter @{kind}prbn[acmag] = {sign}", "ac dec 40 1e3 5e9",
                  f"wrdata {run}_{label}.txt {vectors}",
                  f"alter @{kind}prbp[acmag] = 0", f"alter @{kind}prbn[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = fixture.signoff_paths()
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise fixture.BenchError("SIGNOFF_VDD is not set")
    if "lakro_intcore" not in fixture.defined_cells(netlist.read_text()):
        raise fixture.BenchError(f"{netlist} defines no lakro_intcore")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # Write one deck a code
    decks = []
    for code in CODES:
        print(f"core: writing the integrator at code {code}", flush=True)
        name = f"core_c{code}.sp"
        (folder / name).write_text(deck(header, netlist, code, vdd, f"c{code}"))
        decks.append(name)

    # Run them and take the margins
    clean = fixture.run_decks(folder, decks)
    failed = [name for name, ok in clean.items() if not ok]
    if failed:
        raise fixture.BenchError(f"ngspice failed on {', '.join(failed)}, see their logs")
    figures = {}
    for code in CODES:
        figures |= stab.loop_figures(folder, f"c{code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    dm = min(figures[f"pm_ota_c{code}_deg"] for code in CODES)
    cm = min(figures[f"pm_cmfb_c{code}_deg"] for code in CODES)
    print(f"pm_ota_deg = {dm:.4g}")
    print(f"pm_cmfb_deg = {cm:.4g}")
    print(f"pm_deg = {min(dm, cm):.4g}")


if __name__ == "__main__":
    fixture.main_guard(main)
