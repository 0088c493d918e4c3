"""Leapfrog synthesis, unit resistors, mode segments and predistortion"""

import argparse
import itertools
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

F_CORNER = 2.0e6
F_GSM = 100e3
WC = 2 * np.pi * F_CORNER
T_CLK = 1 / 26e6
CU = 125e-15
FIXED, CODES, NOMINAL_CODE = 28, 31, 12
C_NOMINAL = (FIXED + NOMINAL_CODE) * CU  # bank at code 12
POLE_REPEATS = 12
C_POLE = POLE_REPEATS * C_NOMINAL       # pole bank, every unit repeated 12 times
R_SOURCE = 100.0                        # driver's own resistance, counted in the pole
R_IN1 = 2.8e3                           # pole into integrator 1
D4 = np.array([1, np.sqrt(5), 3, np.sqrt(5), 1])
K1, K4 = 1.0, 0.2
UNIT_WIDTH = 2.0
VDD = 1.8
VCM = 0.5

# Metal3 plate to substrate, from the drawn bank's extraction (111 fF on 96 units of one plate)
PLATE_CAP = 1.2e-15

# coefficient a_ij of x_j in t_i s x_i (u is index 4)
COUPLINGS = {(0, 4): "g", (0, 0): -K1, (0, 1): -1.0, (1, 0): 1.0, (1, 2): -1.0,
             (2, 1): 1.0, (2, 3): -1.0, (3, 2): 1.0, (3, 3): -K4}
NAMES = {(0, 4): "r1in", (0, 0): "r11", (0, 1): "r12", (1, 0): "r21", (1, 2): "r23",
         (2, 1): "r32", (2, 3): "r34", (3, 2): "r43", (3, 3): "r44"}

# GSM scaling: the pole and integrator 1 take twenty in R, integrators 2 to 4 five in R and four in C
GSM_RESISTOR = {"rpole": 20, "r1in": 20, "r11": 20, "r12": 20, "r21": 5, "r23": 5, "r32": 5, "r34": 5,
                "r43": 5, "r44": 5}
GSM_BANKS = 3
SWITCH_LENGTH = {"n": 0.15, "p": 0.35}
FINGER_MAX = 10.0
POLE_SWITCH_FRACTION = 0.005            # the pole's gate carries the signal, so well under 1%

# Replica devices in series with R_rep while it integrates in the first pass
REPLICA_SERIES = ("xchpn1", "xchpp1", "xchnn1", "xchnp1", "xstpn", "xstpp", "xstnn", "xstnp")
REPLICA_OFF = ("xchpn2", "xchpp2", "xchnn2", "xchnp2", "xjpn", "xjpp", "xjnn", "xjnp")
REPLICA_RESISTOR = ("xrrepp1", "xrrepp2", "xrrepp3", "xrrepp4", "xrrepn1", "xrrepn2", "xrrepn3", "xrrepn4")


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


def round_half(value):
    return np.round(value * 2) / 2


def unit_count(units):
    """Physical units in a string: a half unit is two units in parallel."""
    return math.floor(units) + (2 if units % 1 else 0)


# Two-ports as chain (ABCD) matrices over frequency, port 1 at the driven end

def rc_line(resistance, capacitance, s):
    """Uniform RC line, the limit of a string of res_high_po units with their substrate capacitance."""
    chain = np.empty((len(s), 2, 2), complex)
    if capacitance == 0:
        chain[:] = [[1, resistance], [0, 1]]
        return chain
    gamma = np.sqrt(s * resistance * capacitance)
    chain[:, 0, 0] = chain[:, 1, 1] = np.cosh(gamma)
    chain[:, 0, 1] = resistance * np.sinh(gamma) / gamma
    chain[:, 1, 0] = gamma * np.sinh(gamma) / resistance
    return chain


def admittance_of(chain):
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    y = np.empty_like(chain)
    y[:, 0, 0], y[:, 0, 1] = d / b, -(a * d - b * c) / b
    y[:, 1, 0], y[:, 1, 1] = -1 / b, a / b
    return y


