"""Writes the core's merged extraction: Magic's netlist with parallel fingers as one device"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# The same extraction as the sign-off's: flat, capacitance only, every capacitor kept
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load lakro_intcore
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o lakro_intcore.spice
quit -noprompt
"""

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = "sky130_fd_pr__cap_mim_m3_1"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        sys.exit(f"merge_fingers: cannot read the number {text}")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def merge(lines):
    """Merged device lines and the untouched rest, each in one canonical order."""
    groups, kept = defaultdict(list), []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            kept.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model, params = nodes.pop(), parameters(words[1:])
        if MOS.fullmatch(model):
            drain, gate, source, bulk = nodes
            # Drain and source are interchangeable, and so are their areas: put the source on the
            # bulk's net as the schematic does, or else in name order, so that fingers listed either
            # way round meet and benches find a device by its drain
            if drain == bulk != source or (bulk not in (drain, source) and drain > source):
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = ("mos", model, drain, gate, source, bulk, params["l"])
        elif model == MIM:
            key = ("mim", model, *nodes, params["w"], params["l"])
        else:
            kept.append(line)
            continue
        groups[key].append(params)

    devices = []
    for k, key in enumerate(sorted(groups)):
        members = groups[key]
        if key[0] == "mos":
            _, model, drain, gate, source, bulk, length = key
            total = {name: sum(number(p[name]) for p in members) for name in ("w", "ad", "as", "pd", "ps")}
            fingers = sum(int(number(p.get("nf", "1"))) for p in members)
            devices.append(f"Xmerged{k} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} nf={fingers}"
                           f" ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
        else:
            _, model, top, bottom, width, length = key
            count = len(members)
            devices.append(f"Xmerged{k} {top} {bottom} {model} w={width} l={length} m={count} mult={count}")
    return devices, canonical(kept)


def canonical(lines):
    """Capacitors sorted by their nets and value and named in that order, ahead of any other line.

    Magic writes the same capacitors in an order that changes from build to build, and ngspice's
    rounding follows the order of the elements, so an unsorted netlist does not repeat a run.
    """
    capacitors, others = [], []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) == 4:
            first, second = sorted(words[1:3])
            capacitors.append((first, second, number(words[3]), words[3]))
        else:
            others.append(line)
    capacitors.sort()
    named = [f"C{k} {first} {second} {value}" for k, (first, second, _, value) in enumerate(capacitors)]
    return named + others


def extract(gds, folder):
    """Magic's own flat netlist of the drawn core."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds.resolve()))
    if not os.environ.get("PDK_ROOT"):
        sys.exit("extract_merged: PDK_ROOT is not set")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    print(f"extract_merged: extracting {gds} with Magic", flush=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=600)
    except (FileNotFoundError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"extract_merged: Magic did not run: {problem}")
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    netlist = folder / "lakro_intcore.spice"
    if done.returncode != 0 or not netlist.is_file():
        sys.exit(f"extract_merged: Magic failed, see {folder / 'extract.log'}")
    return netlist


def ports(schematic):
    """The core's ports in the schematic's order."""
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "lakro_intcore":
            return words[2:]
    sys.exit(f"extract_merged: {schematic} defines no lakro_intcore")


def main():
    gds, schematic, target = (Path(arg) for arg in sys.argv[1:4])
    lines = extract(gds, target.parent / "magic").read_text().splitlines()
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        sys.exit(f"extract_merged: expected one .subckt from Magic, found {len(header)}")
    start = lines.index(header[0])
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    body = lines[start + 1:end]
    if any(line.startswith("+") for line in body):
        sys.exit("extract_merged: Magic wrote continuation lines, which this script does not read")
    names = ports(schematic)
    missing = [name for name in names if not re.search(rf"(?m)\s{re.escape(name)}(\s|$)", "\n".join(body))]
    if missing:
        sys.exit(f"extract_merged: no net of the layout carries the label of port {', '.join(missing)}")
    devices, kept = merge(body)
    before = sum(1 for line in body if line.lower().startswith("x"))
    after = len(devices) + sum(1 for line in kept if line.lower().startswith("x"))
    print(f"extract_merged: {before} devices from Magic, {after} after merging parallel ones", flush=True)

    out = ["* lakro_intcore, Magic's extraction with parallel devices merged by layout/extract_merged.py",
           ".subckt lakro_intcore " + " ".join(names), *devices, *kept, ".ends lakro_intcore"]
    target.write_text("\n".join(out) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
