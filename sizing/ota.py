"""OTA sizing from the gm/ID tables"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuit" / "lakro_ota.spice"
UNIT = 10e-6
KT4 = 4 * 1.380649e-23 * 300.15

# Branch currents in PMOS units of 10 uA
TAIL_UNITS = 28
OUTPUT_UNITS = 25
CMFB_UNITS = 8
PAIR = TAIL_UNITS * UNIT / 2
INJECTION = CMFB_UNITS * UNIT / 4

# Devices: instance, table, length, gm/ID, drain current, fingers, reason
DEVICES = [
    ("xmb", "pfet_01v8_lvt", 1.0, 9, UNIT, 1, "mirror unit at ibias"),
    ("xm1p", "pfet_01v8_lvt", 0.75, 12.5, PAIR, 32, "input pair, noise and 1/f area"),
    ("xm3p", "nfet_01v8_lvt", 1.0, 8, PAIR + INJECTION, 15, "loads, pair plus half the injection"),
    ("xmnb", "nfet_01v8_lvt", 1.0, 8, CMFB_UNITS * UNIT / 2, 4, "load diode on the sense side"),
    ("xm5p", "nfet_01v8_lvt", 0.5, 14, OUTPUT_UNITS * UNIT, 8, "output stage, Vdsat below 0.15 V"),
    ("xmcs", "pfet_01v8_lvt", 1.0, 7, CMFB_UNITS * UNIT / 2, 2, "CMFB sense side, high Vsg"),
    ("xmcp", "pfet_01v8_lvt", 1.0, 7, INJECTION, 1, "CMFB vcm side, one half"),
]

# Loop targets
UNITY_TARGET = 200e6
MILLER = 1.2e-12

# Bias line current at each corner against tt, from the bias block (slow_cold 6.87, tt 9.84,
# fast_hot 13.78 uA), and the share that the filter OTAs get in GSM
CORNER_BIAS = {"slow_cold": 6.87 / 9.84, "tt": 1.0, "fast_hot": 13.78 / 9.84}
GSM_SHARE = 0.25

# res_high_po at w = 2: heads and sheet as in the bias sizing, and the drawn lengths
SHEET, HEAD, RES_WIDTH = 325.0, 345.8, 2.0
NULLING_LENGTH, SEGMENT_LENGTH = 2.5, 5.3
ZERO_MARGIN = 1.4

# Segment switch, nfet_01v8_lvt at the first-stage output's level of about 0.55 V
SWITCH_LENGTH, SWITCH_WIDTH, SWITCH_LEVEL = 0.15, 20.0, 0.55


def netlist_widths():
    if not NETLIST.exists():
        return {}
    widths = {}
    for line in NETLIST.read_text().splitlines():
        found = re.match(r"^(x\w+)\s.*\bw=([\d.]+)", line)
        if found:
            widths[found[1]] = float(found[2])
    return widths


def resistance(length, width=RES_WIDTH):
    return HEAD / (width + 0.156) + SHEET * (length + 0.247) / width


def gm_id_at_density(table, length, density):
    """gm/ID that a current density (A/um) gives, from strong to weak inversion."""
    points = []
    for gm_id in np.arange(4.0, 30.0, 0.1):
        try:
            points.append((table.at(length, gm_id)["id_w"], gm_id))
        except ValueError:
            break
    densities, ratios = zip(*sorted(points))
    return float(np.interp(np.log(density), np.log(densities), ratios))


def switch_ohms(table, length, width, vgs):
    """Upper bound of the on-resistance: 1/gm in saturation at the same Vgs, which velocity
    saturation keeps below the triode conductance."""
    k = table._column(length)
    gm = np.interp(vgs, table.vgs, table.data["gm"][:, k]) / table.width * width
    return 1 / gm


def gsm_nulling(width_output):
    """The second nulling segment: the zero stays in the LHP at a quarter current at every corner."""
    table = gmid.Table("nfet_01v8_lvt")
    first, segment = resistance(NULLING_LENGTH), resistance(SEGMENT_LENGTH)
    print()
    print(f"ota: nulling resistor {first:.0f} ohm (l={NULLING_LENGTH}), GSM segment {segment:.0f} ohm "
          f"(l={SEGMENT_LENGTH}), {first + segment:.0f} ohm in GSM")
    print(f"{'corner':10s} {'mode':6s} {'I uA':>6s} {'gm/ID':>6s} {'1/gm5':>6s} {'Rz':>6s} {'Rz gm5':>6s}")
    worst = float("inf")
    for corner, scale in CORNER_BIAS.items():
        for mode, share in (("wcdma", 1.0), ("gsm", GSM_SHARE)):
            current = OUTPUT_UNITS * UNIT * scale * share
            gm_id = gm_id_at_density(table, 0.5, current / width_output)
            inverse = 1 / (gm_id * current)
            total = first + (segment if mode == "gsm" else 0.0)
            worst = min(worst, total / inverse)
            print(f"{corner:10s} {mode:6s} {current * 1e6:6.1f} {gm_id:6.1f} {inverse:6.0f} {total:6.0f} {total / inverse:6.2f}")
    verdict = "holds" if worst >= ZERO_MARGIN else "misses"
    print(f"ota: least Rz gm5 {worst:.2f}, {verdict} the {ZERO_MARGIN} that keeps the zero well in the LHP "
          "(the tables are at 27 C, and the cold corner's higher gm/ID only lowers 1/gm5)")
    vgs = 1.62 - SWITCH_LEVEL
    ohms = switch_ohms(table, SWITCH_LENGTH, SWITCH_WIDTH, vgs)
    print(f"ota: segment switch nfet_01v8_lvt W={SWITCH_WIDTH:g} L={SWITCH_LENGTH}: at most {ohms:.0f} ohm "
          f"with Vgs {vgs:.2f} V at 1.62 V, {ohms / segment * 100:.0f}% of the segment it shorts")


def main():
    used = netlist_widths()
    print(f"ota: PMOS unit {UNIT * 1e6:.0f} uA, tail {TAIL_UNITS}, output stage {OUTPUT_UNITS} per side, CMFB {CMFB_UNITS}")
    print(f"ota: pair {PAIR * 1e6:.0f} uA per side, injection {INJECTION * 1e6:.0f} uA per side")
    total = (1 + TAIL_UNITS + 2 * OUTPUT_UNITS + CMFB_UNITS) * UNIT
    print(f"ota: supply current {total * 1e3:.2f} mA before mirror errors")
    print()
    header = f"{'device':6s} {'L':>5s} {'gm/ID':>5s} {'I uA':>6s} {'W':>7s} {'W used':>7s} {'Vgs':>6s} {'Vdsat':>6s} {'gm mS':>6s} {'gm/gds':>6s}  reason"
    print(header)
    print("-" * len(header))
    points = {}
    for name, device, length, gm_id, current, fingers, reason in DEVICES:
        table = gmid.Table(device)
        point = table.at(length, gm_id)
        width = table.width_for(length, gm_id, current)
        width = round(width / fingers, 2) * fingers
        points[name] = dict(point, gm=gm_id * current)
        print(f"{name:6s} {length:5.2f} {gm_id:5.1f} {current * 1e6:6.1f} {width:7.1f} {used.get(name, float('nan')):7.1f} "
              f"{point['vgs']:6.3f} {point['vdsat']:6.3f} {gm_id * current * 1e3:6.2f} {point['gm_gds']:6.0f}  {reason}")

    # Compensation and white noise
    gm1, gm3, gm5 = points["xm1p"]["gm"], points["xm3p"]["gm"], points["xm5p"]["gm"]
    miller = gm1 / (2 * math.pi * UNITY_TARGET)
    print()
    print(f"ota: Cc for {UNITY_TARGET / 1e6:.0f} MHz open-loop unity is {miller * 1e12:.2f} pF, "
          f"{MILLER * 1e12:.1f} pF is used because the input capacitance lowers the feedback factor")
    print(f"ota: nulling resistor about 2/gm5 = {2 / gm5:.0f} ohm")
    noise = math.sqrt(2 * KT4 / gm1 * (1 + gm3 / gm1))
    print(f"ota: white input noise with gamma 1 is {noise * 1e9:.2f} nV/rtHz")
    gain = points["xm1p"]["gm_gds"] / 2 * points["xm5p"]["gm_gds"] / 2
    print(f"ota: DC gain estimate {20 * math.log10(gain):.0f} dB with equal conductances in each stage")

    # GSM nulling segment
    gsm_nulling(used.get("xm5p", 72.0))


if __name__ == "__main__":
    main()
