"""Leapfrog synthesis, unit resistors and predistortion"""

import argparse
import itertools
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

F_CORNER = 2.0e6
WC = 2 * np.pi * F_CORNER
T_CLK = 1 / 26e6
CU = 125e-15
C_NOMINAL = 40 * CU                     # bank at code 12
C_POLE = 12 * C_NOMINAL                 # pole bank, every unit repeated 12 times
R_SOURCE = 100.0                        # driver's own resistance, counted in the pole
R_IN1 = 2.8e3                           # pole into integrator 1
D4 = np.array([1, np.sqrt(5), 3, np.sqrt(5), 1])
K1, K4 = 1.0, 0.2
UNIT_WIDTH = 2.0

# coefficient a_ij of x_j in t_i s x_i (u is index 4)
COUPLINGS = {(0, 4): "g", (0, 0): -K1, (0, 1): -1.0, (1, 0): 1.0, (1, 2): -1.0,
             (2, 1): 1.0, (2, 3): -1.0, (3, 2): 1.0, (3, 3): -K4}
NAMES = {(0, 4): "r1in", (0, 0): "r11", (0, 1): "r12", (1, 0): "r21", (1, 2): "r23",
         (2, 1): "r32", (2, 3): "r34", (3, 2): "r43", (3, 3): "r44"}


def state_matrix(t, k1=K1, k4=K4):
    t1, t2, t3, t4 = t
    return np.array([[-k1 / t1, -1 / t1, 0, 0], [1 / t2, 0, -1 / t2, 0],
                     [0, 1 / t3, 0, -1 / t3], [0, 0, 1 / t4, -k4 / t4]])


def leapfrog_times(start=(0.493, 1.200, 2.105, 0.963)):
    """Integrator time constants (units of 1/wc) whose ladder realises D4, by Newton steps."""
    t = np.array(start, float)
    for _ in range(40):
        error = np.poly(state_matrix(t))[1:] - D4[1:]
        jacobian = np.empty((4, 4))
        for j in range(4):
            moved = t.copy()
            moved[j] *= 1 + 1e-7
            jacobian[:, j] = (np.poly(state_matrix(moved))[1:] - D4[1:] - error) / (t[j] * 1e-7)
        t -= np.linalg.solve(jacobian, error)
    if np.max(np.abs(np.poly(state_matrix(t))[1:] - D4[1:])) > 1e-9:
        raise RuntimeError("leapfrog synthesis did not converge")
    return t


def swing_peaks(t):
    """Peak of each state over frequency, with the input pole ahead (normalised, input gain 1)."""
    a, b = state_matrix(t), np.array([1 / t[0], 0, 0, 0])
    w = np.logspace(-2, 1.5, 4000)
    states = np.array([np.linalg.solve(1j * x * np.eye(4) - a, b) / (1 + 1j * x) for x in w])
    return np.abs(states).max(axis=0)


def ideal_resistors(t, sigma, gain):
    """Per-side resistors for integrators of C_NOMINAL, with node scales sigma (sigma[3] = 1, input 1)."""
    scale = list(sigma) + [1.0]
    values = {}
    for (i, j), a in COUPLINGS.items():
        a = gain if a == "g" else a
        values[NAMES[(i, j)]] = scale[j] * t[i] / (scale[i] * WC * C_NOMINAL * abs(a))
    return values


def pole_resistor(r_in1):
    """Rs + Rp so that (Rs + Rp) parallel Rin1 with the pole bank sits at the corner."""
    r_parallel = 1 / (WC * C_POLE)
    return 1 / (1 / r_parallel - 1 / r_in1)


def system(resistors, r_pole, s, amp, scale=1.0, cap=C_NOMINAL, extra=0.0):
    """Nodal matrix of the single-ended equivalent: pole node, four virtual grounds, four outputs.

    extra is capacitance that the drawn core adds across each integrator's bank, and not across the pole's.
    """
    m = np.zeros((9, 9), complex)
    g_pole = 1 / (R_SOURCE + (r_pole - R_SOURCE) * scale)
    g_in = 1 / (resistors["r1in"] * scale)
    m[0, 0] = g_pole + g_in + s * C_POLE * cap / C_NOMINAL
    m[0, 1] = -g_in
    for i in range(4):
        row, vg, vo = 1 + i, 1 + i, 5 + i
        m[row, vg] += s * (cap + extra)
        m[row, vo] -= s * (cap + extra)
        for (ii, j), a in COUPLINGS.items():
            if ii != i:
                continue
            g = 1 / (resistors[NAMES[(ii, j)]] * scale)
            m[row, vg] += g
            if j == 4:
                m[row, 0] -= g
            else:
                # an inverting integrator takes -sign(a) of its source; the cross-wiring supplies the sign
                m[row, 5 + j] -= g * (-np.sign(a))
        m[5 + i, vo] = 1
        m[5 + i, vg] = amp
    return m, g_pole


