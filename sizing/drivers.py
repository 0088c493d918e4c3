"""Driver output stage sizing"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

VDD = 1.8
LENGTH = 0.15
SELF_LOAD = 30e-15

# Edge aims leave margin for slow_cold below 150 ps and 1 ns
PHASE_EDGE = 100e-12
CODE_EDGE = 0.6e-9

# Load of each line in F
PHASE = {"rep_rst": 60e-15, "rep_int": 60e-15, "chop": 80e-15, "strobe": 40e-15, "cal_en": 20e-15,
         "plate": 30e-15, "plateb": 60e-15}
CODE = {"d0": 0.16e-12, "d1": 0.22e-12, "d2": 0.35e-12, "d3": 0.60e-12, "d4": 1.10e-12}

# Output stage NMOS widths in circuit/lakro_drivers.spice
CHOSEN = {"rep_rst": 6, "rep_int": 6, "chop": 6, "strobe": 6, "cal_en": 6, "plate": 2, "plateb": 4,
          "d0": 2, "d1": 2.5, "d2": 4, "d3": 6, "d4": 12}


def on_current(device):
    """Drain current per um of width at Vgs = vdd, from the table's shortest length."""
    table = gmid.Table(device)
    column = int(np.argmin(np.abs(table.lengths - LENGTH)))
    row = int(np.argmin(np.abs(table.vgs - VDD)))
    return float(table.data["id"][row, column] / table.width)


def main():
    nmos, pmos = on_current("nfet_01v8"), on_current("pfet_01v8")
    print(f"on current at Vgs {VDD} V, L {LENGTH}: nfet_01v8 {nmos * 1e6:.0f} uA/um, "
          f"pfet_01v8 {pmos * 1e6:.0f} uA/um, ratio {nmos / pmos:.2f}")
    print("P/N width ratio: 2.6 on the phase lines and 3 on the code lines, from the rise and fall "
          "delays of a transient at tt and slow_cold (the on-current ratio overstates the PMOS need)")

    # Size each output stage for its 10-90% edge with the average current near 0.6 of the on current
    for group, loads, edge in (("phase", PHASE, PHASE_EDGE), ("code", CODE, CODE_EDGE)):
        for line, load in loads.items():
            width = (load + SELF_LOAD) * 0.8 * VDD / (edge * 0.6 * nmos)
            print(f"{group} line {line}: load {load * 1e15:.0f} fF, edge aim {edge * 1e12:.0f} ps, "
                  f"nfet W {width:.1f} um estimated, {CHOSEN[line]} um chosen")

    print("phase lines: pass gate and inverter split, then stages of 1, 2.5 and 6 um NMOS with "
          "cross-coupled keepers of a quarter strength after the first two")
    print("plate selects: two inverters, plateb from the first and plate from the second")


if __name__ == "__main__":
    main()
