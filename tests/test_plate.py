"""Plate step measurement against records with a known step"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import plate  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
THH, THL = 0.75, 0.25
DELAY = 0.3e-9
TAU = 1e-9


def step_size(state, gain):
    levels = state[1]
    if levels["l_rst"]:
        return 0.0
    code = sum(levels[f"l_c{bit}"] << bit for bit in range(5))
    selected = [index for index in range(7) if levels[f"l_plate{index}"]]
    return gain(selected[0], code) * (selected[0] - 3) / 4 * (THH - THL) / (28 + code)


def record(gain=lambda plate, code: 1.0, drift=0.0, points=None, stop=None, tau=TAU):
    """Driver outputs and replica outputs of a schedule, the replica settling after each state change."""
    states, windows, end = plate.schedule()
    stop = end if stop is None else stop
    time = np.linspace(0, stop, points or int(stop / 0.1e-9) + 1)
    starts = np.array([when for when, _ in states])
    index = np.searchsorted(starts, time, side="right") - 1

    residue = np.zeros_like(time)
    value = 0.0
    for number, (when, levels) in enumerate(states):
        target = step_size(states[number], gain)
        inside = index == number
        residue[inside] = target + (value - target) * np.exp(-(time[inside] - when) / tau)
        following = starts[number + 1] if number + 1 < len(states) else stop
        value = target + (value - target) * np.exp(-(following - when) / tau)
    residue += 2e-3 + drift * time

    def line(name):
        delayed = np.searchsorted(starts, time - DELAY, side="right") - 1
        return np.array([VDD * states[max(k, 0)][1][name] for k in delayed], float)

    waves = {"v(xdut.repp)": 0.5 + residue / 2, "v(xdut.repn)": 0.5 - residue / 2,
             "v(xdut.thh)": np.full_like(time, THH), "v(xdut.thl)": np.full_like(time, THL),
             "v(xdut.chop)": line("l_chop"), "v(xdut.rep_rst)": line("l_rst"), "v(xdut.rep_int)": line("l_int")}
    waves |= {f"v(xdut.d{bit})": line(f"l_c{bit}") for bit in range(5)}
    waves |= {f"v(xdut.plate{index})": line(f"l_plate{index}") for index in range(7)}
    return time, waves, windows


def figure(time, waves, windows):
    return plate.step_error(plate.plate_steps(time, waves, windows, VDD))


def test_schedule_covers_every_case():
    print("schedule: every plate input against vcm at codes 0, 12 and 31 in both chop states")
    states, windows, end = plate.schedule()
    cases = {(window["code"], window["chop"], window["plate"]) for window in windows}
    assert cases == {(code, chop, plate_input) for code in (0, 12, 31) for chop in (0, 1) for plate_input in range(7)}
    assert len(windows) == 6 * 13
    assert end == pytest.approx(6 * (20e-9 + 13 * 20e-9))


def test_windows_clear_of_every_edge():
    print("schedule: each window opens 13 ns after the last edge and closes 1 ns before the next")
    states, windows, end = plate.schedule()
    edges = np.array([when for when, _ in states] + [end])
    for window in windows:
        assert window["stop"] - window["start"] == pytest.approx(6e-9)
        last = edges[edges <= window["start"]].max()
        following = edges[edges > window["start"]].min()
        assert window["start"] - last == pytest.approx(13e-9)
        assert following - window["stop"] == pytest.approx(1e-9)


def test_sources_step_only_the_moving_lines():
    states, _, _ = plate.schedule()
    text = plate.sources(VDD, states)
    assert "vl_int l_int 0 0\n" in text
    assert f"vl_calen l_calen 0 {VDD:g}\n" in text
    assert "vl_plate0 l_plate0 0 pwl(" in text
    assert "vl_chop l_chop 0 pwl(" in text


def test_exact_step_reads_zero():
    print("plate: an exact step reads 0%")
    assert figure(*record()) == pytest.approx(0.0, abs=0.05)


def test_known_step_error():
    print("plate: a step 5% short reads 5%, with or without a drift of the held replica")
    assert figure(*record(gain=lambda plate_input, code: 0.95)) == pytest.approx(5.0, abs=0.05)
    assert figure(*record(gain=lambda plate_input, code: 0.95, drift=2e3)) == pytest.approx(5.0, abs=0.05)


def test_step_twice_its_size():
    assert figure(*record(gain=lambda plate_input, code: 2.0)) == pytest.approx(100.0, abs=0.1)


def test_worst_step_in_either_order():
    print("plate: the worst step is taken whichever code or input carries it")
    first = figure(*record(gain=lambda plate_input, code: 1.08 if code == 0 else 1.02))
    second = figure(*record(gain=lambda plate_input, code: 1.08 if code == 31 else 1.02))
    third = figure(*record(gain=lambda plate_input, code: 0.9 if plate_input == 6 else 0.97))
    fourth = figure(*record(gain=lambda plate_input, code: 0.9 if plate_input == 0 else 0.97))
    assert first == pytest.approx(8.0, abs=0.05)
    assert second == pytest.approx(8.0, abs=0.05)
    assert third == pytest.approx(10.0, abs=0.05)
    assert fourth == pytest.approx(10.0, abs=0.05)


def test_time_grid_does_not_move_the_figure():
    coarse = figure(*record(gain=lambda plate_input, code: 0.96, points=20001))
    fine = figure(*record(gain=lambda plate_input, code: 0.96, points=70001))
    assert coarse == pytest.approx(fine, abs=0.02)


def test_reversed_step_fails():
    print("plate: a step of the wrong sign fails")
    with pytest.raises(MeasureError, match="moved the replica"):
        figure(*record(gain=lambda plate_input, code: -1.0))
    with pytest.raises(MeasureError, match="moved the replica"):
        figure(*record(gain=lambda plate_input, code: -1.0 if (plate_input, code) == (5, 12) else 1.0))


def test_missing_vector_fails():
    time, waves, windows = record()
    for name in ("v(xdut.plate4)", "v(xdut.repn)", "v(xdut.thh)", "v(xdut.d3)", "v(xdut.chop)"):
        partial = {key: value for key, value in waves.items() if key != name}
        with pytest.raises(MeasureError, match="lacks"):
            figure(time, partial, windows)


def test_garbled_lines_fail():
    print("plate: a select at mid-rail, two selects, a wrong code or chop all fail")
    time, waves, windows = record()
    middle = dict(waves)
    middle["v(xdut.plate2)"] = np.where(time > windows[20]["start"] - 5e-9, VDD / 2, waves["v(xdut.plate2)"])
    with pytest.raises(MeasureError, match="neither high nor low"):
        figure(time, middle, windows)
    both = dict(waves)
    both["v(xdut.plate6)"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="plate inputs"):
        figure(time, both, windows)
    code = dict(waves)
    code["v(xdut.d0)"] = VDD - waves["v(xdut.d0)"]
    with pytest.raises(MeasureError, match="the lines hold"):
        figure(time, code, windows)
    chop = dict(waves)
    chop["v(xdut.chop)"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="the lines hold"):
        figure(time, chop, windows)
    swapped = dict(waves)
    swapped["v(xdut.plate1)"], swapped["v(xdut.plate5)"] = waves["v(xdut.plate5)"], waves["v(xdut.plate1)"]
    with pytest.raises(MeasureError, match="the lines hold"):
        figure(time, swapped, windows)


def test_replica_in_reset_fails():
    time, waves, windows = record()
    reset = dict(waves)
    reset["v(xdut.rep_rst)"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="reset or integrating"):
        figure(time, reset, windows)


def test_short_record_fails():
    print("plate: a record that ends early misses levels and fails")
    _, _, end = plate.schedule()
    with pytest.raises(MeasureError, match="too few points|outside the record"):
        figure(*record(stop=0.8 * end))


def test_unsettled_level_fails():
    time, waves, windows = record()
    window = windows[30]
    ramp = np.clip((time - window["start"]) / (window["stop"] - window["start"]), 0, 1) * 1e-3
    moving = dict(waves)
    moving["v(xdut.repp)"] = waves["v(xdut.repp)"] + ramp * (time < window["stop"] + 1e-9)
    with pytest.raises(MeasureError, match="still moves"):
        figure(time, moving, windows)


def test_slow_replica_fails():
    print("plate: a replica settling with 1.5 ns reads right, one settling with 4 ns still moves and fails")
    assert figure(*record(tau=1.5e-9)) == pytest.approx(0.0, abs=0.05)
    with pytest.raises(MeasureError, match="still moves"):
        figure(*record(tau=4e-9))


def test_missing_case_fails():
    time, waves, windows = record()
    steps = plate.plate_steps(time, waves, windows, VDD)
    with pytest.raises(MeasureError, match="each case once"):
        plate.step_error(steps[1:])
    with pytest.raises(MeasureError, match="each case once"):
        plate.step_error(steps + steps[:1])
    with pytest.raises(MeasureError, match="vcm level on both sides"):
        plate.plate_steps(time, waves, [window for k, window in enumerate(windows) if k != 2], VDD)
