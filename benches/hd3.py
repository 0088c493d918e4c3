"""Third harmonic at 1 Vppd output after calibration"""

import math

import numpy as np

import cal
import fixture
from measure import hd3_dbc, read_columns

OUTPUT_PEAK = 0.5
SETTLE_PERIODS = 3
MEASURED_PERIODS = 4

# Tone of each mode, and the step limit that holds 400 points a period
TONES = {"wcdma": 500e3, "gsm": 25e3}
POINTS_PER_PERIOD = 400


def passband_gain(env, code, mode):
    """Gain at the tone, to size the input for the wanted output."""
    frequency = TONES[mode]
    deck = fixture.preamble(env, f"LAKRO gain at the {mode} tone")
    deck += fixture.surroundings(env, "ac", gsm=mode == "gsm")
    deck += fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += f""".control
ac lin 1 {frequency} {frequency}
let gain = mag(v(outp) - v(outn))
print gain
.endc
.end
"""
    return fixture.printed(fixture.run_ngspice(env["folder"], f"hd3_gain_{mode}.sp", deck), "gain")


def tone(env, code, amplitude, mode):
    frequency = TONES[mode]
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) / frequency
    step = 1 / (frequency * POINTS_PER_PERIOD)
    deck = fixture.preamble(env, f"LAKRO {mode} tone at the found code")
    deck += fixture.surroundings(env, f"dc 0 sin(0 {amplitude} {frequency})", gsm=mode == "gsm")
    deck += fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += f""".control
save v(outp) v(outn)
tran {step / 2:g} {stop:g} 0 {step:g}
let out = v(outp) - v(outn)
wrdata tone_{mode}.txt out
.endc
.end
"""
    fixture.run_ngspice(env["folder"], f"hd3_tone_{mode}.sp", deck, minutes=30)
    data = read_columns(env["folder"] / f"tone_{mode}.txt", 2)
    return data[:, 0], data[:, 1]


def third_harmonic(env, code, mode):
    """Output swing and HD3 of one mode's tone at 1 Vppd out."""
    frequency = TONES[mode]
    gain = passband_gain(env, code, mode)
    amplitude = OUTPUT_PEAK / gain
    print(f"{mode}: gain {20 * math.log10(gain):+.2f} dB at {frequency / 1e3:.0f} kHz, input {amplitude * 2e3:.0f} mVppd",
          flush=True)
    time, out = tone(env, code, amplitude, mode)
    tail = time > SETTLE_PERIODS / frequency
    return float(np.ptp(out[tail])), hd3_dbc(time, out, frequency, MEASURED_PERIODS)


def main():
    env = fixture.environment()
    print(f"calibrating at {env['corner']}, vdd {env['vdd']} V", flush=True)
    _, time, waves = cal.transient(env)
    code = cal.search_result(env, time, waves)["code"]
    print(f"code {code}", flush=True)
    swing, hd3 = third_harmonic(env, code, "wcdma")
    swing_gsm, hd3_gsm = third_harmonic(env, code, "gsm")
    fixture.report({"code": code, "output_vppd": swing, "hd3_dbc": hd3, "output_gsm_vppd": swing_gsm,
                    "hd3_gsm_dbc": hd3_gsm, "core_vg_ff": fixture.drawn_core_ff(env["netlist"])})


if __name__ == "__main__":
    fixture.main_guard(main)
