#!/usr/bin/env python3
"""Plate B step of the replica"""

import numpy as np

import fixture
from fixture import BenchError
from measure import MeasureError, read_columns

CODES = (0, 12, 31)
CHOPS = (0, 1)
STEPS = (0, 1, 2, 4, 5, 6)
UNITS = 28
EDGE = 100e-12
RESET = 20e-9
STATE = 20e-9
# Read window inside each state, from its start
# At slow_cold the slowest plate step (input 6 at code 0) comes within 30 uV of its level 10.6 ns
# after its edge and within 10 uV after 13.6 ns, and the first level after reset within 1 uV after
# 5.7 ns. The window opens at 13 ns and closes 1 ns before the next edge, and the step cap gives it
# at least six points.
WINDOW = (13e-9, 19e-9)
STEP_CAP = 1e-9
SETTLED = 0.01

SELECTS = [f"v(xdut.plate{index})" for index in range(7)]
CODE_LINES = [f"v(xdut.d{bit})" for bit in range(5)]
VECTORS = ["v(xdut.repp)", "v(xdut.repn)", "v(xdut.thh)", "v(xdut.thl)", "v(xdut.chop)", "v(xdut.rep_rst)",
           "v(xdut.rep_int)"] + CODE_LINES + SELECTS


# Schedule

def schedule():
    """Logic levels from each instant on, and the read windows with the state each one asks for.

    Every code and chop state starts with the replica in reset and plate B at vcm. Once released
    with R_rep steered away, plate B steps to each input k and back to vcm, so each step has a
    vcm level on either side.
    """
    states, windows = [], []
    time = 0.0
    for chop in CHOPS:
        for code in CODES:
            states.append((time, fixture.code_levels(code, l_rst=1, l_calen=1, l_chop=chop)))
            time += RESET
            sequence = [fixture.PLATE_VCM]
            for plate in STEPS:
                sequence += [plate, fixture.PLATE_VCM]
            for plate in sequence:
                levels = fixture.code_levels(code, l_calen=1, l_chop=chop)
                levels |= {f"l_plate{index}": int(index == plate) for index in range(7)}
                states.append((time, levels))
                windows.append({"code": code, "chop": chop, "plate": plate,
                                "start": time + WINDOW[0], "stop": time + WINDOW[1]})
                time += STATE
    return states, windows, time