def chain_of(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    chain = np.empty_like(y)
    chain[:, 0, 0], chain[:, 0, 1] = -y22 / y21, -1 / y21
    chain[:, 1, 0], chain[:, 1, 1] = -(y11 * y22 - y12 * y21) / y21, -y11 / y21
    return chain


class Design:
    """Unit, unit counts and mode switches of the channel, at code 12 unless told otherwise.

    wcdma holds the units of each resistor (rpole without the source) and gsm the whole string in
    the GSM mode, so the segment is their difference. switches holds each segment's switch as
    (on-resistance, capacitance of each terminal), and bank_switch the on-resistance of the added
    banks' switch.
    """

    FIELDS = ("r_unit", "wcdma", "gsm", "c_unit", "switches", "bank_switch", "plate", "extra", "gbw", "dc_gain",
              "segment_cap")

    def __init__(self, r_unit, wcdma, gsm=None, c_unit=0.0, switches=None, bank_switch=0.0,
                 plate=0.0, extra=0.0, gbw=None, dc_gain=1e4, segment_cap=True):
        self.r_unit, self.wcdma, self.gsm = r_unit, dict(wcdma), dict(gsm or wcdma)
        self.c_unit, self.switches, self.bank_switch = c_unit, switches or {}, bank_switch
        self.plate, self.extra, self.gbw, self.dc_gain = plate, extra, gbw, dc_gain
        self.segment_cap = segment_cap

    def copy(self, **changes):
        return Design(**({name: getattr(self, name) for name in self.FIELDS} | changes))

    def resistor(self, name, mode, s):
        """Chain matrix of one resistor: its WCDMA string, then the segment with its mode switch."""
        units = self.wcdma[name]
        chain = rc_line(units * self.r_unit, unit_count(units) * self.c_unit, s)
        segment = self.gsm[name] - units
        if segment <= 0:
            return chain
        on, terminal = self.switches.get(name, (0.0, 0.0))
        if not self.segment_cap:
            terminal = 0.0
        y = admittance_of(rc_line(segment * self.r_unit, unit_count(segment) * self.c_unit * self.segment_cap, s))
        y[:, 0, 0] += s * terminal
        y[:, 1, 1] += s * terminal
        if mode == "wcdma":
            y += np.array([[1, -1], [-1, 1]]) / on
        return chain @ chain_of(y)

    def bank(self, index, mode, s, code):
        bank = (FIXED + code) * CU
        admittance = s * (bank + self.extra)
        if mode == "gsm" and index > 0:
            admittance += 1 / (self.bank_switch + 1 / (s * GSM_BANKS * bank))
        return admittance

    def pole(self, s, code):
        """Pole bank; every switched unit that is off hangs its plate in series with the unit."""
        off = POLE_REPEATS * (CODES - code)
        return s * (POLE_REPEATS * (FIXED + code) * CU + off * CU * self.plate / (CU + self.plate))


def stamp(m, a, b, y):
    m[:, a, a] += y[:, 0, 0]
    m[:, a, b] += y[:, 0, 1]
    m[:, b, a] += y[:, 1, 0]
    m[:, b, b] += y[:, 1, 1]


def system(design, mode, freq, code=NOMINAL_CODE):
    """Nodal matrices of the single-ended equivalent over frequency, and the unit source's injection.

    Nodes: 0 the pole, 1 to 4 the virtual grounds, 5 to 8 the outputs, 9 the input behind the source.
    A resistor from an output only loads its virtual ground, because the OTA drives the other end.
    """
    s = 2j * np.pi * np.asarray(freq, float)
    amp = np.full_like(s, 1e9) if design.gbw is None else \
        design.dc_gain / (1 + s * design.dc_gain / (2 * np.pi * design.gbw))
    m = np.zeros((len(s), 10, 10), complex)
    m[:, 9, 9] += 1 / R_SOURCE
    stamp(m, 9, 0, admittance_of(design.resistor("rpole", mode, s)))
    m[:, 0, 0] += design.pole(s, code)
    for (i, j), a in COUPLINGS.items():
        vg = 1 + i
        y = admittance_of(design.resistor(NAMES[(i, j)], mode, s))
        if j == 4:
            stamp(m, 0, vg, y)
            continue
        # an inverting integrator takes -sign(a) of its source; the cross-wiring supplies the sign
        m[:, vg, vg] += y[:, 1, 1]
        m[:, vg, 5 + j] += y[:, 1, 0] * -np.sign(a)
    for i in range(4):
        vg, vo = 1 + i, 5 + i
        y = design.bank(i, mode, s, code)
        m[:, vg, vg] += y
        m[:, vg, vo] -= y
        m[:, vo, vo] = 1
        m[:, vo, vg] = amp
    rhs = np.zeros((len(s), 10), complex)
    rhs[:, 9] = 1 / R_SOURCE
    return m, rhs


def response(design, mode, freq, code=NOMINAL_CODE, node=8):
    m, rhs = system(design, mode, freq, code)
    return np.linalg.solve(m, rhs[..., None])[:, node, 0]


def corner_of(design, mode="wcdma", code=NOMINAL_CODE):
    target = (F_CORNER if mode == "wcdma" else F_GSM) * (FIXED + NOMINAL_CODE) / (FIXED + code)
    freq = np.linspace(0.7 * target, 1.35 * target, 2601)
    gain = np.abs(response(design, mode, freq, code))
    reference = np.abs(response(design, mode, [target / 1000], code))[0]
    below = np.nonzero(gain < reference / np.sqrt(2))[0][0]
    f0, f1 = freq[below - 1], freq[below]
    g0, g1 = 20 * np.log10(gain[below - 1] / reference), 20 * np.log10(gain[below] / reference)
    return f0 + (f1 - f0) * (-3.0103 - g0) / (g1 - g0)


def shape(design, mode="wcdma", code=NOMINAL_CODE):
    """Passband peaking and the attenuation at twice and four times the corner, in dB."""
    target = F_CORNER if mode == "wcdma" else F_GSM
    freq = np.concatenate([np.linspace(0.01 * target, target, 400), [2 * target, 4 * target]])
    gain = 20 * np.log10(np.abs(response(design, mode, freq, code)))
    reference = gain[0]
    return gain[:400].max() - reference, reference - gain[-2], reference - gain[-1]


def resistor_noise(design, low=1e3, high=F_CORNER, points=60):
    """Input-referred rms noise of the resistors, one side of the single-ended equivalent."""
    kt4 = 4 * 1.380649e-23 * 300.15
    freq = np.logspace(np.log10(low), np.log10(high), points)
    # current noise injections: (node, other node or None, resistance)
    unit = design.r_unit
    sources = [(9, 0, design.wcdma["rpole"] * unit), (1, 0, design.wcdma["r1in"] * unit)]
    sources += [(1 + i, None, design.wcdma[NAMES[(i, j)]] * unit) for (i, j) in COUPLINGS if j != 4]
    m, rhs = system(design, "wcdma", freq)
    injections = np.zeros((len(freq), 10, len(sources) + 1), complex)
    injections[:, :, 0] = rhs
    for k, (node, other, _) in enumerate(sources, 1):
        injections[:, node, k] = 1
        if other is not None:
            injections[:, other, k] = -1
    out = np.linalg.solve(m, injections)[:, 8, :]
    density = sum(kt4 / r * np.abs(out[:, k]) ** 2 for k, (_, _, r) in enumerate(sources, 1)) / np.abs(out[:, 0]) ** 2
    return np.sqrt(np.trapezoid(density, freq))


# Kit look-ups at tt, 27 C

def run_deck(name, lines):
    folder = ROOT / "build" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.stdout + done.stderr


def read_values(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)} = (\S+)", log, re.M)
        if not found:
            raise RuntimeError(f"the kit deck printed no {name}:\n{log[-1500:]}")
        values[name] = float(found[1])
    return values


