#!/usr/bin/env python3
"""Input-referred noise of the OTA in the drawn core"""

import math

import numpy as np

import fixture
from fixture import BenchError
from measure import MeasureError, read_columns

VCM = 5 / 12 * fixture.VREF
CODE = 12
WHITE_AT = 10e6
START = 10.0
STOP = 100e6


def deck(env):
    """The drawn core with its loop closed for DC only, driven differentially at both inputs.

    Large inductors from each output to the input across its bank set the operating point of a
    unity-gain loop and open above a few hertz, where the 1 F capacitors put the source on the
    inputs. The noise at the outputs over the gain from the source is then the OTA's own.
    """
    code = "\n".join(f"vd{bit} d{bit} 0 {env['vdd'] * ((CODE >> bit) & 1):g}" for bit in range(5))
    return f"""* LAKRO OTA input-referred noise
.include {env['header']}
.include {env['netlist']}

* Supply, reference and code {CODE}
vsup vdd 0 {env['vdd']}
vvcm vcm 0 {VCM:.6g}
{code}

* Bias from the channel's generator, filter line 1
vcalen cal_en 0 0
vcalenb cal_enb 0 {env['vdd']}
xbias ib1 vdd vdd vdd vdd cal_en cal_enb 0 vdd vdd 0 lakro_bias

* Core, drains joined to the outputs as in every integrator
xcore vinp vinn voutp voutn voutp voutn d0 d1 d2 d3 d4 vcm ib1 0 vdd vdd 0 lakro_intcore

* Loop closed at DC only
lloopp voutn vinp 1e9
lloopn voutp vinn 1e9
vin vin 0 dc 0 ac 1
einp srcp vcm vin 0 0.5
einn srcn vcm vin 0 -0.5
cinp srcp vinp 1
cinn srcn vinn 1

* Output load
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
op
print v(vinp) v(vinn) v(voutp) v(voutn)
ac dec 10 {START:g} {STOP:g}
let gain = mag(v(voutp) - v(voutn))
wrdata ota_gain.txt gain
noise v(voutp,voutn) vin dec 20 {START:g} {STOP:g}
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
"""


def value_at(freq, values, at):
    """A positive spectrum's value at one frequency, interpolated on log scales."""
    freq, values = np.asarray(freq, float), np.asarray(values, float)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 8:
        raise MeasureError("a spectrum needs matching arrays of at least 8 points")
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("a spectrum needs rising positive frequencies and positive values")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the spectrum")
    return float(10 ** np.interp(math.log10(at), np.log10(freq), np.log10(values)))


def flicker_corner(freq, density, white):
    """Highest frequency below which the power density exceeds twice the white level.

    That is where the 1/f power equals the white power, read from the top down so that a
    bump of the white floor at low frequencies does not end the search early.
    """
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    value_at(freq, density, freq[0])
    if not white > 0:
        raise MeasureError("the white level must be positive")
    excess = 20 * np.log10(density / white) - 10 * math.log10(2)
    above = np.nonzero(excess > 0)[0]
    if len(above) == 0:
        raise MeasureError("the spectrum never rises 3 dB above the white level")
    k = above[-1]
    if k == len(freq) - 1:
        raise MeasureError("the spectrum is still 3 dB above the white level at its top")
    if excess[0] <= 0:
        raise MeasureError("the spectrum is not 3 dB above the white level at its bottom, so it holds no 1/f part")
    share = excess[k] / (excess[k] - excess[k + 1])
    return float(10 ** (math.log10(freq[k]) + share * math.log10(freq[k + 1] / freq[k])))


def main():
    env = fixture.environment()
    print(f"ota_noise: drawn core at {env['corner']}, vdd {env['vdd']} V, code {CODE}", flush=True)
    log = fixture.run_ngspice(env["folder"], "ota_noise.sp", deck(env))
    try:
        gain = read_columns(env["folder"] / "ota_gain.txt", 2)
        spectrum = read_columns(env["folder"] / "ota_noise.txt", 2)
        white = value_at(spectrum[:, 0], spectrum[:, 1], WHITE_AT)
        corner = flicker_corner(spectrum[:, 0], spectrum[:, 1], white)
        dc_gain = value_at(gain[:, 0], gain[:, 1], 1e3)
    except MeasureError as problem:
        raise BenchError(str(problem)) from None

    # Check the operating point of the inputs against vcm
    for name in ("v(vinp)", "v(vinn)"):
        value = fixture.printed(log, name)
        print(f"ota_noise: {name} at {value:.4f} V", flush=True)
        if abs(value - VCM) > 0.1:
            raise BenchError(f"{name} sits at {value:.3f} V, not near vcm {VCM:.3f} V")
    if dc_gain < 100:
        raise BenchError(f"the open-loop gain at 1 kHz is {dc_gain:.1f}, so the loop is not open at AC")
    fixture.report({"white_nv_rthz": white * 1e9, "flicker_corner_khz": corner / 1e3,
                    "gain_1khz_db": 20 * math.log10(dc_gain),
                    "core_vg_ff": fixture.drawn_core_ff(env["netlist"])})


if __name__ == "__main__":
    fixture.main_guard(main)
