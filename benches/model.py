"""Behavioural model of the channel from its blocks, against the transistors"""

import math
import re
from pathlib import Path

import numpy as np

import fixture
from fixture import BenchError
from measure import MeasureError, corner_3db, read_columns

CODES = list(range(32))
NOMINAL_CODE = 12
CHECKED_CODES = [0, 12, 31]
TARGET = 2.0e6
POLE_REPEATS = 12
VCM = 0.5
OSDI = fixture.ROOT / "build" / "model" / "lakro_ota.osdi"
CHANNEL = fixture.ROOT / "model" / "lakro_channel.spice"

# Open-loop sweeps, first-stage sweep and bank frequency
OPEN_LOOP_SPAN = 20e-3
OPEN_LOOP_COARSE = 0.25e-3
OPEN_LOOP_STEP = 2.5e-6
STAGE_SPAN = 50e-3
STAGE_STEP = 0.5e-3
BANK_FREQUENCY = 1e6
RUNIT_DROP = 20e-3
SWEEP = "ac dec 100 1k 30meg"

# Two-tone test: every frequency a multiple of 200 kHz
TONE_LOW = 10e6
TONE_HIGH = 20.2e6
PRODUCT = TONE_HIGH - 2 * TONE_LOW
WINDOW = 5e-6
SETTLE = 5e-6
WINDOWS = 2
TONE_AMPLITUDES = [0.5, 0.25]


class Parameters(dict):
    """Model parameters taken from the block simulations."""

    def instance(self, code):
        return (f"runit={self['r_unit_ohm']:.8g} cbank={self['bank_ff'][code] * 1e-15:.8g} "
                f"cpole={self['pole_pf'][code] * 1e-12:.8g} a0={self['a0']:.8g} fu={self['fu_mhz'] * 1e6:.8g} "
                f"vswing={self['vswing_v']:.8g} a3={self['a3_per_v2']:.8g}")


def measured(call):
    """Run a measure, turning its complaint into a bench error."""
    try:
        return call()
    except MeasureError as error:
        raise BenchError(str(error)) from None


def run_each(folder, decks):
    """Run the decks one after another, because signoff gives a bench one core."""
    return [fixture.run_ngspice(folder, name, text) for name, text in decks.items()]


def values(log, name):
    """Every value that a deck printed as 'name = number', in order."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the deck printed no value of {name}")
    try:
        return [float(word) for word in found]
    except ValueError:
        raise BenchError(f"unreadable value of {name}: {found}") from None


def stage_nets(netlist):
    """First-stage outputs of the core, as nets inside an instance of lakro_intcore.

    A drawn core names them itself, so each is found as the drain of the input device on its gate.
    """
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+lakro_intcore\b.*?^\.ends", text, re.M | re.I | re.S)
    if not found:
        return "xota.d1p", "xota.d1n"
    drains = {}
    for line in found[0].splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0][0] == "x" and words[2] in ("vinp", "vinn") \
                and words[5] == "sky130_fd_pr__pfet_01v8_lvt" and words[1] != words[3]:
            if drains.setdefault(words[2], words[1]) != words[1]:
                raise BenchError(f"the input devices on {words[2]} have more than one drain net")
    if len(drains) != 2 or drains["vinp"] == drains["vinn"]:
        raise BenchError("the drawn lakro_intcore has no pfet_01v8_lvt drains for vinp and vinn")
    return drains["vinp"], drains["vinn"]


def core_deck(env, title, code=NOMINAL_CODE, drains="voutp voutn"):
    """One core with the real bias cell, VCM from a source and its drains joined to its outputs."""
    vdd = env["vdd"]
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}", "",
             "* Supply, VCM and bias", f"vsup vdd 0 {vdd}", f"vvcm vcm 0 {VCM}",
             "vcal cal_en 0 0", f"vcalb cal_enb 0 {vdd}",
             "xbias ib vdd vdd vdd ibr cal_en cal_enb 0 vdd vdd 0 lakro_bias", "", "* Code lines"]
    lines += [f"vd{bit} d{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += ["", "* Core", f"xcore vinp vinn voutp voutn {drains} d0 d1 d2 d3 d4 vcm ib 0 vdd vdd 0 lakro_intcore", ""]
    return "\n".join(lines) + "\n"


def differential_input(offset, ac=False):
    source = f"dc {offset:.9g}" + (" ac 1" if ac else "")
    return f"""* Differential input about VCM
