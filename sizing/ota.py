"""OTA sizing from the gm/ID tables"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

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


def netlist_widths():
    if not NETLIST.exists():
        return {}
    widths = {}
    for line in NETLIST.read_text().splitlines():
        found = re.match(r"^(x\w+)\s.*\bw=([\d.]+)", line)
        if found:
            widths[found[1]] = float(found[2])
    return widths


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


if __name__ == "__main__":
    main()
