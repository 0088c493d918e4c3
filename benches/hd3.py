"""Third harmonic at 1 Vppd output after calibration"""

import math

import numpy as np

import cal
import fixture
from measure import hd3_dbc, read_columns

TONE = 500e3
OUTPUT_PEAK = 0.5
SETTLE_PERIODS = 3
MEASURED_PERIODS = 4


def passband_gain(env, code):
    """Gain at the tone, to size the input for the wanted output."""
    deck = fixture.preamble(env, "LAKRO gain at the tone") + fixture.surroundings(env, "ac")
    deck += fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += f""".control
ac lin 1 {TONE} {TONE}
let gain = mag(v(outp) - v(outn))
print gain
.endc
.end
"""
    return fixture.printed(fixture.run_ngspice(env["folder"], "hd3_gain.sp", deck), "gain")


def tone(env, code, amplitude):
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) / TONE
    deck = fixture.preamble(env, "LAKRO tone at the found code")
    deck += fixture.surroundings(env, f"dc 0 sin(0 {amplitude} {TONE})")
    deck += fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += f""".control
save v(outp) v(outn)
tran 2n {stop} 0 5n
let out = v(outp) - v(outn)
wrdata tone.txt out
.endc
.end
"""
    fixture.run_ngspice(env["folder"], "hd3_tone.sp", deck)
    data = read_columns(env["folder"] / "tone.txt", 2)
    return data[:, 0], data[:, 1]


def main():
    env = fixture.environment()
    print(f"calibrating at {env['corner']}, vdd {env['vdd']} V", flush=True)
    _, time, waves = cal.transient(env)
    code = cal.search_result(env, time, waves)["code"]
    gain = passband_gain(env, code)
    amplitude = OUTPUT_PEAK / gain
    print(f"code {code}, gain {20 * math.log10(gain):+.2f} dB at {TONE / 1e3:.0f} kHz, input {amplitude * 2e3:.0f} mVppd", flush=True)
    time, out = tone(env, code, amplitude)
    tail = time > SETTLE_PERIODS / TONE
    swing = np.ptp(out[tail])
    fixture.report({"code": code, "output_vppd": float(swing), "hd3_dbc": hd3_dbc(time, out, TONE, MEASURED_PERIODS),
                    "core_vg_ff": fixture.drawn_core_ff(env["netlist"])})


if __name__ == "__main__":
    fixture.main_guard(main)
