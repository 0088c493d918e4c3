"""Testbench pieces shared by the channel's benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["lakro_rchain", "lakro_intcore", "lakro_inpole", "lakro_leapfrog", "lakro_replica", "lakro_top"]
PERIOD = 1 / 26e6
VREF = 1.2
VCM_IN = 0.5
LOGIC_LINES = ["l_rst", "l_int", "l_chop", "l_strobe", "l_calen", "l_c0", "l_c1", "l_c2", "l_c3", "l_c4",
               "l_plate0", "l_plate1", "l_plate2", "l_plate3", "l_plate4", "l_plate5", "l_plate6"]
PLATE_VCM = 3
# Sheet resistance of the body and the head factor of res_high_po
RESISTOR_PARAMETERS = ("sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res")
# A mismatch-sensitive device outside the drawn core, whose name extraction does not change
MISMATCH_DEVICE = "@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth]"


class BenchError(RuntimeError):
    pass


def environment():
    """The corner that signoff gives, as a dict; every key must be there."""
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim signoff/lakro.toml BENCH')")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "rscale": float(os.environ.get("SIGNOFF_RSCALE") or 1.0),
        "vref_ohms": float(os.environ.get("SIGNOFF_VREF_OHMS") or 100.0),
        "gsm_search": float(os.environ.get("SIGNOFF_GSM_SEARCH") or 0.0) > 0.5,
    }


def signoff_paths():
    """Header, cell netlist and run folder that signoff gives a command bench, each checked."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variable {', '.join(missing)} is not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return header.resolve(), netlist.resolve(), folder.resolve()


def rscale_override(header, rscale):
    """.params that scale res_high_po's body and head by lakro_rscale, written after the kit's own.

    The head keeps a factor of its own, about 160 of a unit's 1023 ohm, so the sheet resistance alone
    does not scale the whole unit.
    """
    if rscale == 1.0:
        return ""
    cards = {}
    for line in header.read_text().splitlines():
        match = re.match(r"\.include\s+(\S*parameters_res_\w+\.spice)", line)
        if match:
            for card in Path(match[1]).read_text().splitlines():
                found = re.match(r"\.param\s+(\w+)\s*=\s*(.*)", card)
                if found and found[1] in RESISTOR_PARAMETERS:
                    cards[found[1]] = found[2].replace("{", "(").replace("}", ")")
    missing = [name for name in RESISTOR_PARAMETERS if name not in cards]
    if missing:
        raise BenchError(f"the header loads no {', '.join(missing)} to scale")
    lines = [f".param lakro_rscale = {rscale}"]
    lines += [f".param {name} = {{({cards[name]})*lakro_rscale}}" for name in RESISTOR_PARAMETERS]
    return "\n".join(lines) + "\n"


def measured_rscale(env):
    """Scale of one lakro_runit's resistance, against the same unit with lakro_rscale at 1."""
    deck = f"""* LAKRO resistor scale on one unit
.include {env['header']}
{rscale_override(env['header'], env['rscale'])}.include {env['netlist']}
vunit unit 0 1
xunit unit 0 0 lakro_runit
.control
op
let unit_scaled = -vunit#branch
print unit_scaled
alterparam lakro_rscale = 1
reset
op
let unit_nominal = -vunit#branch
print unit_nominal
.endc
.end
"""
    log = run_ngspice(env["folder"], "rscale.sp", deck, minutes=5)
    scaled, nominal = printed(log, "unit_scaled"), printed(log, "unit_nominal")
    if not scaled > 0 or not nominal > 0:
        raise BenchError(f"one unit carries {scaled} A scaled and {nominal} A unscaled from 1 V")
    return nominal / scaled


