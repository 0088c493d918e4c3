"""gm/ID tables from ngspice sweeps at the typical corner"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
}
WIDTH = 5.0
VDS = 0.6
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")


def deck(device, polarity, lengths, vds=VDS):
    """One deck that sweeps Vgs for every length at once."""
    sign = 1 if polarity == "n" else -1
    lines = [f"* gm/ID sweep of {device}", f".lib {LIB} tt", ".temp 27"]
    lines.append(f"vgs g 0 0")
    lines.append(f"vds d 0 {sign * vds}")
    for index, length in enumerate(lengths):
        area = WIDTH * 0.29
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area:.3f} as={area:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}")
    saves = [f"@m.xm{i}.msky130_fd_pr__{device}[{q}]" for i in range(len(lengths)) for q in QUANTITIES]
    lines += [".control", "save v(g) " + " ".join(saves), f"dc vgs 0 {sign * 1.8} {sign * 0.01}",
              "wrdata sweep.txt v(g) " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build(device):
    """Run the sweep of one device and keep its table."""
    polarity, lengths = DEVICES[device]
    folder = TABLES / device
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(device, polarity, lengths))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or not (folder / "sweep.txt").exists():
        sys.exit(f"ngspice failed on {device}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(folder / "sweep.txt")
    vgs = np.abs(data[:, 1])
    columns = data[:, 3::2].reshape(len(vgs), len(lengths), len(QUANTITIES))
    table = {q: np.abs(columns[:, :, k]) for k, q in enumerate(QUANTITIES)}
    np.savez(TABLES / f"{device}.npz", vgs=vgs, lengths=np.array(lengths), width=WIDTH, **table)
    print(f"gm/ID table of {device}: {len(lengths)} lengths, {len(vgs)} points")


class Table:
    """Look-ups in one device's table, by length and gm/ID."""

    def __init__(self, device):
        path = TABLES / f"{device}.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
        data = np.load(path)
        self.device = device
        self.vgs, self.lengths, self.width = data["vgs"], data["lengths"], float(data["width"])
        self.data = {q: data[q] for q in QUANTITIES}

    def _column(self, length):
        index = int(np.argmin(np.abs(self.lengths - length)))
        if abs(self.lengths[index] - length) > 1e-6:
            raise ValueError(f"{self.device}: length {length} is not in the table {list(self.lengths)}")
        return index

    def at(self, length, gm_id):
        """Vgs, current density (A/um), gm/gds, fT and Vdsat at one gm/ID (strong to weak inversion)."""
        k = self._column(length)
        id_ = self.data["id"][:, k]
        ratio = self.data["gm"][:, k] / np.maximum(id_, 1e-15)
        peak = int(np.argmax(np.where(id_ > 1e-12, ratio, 0)))
        if gm_id > ratio[peak]:
            raise ValueError(f"{self.device} L={length}: gm/ID {gm_id} is above the peak of {ratio[peak]:.1f}")
        usable = np.arange(len(ratio)) >= peak
        order = np.argsort(ratio[usable])
        pick = lambda q: float(np.interp(gm_id, ratio[usable][order], q[usable][order]))
        return {
            "vgs": pick(self.vgs),
            "id_w": pick(id_ / self.width),
            "gm_gds": pick(self.data["gm"][:, k] / np.maximum(self.data["gds"][:, k], 1e-15)),
            "ft": pick(self.data["gm"][:, k] / (2 * np.pi * np.maximum(self.data["cgg"][:, k], 1e-21))),
            "vth": pick(self.data["vth"][:, k]),
            "vdsat": pick(self.data["vdsat"][:, k]),
        }

    def width_for(self, length, gm_id, current):
        """Width in um that carries the current at that gm/ID."""
        return current / self.at(length, gm_id)["id_w"]


def main(argv):
    for device in argv or DEVICES:
        build(device)
    for device in argv or DEVICES:
        table = Table(device)
        point = table.at(table.lengths[2], 12)
        print(f"{device} L={table.lengths[2]}: gm/ID 12 at Vgs {point['vgs']:.3f} V, "
              f"{point['id_w'] * 1e6:.2f} uA/um, gm/gds {point['gm_gds']:.0f}, fT {point['ft'] / 1e9:.2f} GHz")


if __name__ == "__main__":
    main(sys.argv[1:])
