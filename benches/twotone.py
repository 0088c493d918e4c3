"""Out-of-band IIP3 of the transistor channel against the model, at one corner"""

import fixture
import model
from fixture import BenchError
from measure import read_columns

AMPLITUDE = model.TONE_AMPLITUDES[0]
WINDOWS = 1
STEP = 0.5e-9


def tone_deck(env, code, amplitude, stop):
    """The transistor channel at one code with the model's two tones at the source."""
    drive = f"dc 0 ac 1 sin(0 {amplitude} {model.TONE_HIGH})"
    deck = fixture.preamble(env, "LAKRO channel, two tones out of band") + fixture.surroundings(env, drive)
    single = f"vin vin 0 {drive}\n"
    if deck.count(single) != 1:
        raise BenchError("the surroundings have no single source line to add the second tone to")
    deck = deck.replace(single, f"vlow low 0 dc 0 sin(0 {amplitude} {model.TONE_LOW})\nvin vin low {drive}\n")
    deck += fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += f"""
* Steps fixed at the largest one, as in the model's two-tone deck
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear maxord=2 trtol=1e7

.control
save v(inp) v(inn) v(outp) v(outn)
ac lin 1 {model.PRODUCT} {model.PRODUCT}
let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
print gain
tran {STEP} {stop} 0 {STEP}
let pins = v(inp) - v(inn)
let out = v(outp) - v(outn)
wrdata transistor_tones.txt pins out
.endc
.end
"""
    return deck


def transistor_iip3(env, code, amplitude, stop):
    log = fixture.run_ngspice(env["folder"], "transistor_tones.sp", tone_deck(env, code, amplitude, stop), minutes=60)
    data = model.measured(lambda: read_columns(env["folder"] / "transistor_tones.txt", 4))
    gain = model.values(log, "gain")[0]
    return model.measured(lambda: model.iip3_dbv(data[:, 0], data[:, 1], data[:, 3], gain, model.SETTLE))


def main():
    env = fixture.environment()
    folder = env["folder"]
    print(f"two tones at {env['corner']}, vdd {env['vdd']} V", flush=True)

    # Model parameters, nearest code and the model's IIP3, as the model bench takes them
    parameters = model.extract(env)
    model.write_parameters(folder, parameters)
    corners = model.model_sweep(folder, parameters)
    code = model.measured(lambda: model.nearest_code(corners))
    print(f"nearest code {code}, model corner {corners[code] / 1e6:.4f} MHz", flush=True)
    model_value, model_tone, model_product = model.model_iip3(folder, parameters, code)[0]

    # Transistors with the same tones and code
    stop = model.SETTLE + WINDOWS * model.WINDOW
    value, tone, product = transistor_iip3(env, code, AMPLITUDE, stop)
    for name, (iip3, level, referred) in (("model", (model_value, model_tone, model_product)),
                                          ("transistors", (value, tone, product))):
        print(f"{name}: tone {level:.2f} dBV at the pins, product {referred:.2f} dBV referred to the input, "
              f"IIP3 {iip3:.2f} dBV")
    fixture.report({"code": code, "amplitude_v": AMPLITUDE, "model_iip3_dbv": model_value,
                    "transistor_iip3_dbv": value, "difference_db": model_value - value})


if __name__ == "__main__":
    fixture.main_guard(main)