def sources(vdd, states):
    """One source a logic line, a PWL where the line moves."""
    lines = ["* Logic lines, held or stepped"]
    for name in fixture.LOGIC_LINES:
        values = [levels[name] for _, levels in states]
        if len(set(values)) == 1:
            lines.append(f"v{name} {name} 0 {vdd * values[0]:g}")
            continue
        points = [(0.0, values[0])]
        for (when, levels), before in zip(states[1:], values):
            if levels[name] != before:
                points += [(when, before), (when + EDGE, levels[name])]
        pairs = " ".join(f"{when:.6g} {vdd * value:g}" for when, value in points)
        lines.append(f"v{name} {name} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def deck(env):
    states, windows, stop = schedule()
    text = fixture.preamble(env, "LAKRO replica plate step") + fixture.surroundings(env)
    text += sources(env["vdd"], states)

    # Use Gear integration because the trapezoidal rule rings on the replica outputs, and KLU, which
    # takes at least a sixth off Sparse's time here
    text += f""".option method=gear
.option klu
.control
save {' '.join(VECTORS)}
tran 0.2n {stop:.6g} 0 {STEP_CAP:g}
wrdata plate.txt {' '.join(VECTORS)}
.endc
.end
"""
    return text, windows


# Measurement

def level(time, wave, start, stop):
    """Time average of a piecewise-linear record between two instants inside it."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(values, times) / (stop - start))


def logic_state(time, waves, window, vdd):
    """Plate input, code and chop that the driver outputs hold through a window, each line clearly high or low."""
    inside = (time >= window["start"]) & (time <= window["stop"])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the record holds too few points from {window['start'] * 1e9:.2f} ns")

    def high(name):
        if name not in waves:
            raise MeasureError(f"the record lacks {name}")
        values = waves[name][inside]
        if np.all(values > 0.8 * vdd):
            return True
        if np.all(values < 0.2 * vdd):
            return False
        raise MeasureError(f"{name} is neither high nor low from {window['start'] * 1e9:.2f} ns")

    selected = [index for index, name in enumerate(SELECTS) if high(name)]
    if len(selected) != 1:
        raise MeasureError(f"plate inputs {selected} selected from {window['start'] * 1e9:.2f} ns, one wanted")
    if high("v(xdut.rep_rst)") or high("v(xdut.rep_int)"):
        raise MeasureError(f"the replica is in reset or integrating from {window['start'] * 1e9:.2f} ns")
    code = sum(int(high(name)) << bit for bit, name in enumerate(CODE_LINES))
    return {"plate": selected[0], "code": code, "chop": int(high("v(xdut.chop)"))}


def plate_steps(time, waves, windows, vdd):
    """Each plate step against the vcm levels on either side of it, with the step that the circuit asks for."""
    time = np.asarray(time, float)
    if time.ndim != 1 or len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("the record's time must be one rising array")
    for name in ("v(xdut.repp)", "v(xdut.repn)", "v(xdut.thh)", "v(xdut.thl)"):
        if name not in waves:
            raise MeasureError(f"the record lacks {name}")
    residue = np.asarray(waves["v(xdut.repp)"]) - np.asarray(waves["v(xdut.repn)"])
    threshold = np.asarray(waves["v(xdut.thh)"]) - np.asarray(waves["v(xdut.thl)"])

    # Read every window and check its lines against the schedule
    readings = []
    for window in windows:
        state = logic_state(time, waves, window, vdd)
        wanted = {key: window[key] for key in ("plate", "code", "chop")}
        if state != wanted:
            raise MeasureError(f"the lines hold {state} from {window['start'] * 1e9:.2f} ns, not {wanted}")
        middle = (window["start"] + window["stop"]) / 2
        first = level(time, residue, window["start"], middle)
        second = level(time, residue, middle, window["stop"])
        readings.append(state | {"time": middle, "level": (first + second) / 2, "moving": second - first,
                                 "threshold": level(time, threshold, window["start"], window["stop"])})

    # Take each step from the vcm levels before and after it, interpolated to its own time
    steps = []
    for k, reading in enumerate(readings):
        if reading["plate"] == fixture.PLATE_VCM:
            continue
        neighbours = readings[k - 1:k + 2:2] if 0 < k < len(readings) - 1 else []
        same = [other for other in neighbours if other["plate"] == fixture.PLATE_VCM
                and (other["code"], other["chop"]) == (reading["code"], reading["chop"])]
        if len(same) != 2:
            raise MeasureError(f"plate input {reading['plate']} at code {reading['code']}, chop {reading['chop']} "
                               "has no vcm level on both sides")
        before, after = same
        reference = np.interp(reading["time"], [before["time"], after["time"]], [before["level"], after["level"]])
        expected = (reading["plate"] - 3) / 4 * reading["threshold"] / (UNITS + reading["code"])
        least = reading["threshold"] / 4 / (UNITS + reading["code"])
        for own in (before, reading, after):
            if abs(own["moving"]) > SETTLED * least:
                raise MeasureError(f"the replica still moves by {own['moving'] * 1e6:.1f} uV across the window at "
                                   f"{own['time'] * 1e9:.2f} ns, against a quarter step of {least * 1e6:.1f} uV")
        steps.append({"plate": reading["plate"], "code": reading["code"], "chop": reading["chop"],
                      "measured": reading["level"] - reference, "expected": expected})
    return steps


def step_error(steps, codes=CODES, chops=CHOPS, plates=STEPS):
    """Largest |measured / expected - 1| over every step, each case present once and of the right sign."""
    cases = [(step["code"], step["chop"], step["plate"]) for step in steps]
    wanted = [(code, chop, plate) for code in codes for chop in chops for plate in plates]
    missing = sorted(set(wanted) - set(cases))
    if missing or len(cases) != len(set(cases)) or set(cases) - set(wanted):
        raise MeasureError(f"the steps do not hold each case once: missing {missing}")
    worst = 0.0
    for step in steps:
        if step["expected"] == 0 or not np.isfinite(step["measured"]):
            raise MeasureError(f"step {step} has no expected size or no measured value")
        if step["measured"] * step["expected"] <= 0:
            raise MeasureError(f"plate input {step['plate']} at code {step['code']}, chop {step['chop']} moved the "
                               f"replica by {step['measured'] * 1e3:+.3f} mV against {step['expected'] * 1e3:+.3f} mV")
        worst = max(worst, abs(step["measured"] / step["expected"] - 1))
    return 100 * worst


def main():
    env = fixture.environment()
    print(f"plate: stepping plate B at {env['corner']}, vdd {env['vdd']} V", flush=True)
    text, windows = deck(env)
    fixture.run_ngspice(env["folder"], "plate.sp", text)
    try:
        data = read_columns(env["folder"] / "plate.txt", 2 * len(VECTORS))
        waves = {name: data[:, 2 * k + 1] for k, name in enumerate(VECTORS)}
        steps = plate_steps(data[:, 0], waves, windows, env["vdd"])
        for step in steps:
            print(f"code {step['code']:2d} chop {step['chop']} plate {step['plate']}: "
                  f"{step['measured'] * 1e3:+.4f} mV against {step['expected'] * 1e3:+.4f} mV "
                  f"({100 * (step['measured'] / step['expected'] - 1):+.2f}%)", flush=True)
        error = step_error(steps)
    except MeasureError as problem:
        raise BenchError(str(problem)) from None
    fixture.report({"step_error_pct": error, "core_vg_ff": fixture.drawn_core_ff(env["netlist"])})


if __name__ == "__main__":
    fixture.main_guard(main)