vdiff vd 0 {source}
einp vinp vcm vd 0 0.5
einn vinn vcm vd 0 -0.5
"""


def open_loop_deck(env):
    """The whole transfer coarsely, then finely about the null that the coarse sweep finds."""
    deck = core_deck(env, "LAKRO OTA open-loop DC transfer") + differential_input(0.0)
    deck += f""".control
dc vdiff {-OPEN_LOOP_SPAN} {OPEN_LOOP_SPAN} {OPEN_LOOP_COARSE}
let out = v(voutp) - v(voutn)
wrdata open_loop_coarse.txt out
meas dc coarse_null when out=0
let low = coarse_null - {OPEN_LOOP_COARSE}
let high = coarse_null + {OPEN_LOOP_COARSE}
dc vdiff $&low $&high {OPEN_LOOP_STEP}
let out = v(voutp) - v(voutn)
wrdata open_loop_fine.txt out
.endc
.end
"""
    return deck


def open_loop(folder):
    """Input offset, gain at the null and the differential swing at both ends."""
    coarse = measured(lambda: read_columns(folder / "open_loop_coarse.txt", 2))
    swing = (coarse[-1, 1] - coarse[0, 1]) / 2
    data = measured(lambda: read_columns(folder / "open_loop_fine.txt", 2))
    vin, out = data[:, 0], data[:, 1]
    if len(vin) < 100 or np.any(np.diff(vin) <= 0):
        raise BenchError("the fine open-loop sweep is too short or not rising")
    crossing = np.nonzero((out[:-1] < 0) & (out[1:] >= 0))[0]
    if len(crossing) != 1:
        raise BenchError(f"the open-loop output crosses zero {len(crossing)} times, once expected")
    k = crossing[0]
    null = vin[k] + (vin[k + 1] - vin[k]) * -out[k] / (out[k + 1] - out[k])
    near = np.abs(vin - null) <= 2 * OPEN_LOOP_STEP
    if np.count_nonzero(near) < 3:
        raise BenchError("too few points about the null to take the gain")
    gain = np.polyfit(vin[near] - null, out[near], 1)[0]
    if abs(null) > OPEN_LOOP_SPAN / 2 or gain <= 0 or swing <= 0:
        raise BenchError(f"implausible open loop: offset {null * 1e3:.3f} mV, gain {gain:.4g}, swing {swing:.4g} V")
    return null, gain, swing


def blocks_deck(env):
    """Integrator bank transcapacitance and pole bank at every code, and the resistor unit."""
    vdd = env["vdd"]
    deck = core_deck(env, "LAKRO banks at every code and the resistor unit", drains="drvp drvn")
    deck += f"""* Inputs held and outputs driven in antiphase, the drains held apart from the outputs.
* A common-mode drive would move the first stage through the CMFB and add the input pair's
* gate-drain current to the bank, which the integrator in its loop never sees.
vip vinp 0 {VCM}
vin vinn 0 {VCM}
vop voutp 0 dc {VCM} ac 1 180
von voutn 0 dc {VCM} ac 1
vdp drvp 0 {VCM}
vdn drvn 0 {VCM}

* Pole bank, one of its twelve repeats, top at the input common mode
vpole ptop 0 dc {VCM} ac 1
xpole ptop 0 d0 d1 d2 d3 d4 0 lakro_capbank

* Resistor unit about 0.5 V
vra ra 0 {VCM + RUNIT_DROP / 2}
vrb rb 0 {VCM - RUNIT_DROP / 2}
xrunit ra rb 0 lakro_runit

.control
op
let runit = {RUNIT_DROP} / abs(i(vra))
print runit
"""
    omega = 2 * math.pi * BANK_FREQUENCY
    for code in CODES:
        deck += "".join(f"alter @vd{bit}[dc] = {vdd * ((code >> bit) & 1)}\n" for bit in range(5))
        deck += f"""ac lin 1 {BANK_FREQUENCY} {BANK_FREQUENCY}