def response(resistors, r_pole, freq, gbw=None, dc_gain=1e4, scale=1.0, cap=C_NOMINAL, extra=0.0, node=8):
    """Transfer from the input to a node (8 is the output), with one-pole OTAs if gbw is given."""
    s = 2j * np.pi * np.asarray(freq)
    amp = np.full_like(s, 1e9) if gbw is None else dc_gain / (1 + s * dc_gain / (2 * np.pi * gbw))
    out = np.empty(len(s), complex)
    for n, (sk, ak) in enumerate(zip(s, amp)):
        m, g_pole = system(resistors, r_pole, sk, ak, scale, cap, extra)
        rhs = np.zeros(9, complex)
        rhs[0] = g_pole
        out[n] = np.linalg.solve(m, rhs)[node]
    return out


def resistor_noise(resistors, r_pole, low=1e3, high=F_CORNER, points=60):
    """Input-referred rms noise of the resistors, one side of the single-ended equivalent."""
    kt4 = 4 * 1.380649e-23 * 300.15
    freq = np.logspace(np.log10(low), np.log10(high), points)
    density = np.empty(points)
    # current noise injections: (node, other node or None, resistance)
    sources = [(0, None, r_pole - R_SOURCE), (1, 0, resistors["r1in"])]
    sources += [(1 + i, None, resistors[NAMES[(i, j)]]) for (i, j) in COUPLINGS if j != 4]
    for n, f in enumerate(freq):
        m, g_pole = system(resistors, r_pole, 2j * np.pi * f, 1e9)
        rhs = np.zeros((9, len(sources) + 1), complex)
        rhs[0, 0] = g_pole
        for k, (node, other, _) in enumerate(sources, 1):
            rhs[node, k] = 1
            if other is not None:
                rhs[other, k] = -1
        out = np.linalg.solve(m, rhs)[8]
        density[n] = sum(kt4 / r * abs(out[k]) ** 2 for k, (_, _, r) in enumerate(sources, 1)) / abs(out[0]) ** 2
    return np.sqrt(np.trapezoid(density, freq))


def corner_of(resistors, r_pole, **options):
    freq = np.linspace(1.5e6, 2.6e6, 2201)
    gain = np.abs(response(resistors, r_pole, freq, **options))
    reference = np.abs(response(resistors, r_pole, np.array([1e3]), **options))[0]
    below = np.nonzero(gain < reference / np.sqrt(2))[0][0]
    f0, f1 = freq[below - 1], freq[below]
    g0, g1 = 20 * np.log10(gain[below - 1] / reference), 20 * np.log10(gain[below] / reference)
    return f0 + (f1 - f0) * (-3.0103 - g0) / (g1 - g0)


