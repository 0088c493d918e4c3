"""Corner drift over temperature with the code held"""

import math
import re

import cal
import fixture
from fixture import BenchError
from measure import MeasureError, corner_3db, read_columns

CAL_TEMP = 27
TEMPS = {"27c": 27, "m40c": -40, "85c": 85}
# Top resistor of the reference ladder, whose current follows res_high_po's temperature coefficient
PROBE = "@r.xdut.xlad.xtop.rbody[i]"


def calibration_header(env):
    """The corner's header, or a copy of it at 27 C when the corner runs at another temperature."""
    text = env["header"].read_text()
    found = re.findall(r"(?mi)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{env['header']} holds {len(found)} .temp lines, one expected")
    try:
        temp = float(found[0])
    except ValueError:
        raise BenchError(f"unreadable .temp {found[0]} in {env['header']}") from None
    if temp == CAL_TEMP:
        return env["header"]

    # Calibrate at 27 C at the corner's process and supply, because the code is the one found at 27 C
    copy = env["folder"] / "header_27c.spice"
    copy.write_text(re.sub(r"(?mi)^\.temp\s+\S+\s*$", f".temp {CAL_TEMP}", text))
    print(f"the corner runs at {temp:g} C, so the calibration uses {copy.name} at {CAL_TEMP} C", flush=True)
    return copy


def sweeps(env, code):
    """One deck: the .ac at each temperature with the code held, the .lib load paid once."""
    deck = fixture.preamble(env, "LAKRO response over temperature at the found code")
    deck += fixture.surroundings(env, "ac") + fixture.held_logic(env["vdd"], fixture.code_levels(code))
    deck += ".control\n"
    for index, (name, temp) in enumerate(TEMPS.items()):
        deck += f"* Response at {temp} C\noption temp={temp}\nop\n"
        if index == 0:
            deck += f"print {fixture.MISMATCH_DEVICE}\n"
        deck += f"""let vth_{name} = {fixture.MISMATCH_DEVICE}
let probe_{name} = {PROBE}
print vth_{name} probe_{name}
ac dec 40 1k 30meg
let gain = mag(v(outp) - v(outn))
wrdata ac_{name}.txt gain
"""
    deck += ".endc\n.end\n"
    log = fixture.run_ngspice(env["folder"], "drift_ac.sp", deck)
    check_temps(log, [temp for temp in TEMPS.values() for _ in range(2)])
    return log


def check_temps(log, wanted):
    """Every analysis in the log, .op and .ac alike, must have run at the temperature asked for."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    try:
        temps = [float(value) for value in found]
    except ValueError:
        raise BenchError(f"unreadable analysis temperature among {found}") from None
    if temps != [float(temp) for temp in wanted]:
        raise BenchError(f"the analyses ran at {temps} C, not {wanted} C")


def corner_drift_pct(corners, reference="27c"):
    """Largest change of the corner from the reference temperature's, in percent."""
    if reference not in corners or any(not corner > 0 for corner in corners.values()):
        raise BenchError(f"no drift from corners {corners}")
    base = corners[reference]
    return max(abs(corner - base) / base for corner in corners.values()) * 100


def corner_at(folder, name):
    try:
        data = read_columns(folder / f"ac_{name}.txt", 2)
        return corner_3db(data[:, 0], data[:, 1])
    except MeasureError as error:
        raise BenchError(f"ac_{name}.txt: {error}") from None


def main():
    env = fixture.environment()
    env["header"] = calibration_header(env)
    print(f"calibrating at {env['corner']}, {CAL_TEMP} C, vdd {env['vdd']} V", flush=True)
    try:
        sample_tran, time, waves = cal.transient(env)
    except MeasureError as error:
        raise BenchError(f"calibration record: {error}") from None
    code = cal.search_result(env, time, waves)["code"]
    print(f"search done: code {code}", flush=True)

    log = sweeps(env, code)
    sample_ac = fixture.printed(log, fixture.MISMATCH_DEVICE)
    if not math.isclose(sample_tran, sample_ac, rel_tol=1e-9, abs_tol=1e-12):
        raise BenchError(f"the two decks drew different mismatch samples "
                         f"(bias device Vth {sample_tran} and {sample_ac})")

    # Show that the devices followed each temperature
    vth = {name: fixture.printed(log, f"vth_{name}") for name in TEMPS}
    probe = {name: fixture.printed(log, f"probe_{name}") for name in TEMPS}
    for name, temp in TEMPS.items():
        print(f"{temp:+4d} C: bias device Vth {vth[name] * 1e3:.2f} mV, ladder current {probe[name] * 1e6:.3f} uA",
              flush=True)
    if len(set(vth.values())) != len(TEMPS) or len(set(probe.values())) != len(TEMPS):
        raise BenchError("a device value is the same at two temperatures, so the temperature did not take")

    corners = {name: corner_at(env["folder"], name) for name in TEMPS}
    drift = corner_drift_pct(corners)
    fixture.report({"code": code, "f3db_27c_mhz": corners["27c"] / 1e6, "f3db_m40c_mhz": corners["m40c"] / 1e6,
                    "f3db_85c_mhz": corners["85c"] / 1e6, "corner_drift_pct": drift,
                    "bias_vth_v": sample_tran})


if __name__ == "__main__":
    fixture.main_guard(main)