let bankp = abs(imag(i(vip))) / {omega}
let bankn = abs(imag(i(vin))) / {omega}
let pole = abs(imag(i(vpole))) / {omega}
print bankp bankn pole
"""
    return deck + ".endc\n.end\n"


def null_deck(env, null, nets):
    """Operating point and open-loop response at the null, the banks loading the outputs."""
    deck = core_deck(env, "LAKRO OTA at its null") + differential_input(null, ac=True)
    deck += f""".control
op
let stagep = v(xcore.{nets[0]})
let stagen = v(xcore.{nets[1]})
let outp = v(voutp)
let outn = v(voutn)
print stagep stagen outp outn
ac dec 40 100k 5g
let gain = mag(v(voutp) - v(voutn))
wrdata null_ac.txt gain
.endc
.end
"""
    return deck


def unity_frequency(freq, gain, dc_gain, at=TARGET):
    """Unity frequency of the one-pole response that matches the open-loop gain at a frequency.

    Above some 300 MHz the feedforward through the input pair and the Miller capacitors holds
    the gain near 1, so the crossing itself says nothing about the dominant pole.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the open-loop sweep does not reach {at:g} Hz")
    magnitude = 10 ** np.interp(math.log10(at), np.log10(freq), np.log10(gain))
    if not 1 < magnitude < dc_gain:
        raise MeasureError(f"open-loop gain {magnitude:.4g} at {at:g} Hz lies outside 1 to the DC gain")
    return at * magnitude * dc_gain / math.sqrt(dc_gain ** 2 - magnitude ** 2)


def stage_deck(env, null, nets, held):
    """First stage alone: its outputs and the OTA's outputs held at the null's operating point."""
    deck = core_deck(env, "LAKRO OTA first stage") + differential_input(null)
    deck += f"""* Held at the operating point
vhp xcore.{nets[0]} 0 {held['stagep']:.9g}
vhn xcore.{nets[1]} 0 {held['stagen']:.9g}
vhop voutp 0 {held['outp']:.9g}
vhon voutn 0 {held['outn']:.9g}

.control
dc vdiff {null - STAGE_SPAN:.9g} {null + STAGE_SPAN:.9g} {STAGE_STEP}
let idiff = i(vhp) - i(vhn)
wrdata stage.txt idiff
.endc
.end
"""
    return deck


def cubic_ratio(vin, current, null):
    """a3 = g3 / g1 of a fifth-order fit of the differential current about the null."""
    x = np.asarray(vin, float) - null
    current = np.asarray(current, float)
    if len(x) < 11 or not np.all(np.isfinite(current)):
        raise MeasureError("the first-stage sweep is too short or not finite")
    scale = np.max(np.abs(x))
    coefficients = np.polynomial.polynomial.polyfit(x / scale, current, 5)
    g1, g3 = coefficients[1] / scale, coefficients[3] / scale ** 3
    if g1 == 0:
        raise MeasureError("the first stage has no gain at the null")
    return g3 / g1, g1


def code_span_pct(bank, nominal=NOMINAL_CODE):
    """Smaller side of the bank's range from the lowest to the highest code about the nominal code, in percent."""
    bank = np.asarray(bank, float)
    if bank.ndim != 1 or len(bank) <= nominal or np.any(bank <= 0) or np.any(np.diff(bank) <= 0):
        raise MeasureError("the bank capacitance must be positive and rise with the code")
    low = (bank[nominal] - bank[0]) / bank[nominal]
    high = (bank[-1] - bank[nominal]) / bank[nominal]
    return 100 * min(low, high)


def nearest_code(corners, target=TARGET):
    """Code whose corner lies nearest the target; the lower code wins a tie."""
    corners = np.asarray(corners, float)
    if corners.ndim != 1 or len(corners) == 0 or not np.all(np.isfinite(corners)) or np.any(corners <= 0):
        raise MeasureError("the corners must be positive numbers")
    return int(np.argmin(np.abs(corners - target)))