def defined_cells(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def level_files(netlist, levels=LEVELS, replaced=None):
    """Files of the levels above the cells, leaving out each level that the netlist already defines.

    A drawn block comes as its extracted netlist, and a second definition from circuit/ would be
    ignored by ngspice with only a warning, so it is never included.
    """
    known = defined_cells(Path(netlist).read_text())
    replaced = replaced or {}
    files = []
    for level in levels:
        path = ROOT / "circuit" / f"{level}.spice"
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
        cells = defined_cells(path.read_text())
        if cells and cells <= known:
            continue
        if cells & known:
            raise BenchError(f"{path.name} defines {', '.join(sorted(cells & known))}, which the netlist defines too")
        files.append(replaced.get(level, path))
    return files


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def drawn_core_ff(netlist, port="vinp"):
    """Extracted capacitance on one port of the drawn integrator core, in fF.

    The schematic core has no such capacitors, so the figure is zero whenever the channel
    is simulated from the schematic core instead of the drawn one.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+lakro_intcore\b.*?^\.ends", text, re.M | re.I | re.S)
    if not found:
        return 0.0
    total = 0.0
    for line in found[0].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c" and port in (words[1].lower(), words[2].lower()):
            value = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)f?", words[3].lower())
            if not value:
                raise BenchError(f"unreadable capacitor in the drawn core: {line.strip()}")
            total += float(value[1]) * SCALE.get(value[2], 1.0)
    return total * 1e15


def core_device(netlist, schematic_name, drain, gate, model):
    """Path inside a core of one device, by its name in the schematic or by its nets in a drawn core.

    Extraction names the fingers itself, so in a drawn core the first finger whose drain and gate
    sit on the given nets stands for the device.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+lakro_intcore\b.*?^\.ends", text, re.M | re.I | re.S)
    if not found:
        return schematic_name
    drains = {drain, f"xota_{drain}"}
    gates = {gate, f"xota_{gate}"}
    for line in found[0].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and words[1].lower() in drains \
                and words[2].lower() in gates and words[5].lower() == model:
            return words[0].lower()
    raise BenchError(f"the drawn lakro_intcore has no {model} with its drain on {drain} and its gate on {gate}")


def preamble(env, title):
    """Title, corner, cells and the levels above them, in the same order for every deck."""
    lines = [f"* {title}", f".include {env['header']}", rscale_override(env["header"], env["rscale"]).rstrip(),
             f".include {env['netlist']}"]
    lines += [f".include {path}" for path in level_files(env["netlist"])]
    return "\n".join(line for line in lines if line) + "\n"


def mode_source(vdd, gsm=False):
    """Static level on the mode pin, high for the GSM bandwidth."""
    return f"vgsm gsm 0 {vdd if gsm else 0}"


def surroundings(env, drive="quiet", gsm=False):
    """Supply, reference, driver and load around the channel; drive is quiet, ac, or a tone source."""
    vdd = env["vdd"]
    lines = [
        "* Supply and reference",
        f"vsup vdd 0 {vdd}",
        f"vvref vref_src 0 {VREF}",
        f"rvref vref_src vref {env['vref_ohms']} noisy=0",
        "* Driver, 100 ohm a side",
        f"vcmin cm_src 0 {VCM_IN}",
    ]
    if drive == "quiet":
        lines += ["vinp inp_src cm_src 0", "vinn inn_src cm_src 0"]
    else:
        source = "dc 0 ac 1" if drive == "ac" else drive
        lines += [f"vin vin 0 {source}", "einp inp_src cm_src vin 0 0.5", "einn inn_src cm_src vin 0 -0.5"]
    lines += [
        "rinp inp_src inp 100 noisy=0",
        "rinn inn_src inn 100 noisy=0",
        "* Next stage",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "rload outp outn 50k noisy=0",
        "* Mode pin",
        mode_source(vdd, gsm),
        "* Channel",
        f"xdut {top_ports()} lakro_top",
    ]
    return "\n".join(lines) + "\n"


def top_ports():
    """Nodes of lakro_top in its port order, the supply's return at ground."""
    return "vdd 0 inp inn outp outn vref vcm " + " ".join(LOGIC_LINES) + " dec gsm"


def held_logic(vdd, levels):
    """DC sources on the logic lines, for decks without the search."""
    return "* Logic lines held\n" + "".join(f"v{name} {name} 0 {vdd * levels[name]}\n" for name in LOGIC_LINES)


def code_levels(code, **others):
    """Logic levels with the code on the banks and plate B at vcm; others override any line."""
    levels = {f"l_c{bit}": (code >> bit) & 1 for bit in range(5)}
    plates = {f"l_plate{index}": int(index == PLATE_VCM) for index in range(7)}
    return {"l_rst": 0, "l_int": 0, "l_chop": 0, "l_strobe": 0, "l_calen": 0} | levels | plates | others


def run_ngspice(folder, deck_name, text, minutes=20):
    """Run one deck in the folder; any error line or a non-zero exit stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    print(f"running {deck_name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / (Path(deck_name).stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|redefinition of", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck_name} failed (exit {done.returncode}): {'; '.join(bad[:3]) or log[-500:]}")
    return log


def run_decks(folder, decks):
    """Run decks in the folder one after another, each with the folder's own start-up file.

    signoff gives a bench one core, so the decks never run side by side. Returns whether each
    deck ran cleanly, and leaves its log beside it.
    """

    def one(deck):
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        log = done.stdout + done.stderr
        (folder / (Path(deck).stem + ".log")).write_text(log)
        print(f"{deck} finished with code {done.returncode}", flush=True)
        return done.returncode == 0 and not re.search(r"^\s*error|singular|timestep too small|no such vector|redefinition of", log, re.I | re.M)

    return {deck: one(deck) for deck in decks}


def printed(log, name):
    """A value that the deck printed as 'name = number'."""
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise BenchError(f"the deck printed no value of {name}")
    return float(match[1])


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main_guard(function):
    try:
        function()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
