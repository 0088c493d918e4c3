#!/usr/bin/env python3
"""Loop gain of the drawn integrator core alone, in integrator 4's place"""

import os
import re
import sys

import fixture
import stab

CODES = [0, 12, 31]
VCM = 5 / 12 * fixture.VREF

# Integrator 4 loads the core most: its outputs carry the channel's 1 pF and 25 kohm a side
# besides 22.5 units to integrator 3 and its own 73.5-unit damping. Each entry is a resistor
# in units and its far end, either a neighbour held at VCM or this core's opposite node.
GROUND_UNITS = [(21.0, "vcm"), (73.5, "own")]
OUTPUT_UNITS = [(22.5, "vcm"), (73.5, "own")]
OUTPUT_LOAD = {"cap": "1p", "res": "25k"}
WIRE = {"ground": "10f", "output": "40f"}

# GSM scales the resistors into integrators 2 to 4 by five and adds three banks of the same
# code at integrator 4, after the GSM bandwidth mode of the architecture
GSM_RESISTOR_SCALE = 5
GSM_ADDED_BANKS = 3
MODES = {"wcdma": False, "gsm": True}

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


def added_banks(vdd, gsm):
    """The three banks that GSM adds outside the core, on their mode switch at the virtual ground."""
    lines = ["* Added GSM banks, off their virtual grounds in WCDMA"]
    for side, other in (("p", "n"), ("n", "p")):
        lines.append(f"xadd{side} vout{other} add{side} d0 d1 d2 d3 d4 vss lakro_capbank mult={GSM_ADDED_BANKS}")
        # Size the mode switch as the code switches are, W/L 5 a unit, for 3 x 59 units
        lines.append(f"xmode{side} add{side} gsm vin{side} vss sky130_fd_pr__nfet_01v8 w=132 l=0.15 nf=24 "
                     "ad=19.14 as=19.14 pd=144.96 ps=144.96")
    lines.append(f"vgsm gsm 0 {vdd if gsm else 0}")
    lines.append(f"vgsmb gsmb 0 {0 if gsm else vdd}")
    return lines


def deck(header, netlist, code, vdd, label, gsm=False):
    """One integrator at one code and mode, with the probe between the drains and the loaded outputs."""
    # Take the bias and the added banks' cell from circuit/, unless the netlist has them
    known = fixture.defined_cells(netlist.read_text())
    cells = ("lakro_runit", "lakro_rchain", "lakro_bias", "lakro_capbank")
    levels = [f"{fixture.ROOT}/circuit/{cell}.spice" for cell in cells if cell not in known]
    mode = "GSM" if gsm else "WCDMA"
    lines = [f"* LAKRO drawn core as an integrator, code {code}, {mode}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in levels]
    lines += ["", "* Supply, integrator 4's bias line and VCM from the ladder's tap",
              f"vdd vdd 0 {vdd}", "vss vss 0 0", "vcal cal_en 0 0", f"vcalb cal_enb 0 {vdd}",
              "xbias vdd vdd vdd line ibr cal_en cal_enb gsm gsmb vdd vss lakro_bias", "vline ibias line 0",
              f"vvcm vcm_src 0 {VCM}", f"rvcm vcm_src vcm {VCM_OHMS:.0f}", "cwvcm vcm vss 200f",
              "xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45",
              "* Neighbours' virtual grounds and outputs", f"vfar far 0 {VCM}", "", "* Code lines held"]
    lines += [f"vd{bit} d{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
    lines += ["", "* Core, its drains apart from its outputs",
              "xcore vinp vinn voutp voutn prb_drvp prb_drvn d0 d1 d2 d3 d4 vcm ibias gsm gsmb vdd vss lakro_intcore",
              "* Series voltage and shunt current probes, all zero at DC",
              "vprbp voutp prb_drvp dc 0 ac 0", "vprbn voutn prb_drvn dc 0 ac 0",
              "iprbp 0 prb_drvp dc 0 ac 0", "iprbn 0 prb_drvn dc 0 ac 0", ""]
    scale = GSM_RESISTOR_SCALE if gsm else 1
    lines += loads(ground=[(units * scale, far) for units, far in GROUND_UNITS],
                   output=[(units * scale, far) for units, far in OUTPUT_UNITS])
    lines += [""] + added_banks(vdd, gsm)
    vectors = "v(prb_drvp) v(prb_drvn) vprbp#branch vprbn#branch"
    lines += ["", ".control", "op", f"print i(vline) > bias_{label}.txt"]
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

    # Write one deck a mode and code
    decks = []
    for mode, gsm in MODES.items():
        for code in CODES:
            print(f"core: writing the integrator at code {code} in {mode}", flush=True)
            name = f"core_{mode}_c{code}.sp"
            (folder / name).write_text(deck(header, netlist, code, vdd, f"{mode}_c{code}", gsm))
            decks.append(name)

    # Run them and take the margins
    clean = fixture.run_decks(folder, decks)
    failed = [name for name, ok in clean.items() if not ok]
    if failed:
        raise fixture.BenchError(f"ngspice failed on {', '.join(failed)}, see their logs")
    figures = {}
    for mode in MODES:
        figures[f"ibias_{mode}_ua"] = bias_current(folder, f"{mode}_c{CODES[0]}")
        for code in CODES:
            figures |= stab.loop_figures(folder, f"{mode}_c{code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    least = {}
    for mode in MODES:
        dm = min(figures[f"pm_ota_{mode}_c{code}_deg"] for code in CODES)
        cm = min(figures[f"pm_cmfb_{mode}_c{code}_deg"] for code in CODES)
        least[mode] = min(dm, cm)
        print(f"pm_ota_{mode}_deg = {dm:.4g}")
        print(f"pm_cmfb_{mode}_deg = {cm:.4g}")
        print(f"pm_{mode}_deg = {least[mode]:.4g}")
    print(f"pm_deg = {min(least.values()):.4g}")


def bias_current(folder, label):
    """The current that the bias line gives the core, read on the line."""
    path = folder / f"bias_{label}.txt"
    found = re.search(r"=\s*(\S+)", path.read_text()) if path.is_file() else None
    if not found:
        raise fixture.BenchError(f"{path.name}: the bias current is missing")
    return abs(float(found[1])) * 1e6


if __name__ == "__main__":
    fixture.main_guard(main)