def extract(env):
    """Every model parameter from the blocks at this corner."""
    folder, netlist = env["folder"], env["netlist"]
    nets = stage_nets(netlist)
    print(f"first-stage nets {nets[0]} and {nets[1]}", flush=True)
    _, blocks = run_each(folder, {"open_loop.sp": open_loop_deck(env), "blocks.sp": blocks_deck(env)})
    null, gain, swing = open_loop(folder)
    print(f"open loop: offset {null * 1e3:.4f} mV, gain {gain:.1f}, swing {swing:.3f} V", flush=True)

    # Banks and resistor unit
    bank_p, bank_n = values(blocks, "bankp"), values(blocks, "bankn")
    pole, runit = values(blocks, "pole"), values(blocks, "runit")
    if len(bank_p) != len(CODES) or len(bank_n) != len(CODES) or len(pole) != len(CODES) or len(runit) != 1:
        raise BenchError("the bank deck printed the wrong number of values")
    bank = (np.array(bank_p) + np.array(bank_n)) / 2
    mismatch = np.max(np.abs(np.array(bank_p) / np.array(bank_n) - 1))
    print(f"banks: {bank[0] * 1e12:.4f} to {bank[-1] * 1e12:.4f} pF, sides apart by at most {mismatch * 100:.3f}%",
          flush=True)

    # Operating point and unity frequency at the null
    log = fixture.run_ngspice(folder, "null.sp", null_deck(env, null, nets))
    held = {name: values(log, name)[0] for name in ("stagep", "stagen", "outp", "outn")}
    if abs(held["outp"] - held["outn"]) > 0.1:
        raise BenchError(f"the outputs at the null are {held['outp']:.4f} and {held['outn']:.4f} V, not balanced")
    data = measured(lambda: read_columns(folder / "null_ac.txt", 2))
    fu = measured(lambda: unity_frequency(data[:, 0], data[:, 1], gain))

    # First stage alone
    fixture.run_ngspice(folder, "stage.sp", stage_deck(env, null, nets, held))
    data = measured(lambda: read_columns(folder / "stage.txt", 2))
    a3, g1 = measured(lambda: cubic_ratio(data[:, 0], data[:, 1], null))

    return Parameters({
        "a0": gain, "fu_mhz": fu / 1e6, "vswing_v": swing, "a3_per_v2": a3, "offset_mv": null * 1e3,
        "stage_gm_ms": abs(g1) * 1e3, "r_unit_ohm": runit[0], "c12_pf": bank[NOMINAL_CODE] * 1e12,
        "pole12_pf": pole[NOMINAL_CODE] * POLE_REPEATS * 1e12,
        "bank_ff": list(bank * 1e15), "pole_pf": [value * POLE_REPEATS * 1e12 for value in pole],
    })


def write_parameters(folder, parameters):
    lines = [f"{name} {value:.9g}" for name, value in parameters.items() if not isinstance(value, list)]
    lines += [f"bank_ff_{code} {parameters['bank_ff'][code]:.9g}" for code in CODES]
    lines += [f"pole_pf_{code} {parameters['pole_pf'][code]:.9g}" for code in CODES]
    (folder / "params.txt").write_text("\n".join(lines) + "\n")


def driver(suffix, source=None, load=True):
    """The bench's 100 ohm a side around one channel instance, and its load."""
    lines = [f"vin{suffix} vin{suffix} 0 {source}"] if source else []
    lines += [f"einp{suffix} inp_src{suffix} vcm vin{suffix} 0 0.5",
             f"einn{suffix} inn_src{suffix} vcm vin{suffix} 0 -0.5",
             f"rinp{suffix} inp_src{suffix} inp{suffix} 100",
             f"rinn{suffix} inn_src{suffix} inn{suffix} 100"]
    if load:
        lines += [f"cloadp{suffix} outp{suffix} 0 1p", f"cloadn{suffix} outn{suffix} 0 1p",
                  f"rload{suffix} outp{suffix} outn{suffix} 50k"]
    return lines


def model_includes():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run 'make model' first")
    return [f".include {CHANNEL}", f"vvcm vcm 0 {VCM}"]


