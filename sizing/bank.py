"""Code range of the capacitor bank from the kit's passive parameters"""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
UNIT = 7.76
FIXED = 28
NOMINAL_CODE = 12
CODES = 31
TNOM = 30.0
UNIT_RESISTOR = (2.0, 5.064)
HEAD = 345.8312

# Conditions: name, resistor corner, capacitor corner, temperature, resistor scale
CONDITIONS = [
    ("res high, cap high, 85 C", "high", "high", 85, 1.0),
    ("slow_cold (res high, cap high, -40 C)", "high", "high", -40, 1.0),
    ("typical, resistors scaled by 1.2", "nom", "nom", 27, 1.2),
    ("typical", "nom", "nom", 27, 1.0),
    ("typical, resistors scaled by 0.8", "nom", "nom", 27, 0.8),
    ("fast_hot (res low, cap low, 85 C)", "low", "low", 85, 1.0),
    ("res low, cap low, -40 C", "low", "low", -40, 1.0),
]


def parameter(path, name):
    """The corner value of one .param line, with corner_factor = 1 and no Monte Carlo term."""
    text = path.read_text()
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    if not found:
        sys.exit(f"bank: {name} not found in {path}")
    return float(eval(found[1], {"corner_factor": 1.0}))


def temperature_coefficients():
    text = (KIT / "models_resistors.spice").read_text()
    values = {}
    for order in ("tc1", "tc2"):
        found = re.search(rf"{order}sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text)
        if not found:
            sys.exit(f"bank: {order} of res_high_po not found in models_resistors.spice")
        values[order] = float(found[1])
    return values["tc1"], values["tc2"]


def passives(res, cap):
    sheet = parameter(KIT / f"parameters_res_{res}.spice", "sw_sky130_fd_pr__res_high_po_rs")
    head = parameter(KIT / f"parameters_res_{res}.spice", "sw_poly_head_res")
    area = parameter(KIT / f"parameters_cap_{cap}.spice", "sw_cap_mim_ca")
    edge = parameter(KIT / f"parameters_cap_{cap}.spice", "sw_cap_mim_dw") * 1e6
    return sheet, head, area, edge


def main():
    tc1, tc2 = temperature_coefficients()
    print(f"bank: res_high_po tc1 = {tc1 * 1e6:.0f} ppm/K, tc2 = {tc2 * 1e6:.2f} ppm/K2 from {TNOM:.0f} C")

    # Resistor and unit capacitor of one condition
    def sheet_rc(res, cap, temp, scale):
        sheet, head, area, edge = passives(res, cap)
        drift = 1 + tc1 * (temp - TNOM) + tc2 * (temp - TNOM) ** 2
        width, length = UNIT_RESISTOR
        body = sheet * drift * (length + 0.247) / (width - 0.001)
        heads = HEAD * head / (width + 0.1558)
        unit_cap = area * (UNIT + edge) ** 2
        return scale * sheet * drift * unit_cap, scale * (body + heads) * unit_cap, sheet, area * 1e15, edge

    reference_sheet, reference_unit, *_ = sheet_rc("nom", "nom", 27, 1.0)
    _, _, area, edge = passives("nom", "nom")
    print(f"bank: Cu = {area * (UNIT + edge) ** 2 * 1e15:.1f} fF, C(code) = ({FIXED} + code) Cu, nominal code {NOMINAL_CODE}")
    print(f"bank: the unit resistor column adds the heads of one lakro_runit (w {UNIT_RESISTOR[0]}, l {UNIT_RESISTOR[1]}), "
          "whose model has no temperature coefficient")
    print()
    header = f"{'Condition':40s} {'Rs':>5s} {'ca':>5s} {'dw':>6s} {'RC (sheet)':>10s} {'code':>6s} {'RC (unit)':>10s} {'code':>6s}"
    print(header)
    print("-" * len(header))
    worst = []
    for name, res, cap, temp, scale in CONDITIONS:
        sheet_product, unit_product, sheet, area, edge = sheet_rc(res, cap, temp, scale)
        relative = sheet_product / reference_sheet
        relative_unit = unit_product / reference_unit
        code = (FIXED + NOMINAL_CODE) / relative - FIXED
        code_unit = (FIXED + NOMINAL_CODE) / relative_unit - FIXED
        worst += [code, code_unit]
        print(f"{name:40s} {sheet:5.0f} {area:5.2f} {edge:6.3f} {relative:10.3f} {code:6.1f} {relative_unit:10.3f} {code_unit:6.1f}")

    # Range left at both ends
    low, high = FIXED / (FIXED + NOMINAL_CODE), (FIXED + CODES) / (FIXED + NOMINAL_CODE)
    print()
    print(f"bank: C(code) spans {low:.3f} to {high:.3f} of nominal")
    print(f"bank: margin {min(worst):.1f} codes at the low end and {CODES - max(worst):.1f} codes at the high end")
    if min(worst) < 0 or max(worst) > CODES:
        sys.exit("bank: a condition needs a code outside 0 to 31")


if __name__ == "__main__":
    main()
