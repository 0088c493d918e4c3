"""Beta-multiplier bias sizing"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

REFERENCE = 10e-6
RATIO = 4
SHEET = 325.0
HEAD = 345.8
RES_WIDTH = 1.41
OUTPUTS = ("ib1", "ib2", "ib3", "ib4", "ibr")

# Filter lines at a quarter in GSM: four equal fingers, each on a source switch
FINGERS = 4
SWITCH_WIDTH, SWITCH_LENGTH = 1.0, 0.15
FAST_HOT = 13.78 / 9.84

# Shrink the Vgs difference because the wide device's source sits above vss and its
# threshold rises with body effect; the factor comes from the tt operating point.
BODY_FACTOR = 0.83
TRIMMED_LENGTH = 27.6


def vgs_at_density(table, length, density):
    """Vgs that carries a current density (A/um) at one length."""
    points = [(table.at(length, g)["id_w"], table.at(length, g)["vgs"]) for g in np.arange(4.0, 24.0, 0.25)
              if _below_peak(table, length, g)]
    densities, voltages = zip(*sorted(points))
    return float(np.interp(np.log(density), np.log(densities), voltages))


def _below_peak(table, length, gm_id):
    try:
        table.at(length, gm_id)
        return True
    except ValueError:
        return False


def fingers(width, most=6.0):
    """Finger count that keeps each finger at or below the given width."""
    return max(1, int(np.ceil(width / most)))


def main():
    nfet = gmid.Table("nfet_01v8")
    pfet = gmid.Table("pfet_01v8_lvt")
    print(f"reference current {REFERENCE * 1e6:.1f} uA, wide-to-narrow ratio {RATIO}")

    # Core NMOS pair in moderate inversion
    core_length, core_gm_id = 2.0, 15.0
    narrow = nfet.width_for(core_length, core_gm_id, REFERENCE)
    narrow = round(narrow)
    wide = RATIO * narrow
    vgs_narrow = vgs_at_density(nfet, core_length, REFERENCE / narrow)
    vgs_wide = vgs_at_density(nfet, core_length, REFERENCE / wide)
    print(f"core nfet L={core_length}: narrow W={narrow} (Vgs {vgs_narrow:.3f} V), "
          f"wide W={wide} (Vgs {vgs_wide:.3f} V)")

    # Resistor from the Vgs difference
    drop = vgs_narrow - vgs_wide
    resistance = drop * BODY_FACTOR / REFERENCE
    length = (resistance - HEAD / (RES_WIDTH + 0.156)) * RES_WIDTH / SHEET - 0.247
    print(f"resistor: drop {drop * 1e3:.1f} mV, {drop * BODY_FACTOR * 1e3:.1f} mV with body effect, "
          f"{resistance / 1e3:.2f} kohm, res_high_po w={RES_WIDTH} l={length:.1f} "
          f"(l={TRIMMED_LENGTH} after the tt operating point)")

    # PMOS mirror, long for output resistance
    mirror_length, mirror_gm_id = 4.0, 8.0
    pwidth = round(pfet.width_for(mirror_length, mirror_gm_id, REFERENCE))
    point = pfet.at(mirror_length, mirror_gm_id)
    print(f"pmos mirror pfet_01v8_lvt L={mirror_length}: W={pwidth} nf={fingers(pwidth, 10)} "
          f"(Vsg {point['vgs']:.3f} V, Vdsat {point['vdsat']:.3f} V)")

    # Output mirrors in strong inversion for matching
    out_length, out_gm_id = 4.0, 8.0
    nwidth = round(nfet.width_for(out_length, out_gm_id, REFERENCE), 1)
    point = nfet.at(out_length, out_gm_id)
    print(f"output mirror nfet_01v8 L={out_length}: W={nwidth} (Vgs {point['vgs']:.3f} V, "
          f"Vdsat {point['vdsat']:.3f} V, gm/gds {point['gm_gds']:.0f}) on {', '.join(OUTPUTS)}")

    # Fingers and their source switches; the reference diode and the replica line get the same,
    # because a 1.4 um finger sits off the 5.6 um device's threshold by its narrow width
    finger = round(nwidth / FINGERS, 2)
    k = nfet._column(SWITCH_LENGTH)
    gm = np.interp(1.62, nfet.vgs, nfet.data["gm"][:, k]) / nfet.width * SWITCH_WIDTH
    current = REFERENCE / FINGERS * FAST_HOT
    drop = current / gm
    print(f"line fingers: {FINGERS} of W={finger} L={out_length}, {FINGERS - 1} off in GSM; source switch "
          f"nfet_01v8 W={SWITCH_WIDTH:g} L={SWITCH_LENGTH} drops at most {drop * 1e3:.2f} mV at "
          f"{current * 1e6:.2f} uA (fast_hot, 1/gm in saturation as the bound), the same in every finger")

    # Diode at the OTA end of each line
    diode_width, diode_length = 10.0, 1.0
    density = REFERENCE / diode_width
    print(f"OTA ibias diode pfet_01v8_lvt W={diode_width} L={diode_length}: "
          f"Vsg {vgs_at_density(pfet, diode_length, density):.3f} V at {REFERENCE * 1e6:.0f} uA")

    # Slew boost detector on the replica line, a fifth of the OTA diode
    detector = diode_width / 5
    trip = REFERENCE * (0.42 / 3) / (nwidth / out_length)
    print(f"replica boost: detector pfet_01v8_lvt W={detector:g} L={diode_length} carries "
          f"{REFERENCE * detector / diode_width * 1e6:.1f} uA at the working level, trip current "
          f"{trip * 1e6:.2f} uA (nfet_01v8 W=0.42 L=3 off the output mirror gate)")

if __name__ == "__main__":
    main()