def unit_geometry(r_unit):
    """Length of the res_high_po unit of width UNIT_WIDTH whose resistance at tt, 27 C is r_unit."""
    folder = ROOT / "build" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    lengths = [2.0, 4.0, 6.0, 8.0, 10.0]
    lines = [f"* res_high_po unit", f".lib {LIB} tt", ".temp 27"]
    for k, length in enumerate(lengths):
        lines += [f"v{k} a{k} 0 0.1", f"xr{k} a{k} 0 0 sky130_fd_pr__res_high_po w={UNIT_WIDTH} l={length}"]
    lines += [".control", "op", "print " + " ".join(f"i(v{k})" for k in range(len(lengths))), ".endc", ".end"]
    (folder / "unit.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    currents = [abs(float(x)) for x in __import__("re").findall(r"i\(v\d\) = (\S+)", done.stdout)]
    if len(currents) != len(lengths):
        raise RuntimeError(f"unit resistor sweep failed:\n{done.stdout[-1500:]}")
    resistance = 0.1 / np.array(currents)
    slope, offset = np.polyfit(lengths, resistance, 1)
    return (r_unit - offset) / slope, slope, offset


def round_half(value):
    return np.round(value * 2) / 2


def rounding_search(t, peaks, r_in1_nominal):
    """Node scales and unit size that keep every resistor near a half unit.

    Integrator 1 swings at about half the output, which raises the gain ahead of the later
    integrators and lowers their input-referred noise; the others swing at up to 1.1 times the output.
    """
    base_sigma = peaks[3] / peaks
    best = None
    grid = itertools.product(np.linspace(0.50, 0.60, 6), np.linspace(1.0, 1.1, 6), np.linspace(1.0, 1.1, 6),
                             np.linspace(0.93, 1.07, 8))
    for f1, f2, f3, f_in in grid:
        sigma = base_sigma * np.array([f1, f2, f3, 1.0])
        r_in1 = r_in1_nominal * f_in
        gain = t[0] / (sigma[0] * WC * C_NOMINAL * r_in1)
        ideal = ideal_resistors(t, sigma, gain)
        ideal_all = ideal | {"rpole": pole_resistor(ideal["r1in"]) - R_SOURCE}
        for r_unit in np.linspace(0.9e3, 1.1e3, 41):
            score = max(abs(round_half(v / r_unit) * r_unit / v - 1) for v in ideal_all.values())
            if best is None or score < best[0]:
                best = (score, sigma, r_unit, ideal_all)
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gbw", type=float, default=170e6,
                        help="OTA loop unity frequency in Hz, from the stability bench at tt (168 to 205 MHz in place)")
    parser.add_argument("--dc-gain", type=float, default=3000.0, help="OTA DC gain, from its simulation")
    parser.add_argument("--core-extra", type=float, default=0.0,
                        help="capacitance in F that the drawn core adds across each bank at code 12, from its extraction")
    options = parser.parse_args()

    # Synthesise the ladder
    t = leapfrog_times()
    print("leapfrog time constants (1/wc):", " ".join(f"{x:.5f}" for x in t))
    peaks = swing_peaks(t)
    print("state peaks with the input pole, before scaling:", " ".join(f"{x:.3f}" for x in peaks))

    # Scale nodes and round to half units
    score, sigma, r_unit, ideal = rounding_search(t, peaks, R_IN1)
    print(f"node scales {' '.join(f'{x:.3f}' for x in sigma)}, unit {r_unit:.1f} ohm, worst rounding {score * 100:.2f}%")
    units = {name: round_half(value / r_unit) for name, value in ideal.items()}
    for name, value in ideal.items():
        print(f"  {name:6s} ideal {value / 1e3:8.3f} k  -> {units[name]:5.1f} units = {units[name] * r_unit / 1e3:8.3f} k")

    # Corner shifts
    rounded = {name: units[name] * r_unit for name in ideal if name != "rpole"}
    r_pole = units["rpole"] * r_unit + R_SOURCE
    exact = {name: value for name, value in ideal.items() if name != "rpole"}
    f_exact = corner_of(exact, ideal["rpole"] + R_SOURCE)
    f_rounded = corner_of(rounded, r_pole)
    drawn = {"gbw": options.gbw, "dc_gain": options.dc_gain, "extra": options.core_extra}
    f_ota = corner_of(rounded, r_pole, **drawn)
    print(f"corner: exact {f_exact / 1e6:.4f} MHz, rounded {f_rounded / 1e6:.4f} MHz "
          f"({(f_rounded / f_exact - 1) * 100:+.2f}%), with OTAs of {options.gbw / 1e6:.0f} MHz "
          f"{f_ota / 1e6:.4f} MHz ({(f_ota / f_exact - 1) * 100:+.2f}%)")
    passband = abs(response(rounded, r_pole, np.array([1e3]))[0])
    noise = resistor_noise(rounded, r_pole) * np.sqrt(2)
    print(f"passband gain {20 * np.log10(passband):+.2f} dB, resistor noise {noise * 1e6:.1f} uVrms from 1 kHz to 2 MHz")

    # Predistort the unit for the OTA bandwidth and the drawn core's capacitance
    scale = f_ota / F_CORNER
    r_unit_final = r_unit * scale
    check = corner_of({k: v * scale for k, v in rounded.items()}, (r_pole - R_SOURCE) * scale + R_SOURCE, **drawn)
    print(f"predistorted unit {r_unit_final:.1f} ohm (x{scale:.4f}): corner {check / 1e6:.4f} MHz at code 12")

    # Replica resistor with its own bandwidth error
    shortfall = 1 / (2 * np.pi * options.gbw * T_CLK)
    r_replica = T_CLK * (1 - shortfall) / ((28 + 12.5) * CU)
    print(f"replica: charge short by {shortfall * 100:.2f}%, R_rep {r_replica:.1f} ohm = {r_replica / r_unit_final:.3f} units")

    length, slope, offset = unit_geometry(r_unit_final)
    print(f"res_high_po unit: w={UNIT_WIDTH} l={length:.3f} ({slope:.1f} ohm/um + {offset:.1f} ohm at tt, 27 C)")


if __name__ == "__main__":
    main()