def sweep_deck(parameters):
    lines = ["* LAKRO model at every code", *model_includes()]
    for code in CODES:
        lines += [f"* Code {code}", *driver(code, "dc 0 ac 1"),
                  f"x{code} inp{code} inn{code} outp{code} outn{code} vcm lakro_model_channel {parameters.instance(code)}"]
    gains = " ".join(f"g{code}" for code in CODES)
    lines += ["", ".control", f"pre_osdi {OSDI}", SWEEP]
    lines += [f"let g{code} = mag(v(outp{code}) - v(outn{code})) / mag(v(vin{code}))" for code in CODES]
    lines += [f"wrdata model_ac.txt {gains}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_sweep(folder, parameters):
    fixture.run_ngspice(folder, "model_ac.sp", sweep_deck(parameters))
    data = measured(lambda: read_columns(folder / "model_ac.txt", 2 * len(CODES)))
    return [measured(lambda: corner_3db(data[:, 2 * code], data[:, 2 * code + 1])) for code in CODES]


def transistor_deck(env, codes):
    vdd = env["vdd"]
    deck = fixture.preamble(env, "LAKRO channel at the checked codes") + fixture.surroundings(env, "ac")
    deck += fixture.held_logic(vdd, fixture.code_levels(codes[0]))
    deck += ".control\n"
    for code in codes:
        levels = fixture.code_levels(code)
        deck += "".join(f"alter @vl_c{bit}[dc] = {vdd * levels[f'l_c{bit}']}\n" for bit in range(5))
        deck += f"""{SWEEP}
let gain = mag(v(outp) - v(outn))
wrdata transistor_c{code}.txt gain
"""
    return deck + ".endc\n.end\n"


def transistor_corners(folder, codes):
    corners = {}
    for code in codes:
        data = measured(lambda: read_columns(folder / f"transistor_c{code}.txt", 2))
        corners[code] = measured(lambda: corner_3db(data[:, 0], data[:, 1]))
    return corners


def tone_deck(parameters, code, amplitudes):
    """The model at one code with two equal tones, one instance for each amplitude."""
    stop = SETTLE + WINDOWS * WINDOW
    lines = ["* LAKRO model, two tones out of band", *model_includes()]
    vectors = []
    for k, amplitude in enumerate(amplitudes):
        lines += [f"* Tones of {amplitude} V each", f"vlow{k} low{k} 0 dc 0 sin(0 {amplitude} {TONE_LOW})",
                  f"vhigh{k} vin{k} low{k} dc 0 sin(0 {amplitude} {TONE_HIGH}) ac 1", *driver(k),
                  f"x{k} inp{k} inn{k} outp{k} outn{k} vcm lakro_model_channel {parameters.instance(code)}"]
        vectors += [f"pins{k}", f"out{k}"]
    # Steps fixed at the largest one: steps chosen by the truncation error follow the tones'
    # envelope and leave a product of their own some 110 dB below the tones
    lines += ["", ".options reltol=1e-7 abstol=1e-16 vntol=1e-10 method=gear maxord=2 trtol=1e7", ".control",
              f"pre_osdi {OSDI}", f"ac lin 1 {PRODUCT} {PRODUCT}"]
    for k in range(len(amplitudes)):
        lines += [f"let gain{k} = mag(v(outp{k}) - v(outn{k})) / mag(v(inp{k}) - v(inn{k}))", f"print gain{k}"]
    lines += [f"tran 0.25n {stop} 0 0.25n"]
    for k in range(len(amplitudes)):
        lines += [f"let pins{k} = v(inp{k}) - v(inn{k})", f"let out{k} = v(outp{k}) - v(outn{k})"]
    lines += [f"wrdata model_tones.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectrum_rms(time, signal, start, frequencies, window=WINDOW):
    """Rms amplitude at each frequency, from an FFT over whole windows after start.

    Every frequency must be a multiple of 1 / window, so that it falls on an exact bin.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 64:
        raise MeasureError("a record needs matching arrays of at least 64 points")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the record holds nan or inf, or its time does not rise")
    count = int(math.floor((time[-1] - start) / window * (1 + 1e-9)))
    if count < 1 or start < time[0]:
        raise MeasureError("the record holds no whole window after its settling part")
    span = count * window
    bins = [f * span for f in frequencies]
    if any(abs(b - round(b)) > 1e-6 or round(b) < 1 for b in bins):
        raise MeasureError("a frequency is not a whole multiple of the window's bin")
    highest = max(round(b) for b in bins)
    points = 1 << max(10, int(math.ceil(math.log2(8 * highest))))
    grid = time[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / points
    return [float(np.sqrt(2) * abs(spectrum[round(b)])) for b in bins]


def iip3_dbv(time, pins, out, gain, start):
    """IIP3 in dBV rms from a two-tone record: the tones at the pins, the product referred back by gain."""
    low, high = spectrum_rms(time, pins, start, [TONE_LOW, TONE_HIGH])
    product = spectrum_rms(time, out, start, [PRODUCT])[0]
    if gain <= 0 or product <= 0 or low <= 0 or high <= 0:
        raise MeasureError("no tone, product or gain to take IIP3 from")

    # The product goes as the low tone squared times the high one, so the tone level is weighted so
    tone = (2 * 20 * math.log10(low) + 20 * math.log10(high)) / 3
    referred = 20 * math.log10(product / gain)
    return tone + (tone - referred) / 2, tone, referred


def model_iip3(folder, parameters, code):
    """Model IIP3 at each tone amplitude, with the tones and product in dBV."""
    log = fixture.run_ngspice(folder, "model_tones.sp", tone_deck(parameters, code, TONE_AMPLITUDES))
    data = measured(lambda: read_columns(folder / "model_tones.txt", 4 * len(TONE_AMPLITUDES)))
    results = []
    for k in range(len(TONE_AMPLITUDES)):
        gain = values(log, f"gain{k}")[0]
        results.append(measured(lambda: iip3_dbv(data[:, 0], data[:, 4 * k + 1], data[:, 4 * k + 3], gain, SETTLE)))
    return results


def main():
    env = fixture.environment()
    folder = env["folder"]
    print(f"model at {env['corner']}, vdd {env['vdd']} V", flush=True)
    parameters = extract(env)
    write_parameters(folder, parameters)
    print(f"parameters: a0 {parameters['a0']:.1f}, fu {parameters['fu_mhz']:.2f} MHz, "
          f"swing {parameters['vswing_v']:.3f} V, a3 {parameters['a3_per_v2']:.2f} /V2, "
          f"unit {parameters['r_unit_ohm']:.2f} ohm, bank {parameters['c12_pf']:.4f} pF at code 12", flush=True)

    # Model at every code
    corners = model_sweep(folder, parameters)
    lines = ["code,bank_ff,pole_pf,f3db_mhz"]
    for code in CODES:
        print(f"sweep code {code} bank {parameters['bank_ff'][code]:.2f} fF corner {corners[code] / 1e6:.4f} MHz")
        lines.append(f"{code},{parameters['bank_ff'][code]:.4f},{parameters['pole_pf'][code]:.4f},"
                     f"{corners[code] / 1e6:.6f}")
    (folder / "model_sweep.csv").write_text("\n".join(lines) + "\n")
    nearest = measured(lambda: nearest_code(corners))
    codes = sorted(set(CHECKED_CODES) | {nearest})

    # Transistors at the checked codes, and the model's two-tone beside them
    fixture.run_ngspice(folder, "transistor_ac.sp", transistor_deck(env, codes))
    iip3 = model_iip3(folder, parameters, nearest)
    measured_corners = transistor_corners(folder, codes)
    lines = ["code,model_mhz,transistor_mhz,error_pct"]
    errors = []
    for code in codes:
        error = (corners[code] - measured_corners[code]) / measured_corners[code] * 100
        errors.append(abs(error))
        print(f"checked code {code} model {corners[code] / 1e6:.4f} MHz transistors "
              f"{measured_corners[code] / 1e6:.4f} MHz error {error:+.3f}%")
        lines.append(f"{code},{corners[code] / 1e6:.6f},{measured_corners[code] / 1e6:.6f},{error:.4f}")
    (folder / "transistor.csv").write_text("\n".join(lines) + "\n")
    for amplitude, (value, tone, referred) in zip(TONE_AMPLITUDES, iip3):
        print(f"two tones of {amplitude} V at the source: tone {tone:.2f} dBV at the pins, "
              f"product {referred:.2f} dBV referred to the input, IIP3 {value:.2f} dBV")
    slope = (iip3[0][2] - iip3[1][2]) / (iip3[0][1] - iip3[1][1])

    figures = {name: value for name, value in parameters.items() if not isinstance(value, list)}
    figures |= {"nearest_code": nearest, "corner_error_pct": max(errors),
                "code_span_pct": measured(lambda: code_span_pct(parameters["bank_ff"])),
                "iip3_dbv": iip3[0][0], "iip3_half_amplitude_dbv": iip3[1][0], "im3_slope": slope,
                "core_vg_ff": fixture.drawn_core_ff(env["netlist"])}
    fixture.report(figures)


if __name__ == "__main__":
    fixture.main_guard(main)