def junctions(width, fingers):
    """Drain and source areas and perimeters, diffusions 0.29 um long; an odd count makes both alike."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    if fingers % 2:
        sources = drains
    return drains * finger * 0.29, sources * finger * 0.29, drains * 2 * (finger + 0.29), sources * 2 * (finger + 0.29)


def mos_card(name, drain, gate, source, bulk, kind, width, fingers):
    ad, as_, pd, ps = junctions(width, fingers)
    device = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={width:.4g} l={SWITCH_LENGTH[kind]} "
            f"nf={fingers} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def kit_passives(lengths=(2.0, 4.0, 6.0, 8.0, 10.0)):
    """Resistance and substrate capacitance of one res_high_po unit against its length, at tt, 27 C."""
    lines = ["* res_high_po unit", f".lib {LIB} tt", ".temp 27"]
    for k, length in enumerate(lengths):
        lines += [f"v{k} a{k} 0 dc 0.1 ac 1", f"xr{k} a{k} 0 0 sky130_fd_pr__res_high_po w={UNIT_WIDTH} l={length}",
                  f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} c{k} 0 sky130_fd_pr__res_high_po w={UNIT_WIDTH} l={length}"]
    names = [f"r{k}" for k in range(len(lengths))] + [f"cap{k}" for k in range(len(lengths))]
    lines += [".control", "op"] + [f"let r{k} = 0.1 / abs(i(v{k}))" for k in range(len(lengths))]
    lines += ["print " + " ".join(names[:len(lengths)]), "ac lin 1 1meg 1meg"]
    lines += [f"let cap{k} = abs(imag(i(vc{k}))) / (2 * pi * 1e6)" for k in range(len(lengths))]
    lines += ["print " + " ".join(names[len(lengths):]), ".endc", ".end"]
    values = read_values(run_deck("unit.sp", lines), names)
    resistance = np.array([values[f"r{k}"] for k in range(len(lengths))])
    capacitance = np.array([values[f"cap{k}"] for k in range(len(lengths))])
    return np.polyfit(lengths, resistance, 1), np.polyfit(lengths, capacitance, 1)


def kit_switches(length):
    """Replica's switch fraction of R_rep, and one-micron switches at the virtual ground's 0.5 V.

    The replica's chop and steering switches, R_rep and the ladder come from their own netlists, with
    the unit at the given length. The virtual grounds sit at the vcm tap through ideal followers, as
    the replica's OTA holds them.
    """
    replica = (ROOT / "circuit" / "lakro_replica.spice").read_text()
    cards = [line for line in replica.splitlines()
             if line.split() and line.split()[0] in REPLICA_SERIES + REPLICA_OFF + REPLICA_RESISTOR]
    if len(cards) != len(REPLICA_SERIES + REPLICA_OFF + REPLICA_RESISTOR):
        raise RuntimeError("lakro_replica.spice lacks some of its chop, steering or R_rep devices")
    lines = ["* replica switches and mode switches", f".lib {LIB} tt", ".temp 27"]
    lines += [".subckt lakro_runit a b vss", f"xr a b vss sky130_fd_pr__res_high_po w={UNIT_WIDTH} l={length:.3f}", ".ends"]
    lines += [f".include {ROOT / 'circuit' / name}.spice" for name in ("lakro_rchain", "lakro_ladder")]
    lines += [f"vsup vdd 0 {VDD}", "vref vref 0 1.2", "xlad vref vcm thh thl plus1 plus2 plus3 minus1 minus2 minus3 0 lakro_ladder",
              "vchop chop 0 0", f"vchopb chopb 0 {VDD}", f"vint rep_int 0 {VDD}", "vintb rep_intb 0 0",
              "evinp vinp 0 vcm 0 1", "evinn vinn 0 vcm 0 1", "vss vss 0 0"]
    lines += [re.sub(r"\$.*", "", card) for card in cards]

    # Switches of one micron at 0.5 V, on and off, with a 1 mV drop for the resistance
    lines += [f"vs s 0 {VCM}", f"vd dn 0 {VCM + 1e-3}", f"vdp dp 0 {VCM + 1e-3}", f"vg g 0 {VDD}",
              mos_card("xn", "dn", "g", "s", "0", "n", 1.0, 1), mos_card("xp", "dp", "0", "s", "vdd", "p", 1.0, 1),
              f"vcon con 0 dc {VCM} ac 1", mos_card("xnc", "con", "g", "con", "0", "n", 1.0, 1),
              f"vcoff coff 0 dc {VCM} ac 1", mos_card("xnoff", "coff", "0", "coff", "0", "n", 1.0, 1),
              f"vcp cp 0 dc {VCM} ac 1", mos_card("xpc", "cp", "0", "cp", "vdd", "p", 1.0, 1)]
    names = ["fraction_p", "fraction_n", "ron_n", "ron_p", "cap_on", "cap_off", "cap_p"]
    lines += [".control", "op",
              "let fraction_p = (v(thh) - v(rinp) + v(rxp) - v(vinp)) / (v(rinp) - v(rxp))",
              "let fraction_n = (v(rinn) - v(thl) + v(vinn) - v(rxn)) / (v(rxn) - v(rinn))",
              f"let ron_n = 1e-3 / abs(i(vd))", f"let ron_p = 1e-3 / abs(i(vdp))",
              "print fraction_p fraction_n ron_n ron_p", "ac lin 1 1meg 1meg",
              "let cap_on = abs(imag(i(vcon))) / (2 * pi * 1e6)", "let cap_off = abs(imag(i(vcoff))) / (2 * pi * 1e6)",
              "let cap_p = abs(imag(i(vcp))) / (2 * pi * 1e6)", "print cap_on cap_off cap_p", ".endc", ".end"]
    return read_values(run_deck("switches.sp", lines), names)


def unit_geometry(r_unit, fit):
    """Length of the res_high_po unit of width UNIT_WIDTH whose resistance at tt, 27 C is r_unit."""
    slope, offset = fit
    return (r_unit - offset) / slope, slope, offset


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


def gsm_exact(name, units, r_unit, trim):
    """GSM string in units, scaled from its WCDMA resistor and by the common trim; the pole counts its source."""
    if name == "rpole":
        return (GSM_RESISTOR[name] * (R_SOURCE + units * r_unit) * trim - R_SOURCE) / r_unit
    return GSM_RESISTOR[name] * units * trim


def gsm_strings(wcdma, r_unit, trim):
    return {name: float(round_half(gsm_exact(name, units, r_unit, trim))) for name, units in wcdma.items()}


def string_error(wcdma, strings, r_unit, trim):
    """Largest departure of a GSM string from its exact share of the trim."""
    return max(abs(strings[name] / gsm_exact(name, units, r_unit, trim) - 1) for name, units in wcdma.items())


def switch_width(target, ron_um):
    """Width to 0.01 um and fingers of at most FINGER_MAX, odd so both terminals are alike."""
    width = max(0.42, round(ron_um / target, 2))
    fingers = max(1, math.ceil(width / FINGER_MAX))
    fingers += 1 - fingers % 2
    return round(width, 2), fingers


def chain_pieces(units):
    """Binary pieces of a string for lakro_rchain, longest first, then a unit and a half unit."""
    pieces, rest = [], units
    for size in (256, 128, 64, 32, 16, 8, 4, 2, 1):
        if rest >= size:
            pieces.append(size)
            rest -= size
    if rest:
        pieces.append(0.5)
    return pieces


def piece_name(size):
    return {0.5: "lakro_rhalf", 1: "lakro_runit"}.get(size, f"lakro_r{size}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gbw", type=float, default=170e6,
                        help="OTA loop unity frequency in Hz, from the stability bench at tt (168 to 205 MHz in place)")
    parser.add_argument("--gsm-gbw", type=float, default=60e6,
                        help="the same at a quarter of the current in GSM, where the first stage's gm falls about 2.8 times")
    parser.add_argument("--dc-gain", type=float, default=3000.0, help="OTA DC gain, from its simulation")
    parser.add_argument("--core-extra", type=float, default=202e-15,
                        help="capacitance in F that the drawn core adds across each bank at code 12, from its extraction")
    parser.add_argument("--channel-shift", type=float, default=-0.0090,
                        help="corner of the transistor channel at code 12, tt, against this model's, from the cal bench's response")
    parser.add_argument("--gsm-shift", type=float, default=-0.0041,
                        help="the same in GSM, from the channel's .ac with gsm high and the OTAs at full current")
    options = parser.parse_args()

    # Synthesise the ladder
    t = leapfrog_times()
    print("leapfrog time constants (1/wc):", " ".join(f"{x:.5f}" for x in t))
    peaks = swing_peaks(t)
    print("state peaks with the input pole, before scaling:", " ".join(f"{x:.3f}" for x in peaks))

    # Scale nodes and round to half units
    score, sigma, r_unit, ideal = rounding_search(t, peaks, R_IN1)
    print(f"node scales {' '.join(f'{x:.3f}' for x in sigma)}, unit {r_unit:.1f} ohm, worst rounding {score * 100:.2f}%")
    units = {name: float(round_half(value / r_unit)) for name, value in ideal.items()}
    for name, value in ideal.items():
        print(f"  {name:6s} ideal {value / 1e3:8.3f} k  -> {units[name]:5.1f} units = {units[name] * r_unit / 1e3:8.3f} k")

    # Kit: unit resistor and its substrate capacitance, replica's switch fraction, switch devices
    print("simulating the resistor unit and the switches at tt, 27 C", flush=True)
    resistance_fit, capacitance_fit = kit_passives()
    kit = kit_switches(unit_geometry(r_unit, resistance_fit)[0])
    fraction = (kit["fraction_p"] + kit["fraction_n"]) / 2
    print(f"replica: chop and steering switches {kit['fraction_p'] * 100:.3f}% of R_rep on side p (upper tap), "
          f"{kit['fraction_n'] * 100:.3f}% on side n, {fraction * 100:.3f}% mean")
    print(f"switches at {VCM} V, 1 um: nfet_01v8_lvt {kit['ron_n']:.0f} ohm, {kit['cap_on'] * 1e15:.2f} fF on, "
          f"{kit['cap_off'] * 1e15:.2f} fF off; pfet_01v8_lvt {kit['ron_p']:.0f} ohm, {kit['cap_p'] * 1e15:.2f} fF")

    # Corner shifts in WCDMA, one parasitic after another
    exact = Design(1.0, ideal)
    f_exact = corner_of(exact)
    steps = [("rounded to half units", Design(r_unit, units))]
    length = unit_geometry(r_unit, resistance_fit)[0]
    c_unit = np.polyval(capacitance_fit, length)
    steps.append((f"resistor strings as RC lines ({c_unit * 1e15:.2f} fF a unit)", steps[-1][1].copy(c_unit=c_unit)))
    steps.append((f"pole bank plate, {PLATE_CAP * 1e15:.1f} fF a unit", steps[-1][1].copy(plate=PLATE_CAP)))

    def sized(design, strings):
        """The design with its GSM strings and switches sized for its unit."""
        switches, cards = {}, {}
        for name, units_w in design.wcdma.items():
            if name == "rpole":
                target = POLE_SWITCH_FRACTION * (R_SOURCE + units_w * design.r_unit)
                width, fingers = switch_width(target, kit["ron_n"])
                on = 1 / (width / kit["ron_n"] + width / kit["ron_p"])
                terminal = width * (kit["cap_on"] + kit["cap_p"])
            else:
                target = fraction * units_w * design.r_unit
                width, fingers = switch_width(target, kit["ron_n"])
                on = kit["ron_n"] / width
                terminal = width * kit["cap_on"]
            switches[name] = (on, terminal)
            cards[name] = (width, fingers, on)
        bank_on = bank_switch_on(kit)
        width, fingers = switch_width(bank_on, kit["ron_n"])
        cards["bank"] = (width, fingers, kit["ron_n"] / width)
        return design.copy(gsm=strings, switches=switches, bank_switch=kit["ron_n"] / width), cards

    strings = gsm_strings(units, r_unit, 1.0)
    with_switches, _ = sized(steps[-1][1], strings)
    steps.append((f"mode switches at {fraction * 100:.2f}% of each resistor", with_switches.copy(segment_cap=False)))
    steps.append(("shorted segments and switches on the virtual grounds", with_switches))
    steps.append((f"core's {options.core_extra * 1e15:.0f} fF across each bank", with_switches.copy(extra=options.core_extra)))
    steps.append((f"OTAs of {options.gbw / 1e6:.0f} MHz", steps[-1][1].copy(gbw=options.gbw, dc_gain=options.dc_gain)))
    shorted = [sum(unit_count(strings[NAMES[(i, j)]] - units[NAMES[(i, j)]]) for (ii, j) in COUPLINGS if ii == i) * c_unit
               for i in range(4)]
    print("shorted segments on the virtual grounds in WCDMA: " + ", ".join(f"{c * 1e12:.2f} pF" for c in shorted))
    print(f"WCDMA corner at code 12: exact {f_exact / 1e6:.4f} MHz")
    previous = f_exact
    for label, design in steps:
        corner = corner_of(design)
        print(f"  {label:52s} {corner / 1e6:.4f} MHz ({(corner / previous - 1) * 100:+.2f}%)")
        previous = corner
    full = steps[-1][1]

    # Predistort the unit for every WCDMA shift, then trim the GSM strings on it, twice over; the
    # replica's switch fraction follows the unit, so it is taken again at the trimmed length
    for _ in range(2):
        full = predistort(full, strings, sized, resistance_fit, capacitance_fit, options.channel_shift)
        gsm_full = full.copy(gbw=options.gsm_gbw)
        trim, corner, strings, error = trim_gsm(gsm_full, units, sized, options.gsm_shift)
        kit |= kit_switches(unit_geometry(full.r_unit, resistance_fit)[0])
        fraction = (kit["fraction_p"] + kit["fraction_n"]) / 2
    full = predistort(full, strings, sized, resistance_fit, capacitance_fit, options.channel_shift)
    print(f"replica at the trimmed unit: switches {kit['fraction_p'] * 100:.3f}% of R_rep on side p, "
          f"{kit['fraction_n'] * 100:.3f}% on side n, {fraction * 100:.3f}% mean")
    gsm_full = full.copy(gbw=options.gsm_gbw)
    gsm_final, cards = sized(gsm_full, strings)
    r_unit_final = full.r_unit
    model = corner_of(full)
    print(f"predistorted unit {r_unit_final:.1f} ohm (x{r_unit_final / r_unit:.4f}): WCDMA corner {model / 1e6:.4f} MHz "
          f"at code 12 here, {model * (1 + options.channel_shift) / 1e6:.4f} MHz with the transistors' "
          f"{options.channel_shift * 100:+.2f}%")
    bare = full.copy(segment_cap=False)
    with_otas = corner_of(full) / corner_of(bare) - 1
    ideal_otas = corner_of(full.copy(gbw=None)) / corner_of(bare.copy(gbw=None)) - 1
    print(f"shorted segments and switches on the virtual grounds: {with_otas * 100:+.2f}% with the OTAs, "
          f"{ideal_otas * 100:+.2f}% with ideal OTAs")
    passband = abs(response(full, "wcdma", [1e3])[0])
    noise = resistor_noise(full) * np.sqrt(2)
    print(f"passband gain {20 * np.log10(passband):+.2f} dB, resistor noise {noise * 1e6:.1f} uVrms from 1 kHz to 2 MHz")

    # Replica resistor with its own bandwidth error
    shortfall = 1 / (2 * np.pi * options.gbw * T_CLK)
    r_replica = T_CLK * (1 - shortfall) / ((FIXED + NOMINAL_CODE + 0.5) * CU)
    print(f"replica: charge short by {shortfall * 100:.2f}%, R_rep {r_replica:.1f} ohm = {r_replica / r_unit_final:.3f} units; "
          f"the leapfrog's mode switches add {fraction * 100:.2f}% = 1/{1 / (7 * fraction):.1f} unit to the 7 units set by the trip")
    length, slope, offset = unit_geometry(r_unit_final, resistance_fit)
    print(f"res_high_po unit: w={UNIT_WIDTH} l={length:.3f} ({slope:.1f} ohm/um + {offset:.1f} ohm at tt, 27 C), "
          f"{np.polyval(capacitance_fit, length) * 1e15:.3f} fF to the substrate")

    # GSM shifts on the predistorted unit, strings scaled exactly
    untrimmed = sized(gsm_full, gsm_strings(units, r_unit_final, 1.0))[0]
    print(f"GSM corner at code 12 with x{GSM_RESISTOR['r11']} and x{GSM_RESISTOR['r21']} strings, untrimmed:")
    gsm_steps = [("ideal OTAs, no resistor capacitance", untrimmed.copy(c_unit=0.0, gbw=None, plate=0.0, extra=0.0,
                                                                       bank_switch=0.0)),
                 ("resistor strings as RC lines", untrimmed.copy(gbw=None, plate=0.0, extra=0.0, bank_switch=0.0)),
                 ("pole bank plate", untrimmed.copy(gbw=None, extra=0.0, bank_switch=0.0)),
                 ("added banks' mode switches", untrimmed.copy(gbw=None, extra=0.0)),
                 (f"core's {options.core_extra * 1e15:.0f} fF across each first bank", untrimmed.copy(gbw=None)),
                 (f"OTAs of {options.gbw / 1e6:.0f} MHz (full current)", untrimmed.copy(gbw=options.gbw)),
                 (f"OTAs of {options.gsm_gbw / 1e6:.0f} MHz (quarter current)", untrimmed)]
    previous = None
    for label, design in gsm_steps:
        corner = corner_of(design, "gsm")
        change = "" if previous is None else f" ({(corner / previous - 1) * 100:+.2f}%)"
        print(f"  {label:52s} {corner / 1e3:.3f} kHz{change}")
        previous = corner
    wcdma_lift = corner_of(full) / corner_of(full.copy(gbw=None)) - 1
    gsm_lift = corner_of(gsm_final, "gsm") / corner_of(gsm_final.copy(gbw=None), "gsm") - 1
    print(f"finite OTA bandwidth lifts WCDMA by {wcdma_lift * 100:+.2f}% and GSM by {gsm_lift * 100:+.2f}% "
          f"({wcdma_lift / gsm_lift:.1f} times less)")

    # Trimmed GSM strings
    corner = corner_of(gsm_final, "gsm")
    peaking, _, alternate = shape(gsm_final, "gsm")
    full_current = corner_of(gsm_final.copy(gbw=options.gbw), "gsm")
    print(f"GSM trim x{trim:.4f} (strings within {error * 100:.2f}% of their ratios): corner at code 12 "
          f"{corner / 1e3:.3f} kHz here, {corner * (1 + options.gsm_shift) / 1e3:.3f} kHz with the transistors' "
          f"{options.gsm_shift * 100:+.2f}%; with full-current OTAs {full_current / 1e3:.3f} and "
          f"{full_current * (1 + options.gsm_shift) / 1e3:.3f} kHz")
    print(f"GSM passband peaking {peaking:.2f} dB, attenuation {alternate:.1f} dB at 400 kHz")
    for code in (0, CODES):
        print(f"  code {code:2d}: WCDMA {corner_of(full, 'wcdma', code) / 1e6:.4f} MHz, "
              f"GSM {corner_of(gsm_final, 'gsm', code) / 1e3:.3f} kHz")

    # Strings and switches for the netlists
    print("strings (units a side) and mode switches, nfet_01v8_lvt at the virtual-ground end:")
    for name in ["rpole"] + list(NAMES.values()):
        segment = strings[name] - units[name]
        width, fingers, on = cards[name]
        pieces = " + ".join(str(piece) for piece in chain_pieces(segment))
        where = "transmission gate, NMOS and PMOS each" if name == "rpole" else "switch"
        print(f"  {name:6s} WCDMA {units[name]:5.1f}, GSM {strings[name]:6.1f}, segment {segment:6.1f} ({pieces}); "
              f"{where} w={width:.2f} nf={fingers}, {on:.1f} ohm = "
              f"{on / (units[name] * r_unit_final + (R_SOURCE if name == 'rpole' else 0)) * 100:.2f}%")
        if name != "rpole":
            print(f"         {mos_card('x', 'a', 'gsmb', 'b', 'vss', 'n', width, fingers)}")
        else:
            print(f"         {mos_card('x', 'a', 'gsmb', 'b', 'vss', 'n', width, fingers)}")
            print(f"         {mos_card('x', 'a', 'gsm', 'b', 'vdd', 'p', width, fingers)}")
    width, fingers, on = cards["bank"]
    print(f"  added banks' switch: w={width:.2f} nf={fingers}, {on:.1f} ohm for {GSM_BANKS} banks")
    print(f"         {mos_card('x', 'a', 'gsm', 'b', 'vss', 'n', width, fingers)}")
    added = sum(unit_count(strings[name] - units[name]) for name in strings) * 2
    print(f"GSM strings add {added:.0f} units a channel")


def predistort(design, strings, sized, resistance_fit, capacitance_fit, shift):
    """Scale the unit until the transistor channel's WCDMA corner sits at 2.0 MHz.

    The switches follow the unit, and its capacitance its length. shift is how far the transistor
    channel's corner lies from this model's.
    """
    for _ in range(4):
        r_unit = design.r_unit * corner_of(design) * (1 + shift) / F_CORNER
        length = unit_geometry(r_unit, resistance_fit)[0]
        design = sized(design.copy(r_unit=r_unit, c_unit=np.polyval(capacitance_fit, length)), strings)[0]
    return design


def trim_gsm(design, wcdma, sized, shift):
    """Common trim of the GSM strings in half units: the transistor channel's corner nearest 100 kHz.

    Only trims whose strings hold their ratios to 0.3% count.
    """
    target = F_GSM / (1 + shift)
    first = corner_of(sized(design, gsm_strings(wcdma, design.r_unit, 1.0))[0], "gsm") / target
    best = None
    for trim in np.arange(first - 0.008, first + 0.008, 0.0002):
        strings = gsm_strings(wcdma, design.r_unit, trim)
        error = string_error(wcdma, strings, design.r_unit, trim)
        if error > 0.003:
            continue
        corner = corner_of(sized(design, strings)[0], "gsm")
        if best is None or abs(corner - target) < abs(best[1] - target):
            best = (trim, corner, strings, error)
    if best is None:
        raise RuntimeError("no GSM trim keeps every string within 0.3% of its ratio")
    return best


def bank_switch_on(kit):
    """On-resistance of the switch of the added banks.

    It gives the three banks at code 31 at 100 kHz the phase lead that the 16-unit code switch
    (W/L 80) gives its group at 2.0 MHz.
    """
    code_switch = kit["ron_n"] / 12
    return code_switch * 16 * F_CORNER / (GSM_BANKS * (FIXED + CODES) * F_GSM)


if __name__ == "__main__":
    main()
