"""Comparator and ladder sizing"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
PERIOD = 1 / 26e6
VREF = 1.2
VREF_SOURCE = 100.0
# The taps put the replica's decision at vcm +-0.25 V, the filter's own swing at 1 Vppd, because at
# +-0.30 V the replica's output stage came within 24 mV of triode at fast_hot.
TAP_HIGH, TAP_LOW = 0.75, 0.25
LADDER_CURRENT = 50e-6
REPLICA_RESISTOR = 7.6e3
OFFSET_3SIGMA = 5e-3
RESISTOR_WIDTH = 1.41


def kit_resistor():
    """Sheet and head resistance of res_high_po from the kit's own model."""
    models = (KIT / "continuous/models_resistors.spice").read_text()
    parameters = (KIT / "continuous/parameters_res_nom.spice").read_text()
    sheet = float(re.search(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{([0-9.]+)", parameters).group(1))
    block = models[models.index(".subckt  sky130_fd_pr__res_high_po "):]
    head = float(re.search(r"rhead_ps\s*=\s*([0-9.]+)", block).group(1))
    length_extra = float(re.search(r"leff\s*=\s*\{l\+([0-9.]+)\}", block).group(1))
    head_width_extra = float(re.search(r"w\s*=\s*\{weff\+([0-9.]+)\}", block).group(1))
    return sheet, head, length_extra, head_width_extra


def kit_mismatch(device):
    """Threshold mismatch coefficient of one device in V um, from the kit's mismatch models."""
    text = (KIT / "continuous/models_global.spice").read_text()
    return float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text).group(1))


def kit_resistor_mismatch():
    """Relative mismatch of res_high_po times sqrt(area in um2), from the kit's mismatch models."""
    text = (KIT / "continuous/models_global.spice").read_text()
    return float(re.search(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([0-9.eE+-]+)", text).group(1))


def poly_capacitance():
    """Poly-to-substrate capacitance per um2 that the kit puts at both ends of a poly resistor."""
    models = (KIT / "continuous/models_capacitors.spice").read_text()
    return float(re.search(r"crpf_precision\s*=\s*([0-9.eE+-]+)", models).group(1)) * 1e-12


def resistor_length(resistance, width=RESISTOR_WIDTH):
    """Drawn length in um for a res_high_po of this width, one head included as the kit models it."""
    sheet, head, length_extra, head_width_extra = kit_resistor()
    width_effective = width - 0.001
    body = resistance - head / (width_effective + head_width_extra)
    return round(body * width_effective / sheet - length_extra, 2)


def main():
    sheet, head, _, head_width_extra = kit_resistor()
    print(f"res_high_po from the kit: {sheet:.1f} ohm/sq, head {head / (RESISTOR_WIDTH + head_width_extra):.0f} ohm "
          f"at w = {RESISTOR_WIDTH} um")

    # Input pair area against the kit's mismatch
    # The kit draws each device on its own, so the pair's difference has sqrt(2) times its sigma.
    pfet = gmid.Table("pfet_01v8_lvt")
    pair_avt = math.sqrt(2) * kit_mismatch("pfet_01v8_lvt")
    area_min = (3 * pair_avt / OFFSET_3SIGMA) ** 2
    length, fingers, finger_width = 0.5, 4, 6.0
    width = fingers * finger_width
    sigma = pair_avt / math.sqrt(width * length)
    print(f"input pair: kit mismatch {pair_avt * 1e3:.1f} mV um for the pair, {area_min:.0f} um2 needed for "
          f"3 sigma of {OFFSET_3SIGMA * 1e3:.0f} mV")
    print(f"  chosen {width:g}/{length:g} um ({width * length:.1f} um2) for the sum settling: sigma "
          f"{sigma * 1e3:.1f} mV, 3 sigma {3 * sigma * 1e3:.1f} mV, which misses the target")

    # Offset as a relative threshold error and in code steps at the replica
    # The sums halve the residue, so the pair's offset moves the threshold by twice its value. Both
    # passes then read (28 + t) / (1 +- k) - 28, and their mean sits (28 + t) k^2 / (1 - k^2) high.
    # The fractional shifts scale by 1 / (1 +- k) as well, which moves the sum by at most 3 k / (1 - k).
    threshold = TAP_HIGH - TAP_LOW
    relative = 2 * 3 * sigma / threshold
    print(f"  3 sigma threshold error k = {relative * 100:.2f}% of {threshold:.2f} V, {relative * 29.6:.2f} to "
          f"{relative * 55.6:.2f} code steps over needed codes 1.6 to 27.6")
    for top in (27.6, 29.0):
        bias = (28 + top) * relative ** 2 / (1 - relative ** 2)
        bound = 5 / 8 + 3 / 8 * relative / (1 - relative) + bias
        print(f"  bias of the two-pass mean at needed code {top:g}: {bias:.3f} step, worst |code - needed| below "
              f"{bound:.3f} step")

    # Gate load on each resistive sum
    point = pfet.at(length, 10)
    gate_per_um = 10 * point["id_w"] / (2 * math.pi * point["ft"])
    gate = gate_per_um * width
    print(f"input pair gate capacitance about {gate * 1e15:.0f} fF at gm/ID 10 (Vsg {point['vgs']:.2f} V)")

    # Sum resistors: the widest and largest that settle behind the replica's ramp
    # Each sum node sees the pair, the wire and half the poly capacitance of its two resistors. The
    # sums lag the ramp by tau, and what is left of that lag at the strobe, half a period later,
    # must stay under 0.5 mV of the 0.6 V threshold.
    wire = 5e-15
    slope = (TAP_HIGH - TAP_LOW) / PERIOD
    choice = None
    for sum_width in (1.41, 1.0, 0.69):
        for candidate in (100e3, 75e3, 50e3):
            length_sum = resistor_length(candidate, sum_width)
            poly = poly_capacitance() * sum_width * (length_sum + 2.08)
            tau = candidate / 2 * (gate + wire + poly)
            lag = tau * slope * math.exp(-PERIOD / 2 / tau)
            if lag <= 0.5e-3:
                choice = (sum_width, candidate, length_sum, poly, tau, lag)
                break
            print(f"  {candidate / 1e3:.0f} kohm at w = {sum_width}: tau {tau * 1e9:.1f} ns leaves "
                  f"{lag * 1e3:.2f} mV at the strobe")
        if choice:
            break
    if choice is None:
        sys.exit("no sum resistor settles in time")
    sum_width, sum_resistor, length_sum, poly, tau, lag = choice
    mismatch = kit_resistor_mismatch() / math.sqrt(sum_width * length_sum)
    print(f"sum resistors: {sum_resistor / 1e3:.0f} kohm, drawn w = {sum_width} l = {length_sum:.2f} um, "
          f"{poly * 1e15:.0f} fF of poly per sum node, tau {tau * 1e9:.1f} ns, {lag * 1e3:.2f} mV left at "
          f"the strobe, mismatch {mismatch * 100:.2f}% per resistor")

    # Ladder under its load at the strobe: 2 R_rep and the comparator path between the taps
    source_drop = VREF_SOURCE * LADDER_CURRENT
    top = (VREF - source_drop - TAP_HIGH) / LADDER_CURRENT
    bottom = TAP_LOW / LADDER_CURRENT
    # Both sum pairs hang on each tap, so each tap carries (tap - VCM) / R_sum in every phase.
    replica_current = (TAP_HIGH - TAP_LOW) / (2 * REPLICA_RESISTOR)
    comparator_current = (TAP_HIGH - (TAP_HIGH + TAP_LOW) / 2) / sum_resistor
    middle = (TAP_HIGH - TAP_LOW) / (LADDER_CURRENT - replica_current - comparator_current)
    print(f"ladder: replica draws {replica_current * 1e6:.1f} uA, comparator {comparator_current * 1e6:.1f} uA, "
          f"string middle {(LADDER_CURRENT - replica_current - comparator_current) * 1e6:.1f} uA")
    # Split each middle half in four, so plate B's levels are exact eighths of the threshold
    for name, value in (("top", top), ("middle quarter", middle / 8), ("bottom", bottom)):
        print(f"  {name}: {value / 1e3:.2f} kohm, drawn w = {RESISTOR_WIDTH} l = {resistor_length(value):.2f} um")

    # Decoupling of vcm
    side = 45.0
    print(f"vcm decoupling: cap_mim_m3_1 {side:g} x {side:g} um, about {2e-15 * (side - 0.15) ** 2 * 1e12:.1f} pF")


if __name__ == "__main__":
    main()
