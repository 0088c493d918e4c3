"""Settling and loop-gain measurements against known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stab  # noqa: E402
import startup  # noqa: E402


def exponential(tau=1e-6, start=2e-6, final=10e-6, stop=20e-6, points=4001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settle_time_of_an_exponential():
    print("10% settling of a 1 us exponential takes ln(10) us")
    time, value = exponential()
    assert startup.settle_time(time, value, 2e-6, 0.1) == pytest.approx(math.log(10) * 1e-6, rel=0.01)
    assert startup.settle_time(time, value, 2e-6, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=0.01)


def test_settle_time_scales_with_tau():
    time, value = exponential(tau=2e-6, stop=40e-6, points=8001)
    assert startup.settle_time(time, value, 2e-6, 0.1) == pytest.approx(2 * math.log(10) * 1e-6, rel=0.01)


def test_settle_time_of_a_falling_record():
    time, value = exponential()
    falling = 20e-6 - value
    assert startup.settle_time(time, falling, 2e-6, 0.01, final=10e-6) == pytest.approx(math.log(100) * 1e-6, rel=0.02)


def test_settle_time_errors():
    time, value = exponential()
    with pytest.raises(startup.Failure):
        startup.settle_time(time, np.where(time > 5e-6, np.nan, value), 2e-6, 0.1)
    with pytest.raises(startup.Failure):
        startup.settle_time(time[:3], value[:3], 0.0, 0.1)
    with pytest.raises(startup.Failure):
        startup.settle_time(time, value, 30e-6, 0.1)
    with pytest.raises(startup.Failure):
        startup.settle_time(time, value, 2e-6, 0.1, final=0.0)
    # Still outside the band at the end of the record
    with pytest.raises(startup.Failure):
        startup.settle_time(time, value, 2e-6, 0.1, final=20e-6)


def test_band_time_around_a_target():
    time, value = exponential(final=1.0)
    assert startup.band_time(time, value, 2e-6, 0.1, 1.0) == pytest.approx(math.log(10) * 1e-6, rel=0.01)
    assert startup.band_time(time, value, 2e-6, 0.1, 2.0) == float("inf")
    with pytest.raises(startup.Failure):
        startup.band_time(time[:2], value[:2], 0.0, 0.1, 1.0)


def two_pole_loop(dc=1000.0, first=1e4, second=100e6):
    frequency = np.logspace(2, 10, 2001)
    s = 1j * frequency
    return frequency, dc / ((1 + s / first) * (1 + s / second))


def test_margins_of_a_two_pole_loop():
    print("phase margin of a two-pole loop against its closed form")
    frequency, gain = two_pole_loop()
    margin, unity, gain_margin = stab.margins(frequency, gain, "two poles")
    # |T| = 1 where (f/f1)^2 (1 + (f/f2)^2) = dc^2, near f = dc f1 = 10 MHz
    x = np.sqrt((-1 + np.sqrt(1 + 4 * (1000.0 * 1e4 / 100e6) ** 2 * 1)) / 2) * 100e6
    expected = 180 - math.degrees(math.atan(x / 1e4) + math.atan(x / 100e6))
    assert unity == pytest.approx(x, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert gain_margin == float("inf")


def test_margins_pick_the_least_crossing_in_either_order():
    frequency = np.logspace(6, 9, 7)
    magnitude = np.array([10.0, 0.5, 2.0, 0.1, 0.05, 0.02, 0.01])
    for first, second in ((-130.0, -150.0), (-150.0, -130.0)):
        phase = np.array([first, first, second, second, second, second, second])
        gain = magnitude * np.exp(1j * np.radians(phase))
        margin, _, _ = stab.margins(frequency, gain, "two crossings")
        assert margin == pytest.approx(30.0, abs=0.01)


def test_margins_errors():
    frequency, gain = two_pole_loop()
    with pytest.raises(stab.Failure):
        stab.margins(frequency, gain / 1e6, "below 0 dB")
    with pytest.raises(stab.Failure):
        stab.margins(frequency[:100], gain[:100], "never crosses")
    with pytest.raises(stab.Failure):
        stab.margins(frequency, np.full_like(gain, np.nan), "garbled")


def record(name):
    """Waves of a calibration record on the union of its breakpoints."""
    vectors = {}
    for line in (ROOT / "tests" / "cases" / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        values = np.array([float(word) for word in words[1:]])
        vectors[words[0]] = (values[0::2], values[1::2])
    time = np.unique(np.concatenate([points[0] for points in vectors.values()]))
    return time, {name: np.interp(time, *points) for name, points in vectors.items()}


def search(name):
    import cal

    time, waves = record(name)
    return cal.search_result({"vdd": 1.8}, time, waves)


@pytest.mark.parametrize("name", ["search_early.txt", "search_late.txt"])
def test_search_of_a_known_record(name):
    print(f"reading the search in {name}")
    values = search(name)
    assert values["code"] == 12
    assert (values["pass1_result"], values["pass2_result"]) == (51, 47)
    assert (values["pass1_code"], values["pass2_code"]) == (13, 12)
    assert values["done_cycles"] == 59
    assert values["trip_code"] == pytest.approx(12.3, abs=1e-6)
    assert values["power_mw"] == pytest.approx(1.8 * 3 + 1.2 * 0.05, rel=1e-6)


@pytest.mark.parametrize("name", ["search_early.txt", "search_late.txt"])
def test_search_takes_the_worst_trial_in_either_order(name):
    values = search(name)
    assert values["strobe_drift_mv"] == pytest.approx(0.070, abs=1e-6)
    assert values["plate_settle_mv"] == pytest.approx(0.8, abs=1e-6)
    assert values["plate_shift_error_pct"] == pytest.approx(4.0, abs=1e-3)

    # The trial at code 8 ends farthest from vcm, at (28 + 12.8) / 36 of the threshold
    assert values["rep_low_v"] == pytest.approx(0.5 - 0.25 * 40.8 / 36, abs=1e-6)

    # Of the fractional trials, the chopped pass's first, at code 12 with half a step of charge added, ends farthest
    assert values["rep_margin_mv"] == pytest.approx((0.5 - 0.25 * 40.3 / 40 - 0.12) * 1e3, abs=1e-3)


def test_plate_step_of_the_wrong_sign():
    print("reading a search whose plate steps move the replica the wrong way")
    assert search("search_reversed_plate.txt")["plate_shift_error_pct"] == pytest.approx(200.0, abs=1e-3)


def test_plate_step_needs_one_selected_input():
    import cal

    time, waves = record("search_early.txt")
    waves["v(l_plate0)"] = waves["v(l_plate6)"].copy()
    waves["v(l_plate6)"] = np.maximum(waves["v(l_plate6)"], waves["v(l_plate5)"])
    with pytest.raises(cal.BenchError, match="selects plate inputs"):
        cal.search_result({"vdd": 1.8}, time, waves)
    time, waves = record("search_early.txt")
    waves["v(xdut.xrep.platep)"] = np.full_like(time, 0.5)
    with pytest.raises(cal.BenchError, match="did not move"):
        cal.search_result({"vdd": 1.8}, time, waves)


def test_search_needs_every_strobe_and_vector():
    import cal

    with pytest.raises(cal.BenchError, match="13 strobes"):
        search("search_13_strobes.txt")
    time, waves = record("search_early.txt")
    del waves["v(dec)"]
    with pytest.raises(cal.BenchError, match="lacks"):
        cal.search_result({"vdd": 1.8}, time, waves)
    time, waves = record("search_early.txt")
    del waves["v(l_plate3)"]
    with pytest.raises(cal.BenchError, match="lacks"):
        cal.search_result({"vdd": 1.8}, time, waves)


def trials(first, second, threshold=0.5):
    """Fourteen trials of an offset-free replica whose two passes need these codes."""
    made = []
    for number, needed in enumerate((first, second)):
        code = 0
        for bit in (16, 8, 4, 2, 1):
            keep = code | bit < needed
            made.append({"code": code | bit, "keep": keep, "chop": bool(number),
                         "residue": (1 - 2 * number) * threshold * (28 + needed) / (28 + (code | bit)),
                         "threshold": threshold})
            code |= bit if keep else 0
        half = needed > code + 0.5
        quarter = needed > code + (0.75 if half else 0.25)
        for keep in (half, quarter):
            made.append({"code": min(code + 1, 31), "keep": keep, "chop": bool(number), "residue": 0.0,
                         "threshold": threshold})
    return made


def test_pass_results_and_code():
    import cal

    print("pass results 4 n + f and the code from their sum")
    assert cal.pass_results(trials(12.8, 11.8)) == [51, 47]
    assert cal.pass_results(trials(3.3, 4.1)) == [13, 16]
    assert cal.search_code([51, 47]) == 12
    assert cal.search_code([13, 16]) == 4
    assert cal.search_code([127, 127]) == 31
    assert cal.search_code([0, 0]) == 0

    print("an odd sum rounds on the 1/8 grid, in either order")
    assert cal.search_code([11, 0]) == 1
    assert cal.search_code([0, 11]) == 1
    assert cal.search_code([11, 1]) == 2
    assert cal.search_code([52, 47]) == 12
    assert cal.search_code([47, 52]) == 12
    assert cal.search_code([53, 48]) == 13


def test_pass_results_reject_a_garbled_search():
    import cal

    made = trials(12.8, 11.8)
    with pytest.raises(cal.BenchError):
        cal.pass_results(made[:-1])
    made[2]["code"] = 13
    with pytest.raises(cal.BenchError):
        cal.pass_results(made)
    made = trials(12.8, 11.8)
    made[9]["chop"] = False
    with pytest.raises(cal.BenchError):
        cal.pass_results(made)
    with pytest.raises(cal.BenchError):
        cal.search_code([51, 128])


def test_trip_code_is_the_mean_of_both_passes():
    import cal

    assert cal.trip_code(trials(12.8, 11.8)) == pytest.approx(12.3, abs=1e-9)
    assert cal.trip_code(trials(3.7, 3.7)) == pytest.approx(3.7, abs=1e-9)


def test_trip_code_in_either_order():
    import cal

    made = trials(12.8, 11.6)
    reordered = made[4::-1] + made[5:7] + made[11:6:-1] + made[12:]
    assert cal.trip_code(reordered) == pytest.approx(12.2, abs=1e-9)


def test_trip_code_needs_a_bracket():
    import cal

    # Every whole-code trial kept: nothing brackets the threshold
    assert cal.trip_code(trials(31.5, 31.5)) is None
    assert cal.trip_code([]) is None


def stepped(first, second, gains, threshold=0.5):
    """Trials whose fractional ones carry a plate step of the given gain over its ideal size."""
    made = trials(first, second, threshold)
    for k, trial in enumerate(made):
        if k % 7 < 5:
            trial["plate"] = 3
            trial["ramp"] = 0.95 * trial["residue"]
            continue
        number = k // 7
        plate = 3 + (1 - 2 * number) * (2 if k % 7 == 5 else 1)
        whole = next(other for other in made[7 * number:7 * number + 5] if other["code"] == trial["code"])
        trial["plate"] = plate
        trial["ramp"] = whole["ramp"]
        trial["residue"] = whole["residue"] + gains.get(k, 1.0) * (plate - 3) / 4 * threshold / (28 + trial["code"])
    return made


def test_plate_step_against_the_whole_trial_at_its_code():
    import cal

    print("plate steps read against each pass's whole-code trial at the same code")
    assert cal.plate_shift_error(stepped(12.8, 11.8, {})) == pytest.approx(0.0, abs=1e-9)
    assert cal.plate_shift_error(stepped(12.8, 11.8, {5: 0.96, 13: 1.02})) == pytest.approx(0.04, abs=1e-9)
    assert cal.plate_shift_error(stepped(12.8, 11.8, {5: 1.02, 13: 0.96})) == pytest.approx(0.04, abs=1e-9)
    assert cal.plate_shift_error(stepped(3.3, 4.1, {6: 1.5})) == pytest.approx(0.5, abs=1e-9)

    print("an offset that the fractional trial's integration carries into the hold is left out")
    made = stepped(12.8, 11.8, {5: 0.96})
    made[6]["ramp"] += 1e-3
    made[6]["residue"] += 1e-3
    assert cal.plate_shift_error(made) == pytest.approx(0.04, abs=1e-9)
    made[6]["residue"] += 0.1 * 0.25 * 0.5 / 41
    assert cal.plate_shift_error(made) == pytest.approx(0.10, abs=1e-9)

    print("a step of the wrong sign, and one that is lost")
    assert cal.plate_shift_error(stepped(12.8, 11.8, {12: -1.0})) == pytest.approx(2.0, abs=1e-9)
    assert cal.plate_shift_error(stepped(12.8, 11.8, {5: 0.0})) == pytest.approx(1.0, abs=1e-9)


def test_plate_step_needs_its_whole_trial_and_a_step():
    import cal

    made = stepped(12.8, 11.8, {})
    made[4]["code"] = 12
    with pytest.raises(cal.BenchError, match="no whole-code trial at code 13"):
        cal.plate_shift_error(made)
    made = stepped(12.8, 11.8, {})
    made[6]["plate"] = 3
    with pytest.raises(cal.BenchError, match="no plate step"):
        cal.plate_shift_error(made)
    with pytest.raises(cal.BenchError, match="no fractional trial"):
        cal.plate_shift_error(stepped(12.8, 11.8, {})[:5])


def test_mean_over_an_exact_window():
    import cal

    print("the mean of a ramp over a window whose ends fall between uneven points")
    time = np.cumsum(np.random.default_rng(3).uniform(0.5, 1.5, 400)) * 1e-9
    wave = 2e-3 + 1e-3 * time / time[-1]
    start, stop = time[50] + 0.3e-9, time[300] - 0.2e-9
    expected = 2e-3 + 1e-3 * (start + stop) / 2 / time[-1]
    assert cal.mean_over(time, wave, start, stop) == pytest.approx(expected, rel=1e-12)
    assert cal.mean_over(time, 2 * wave, start, stop) == pytest.approx(2 * expected, rel=1e-12)


def test_clock_file_edges_and_release(tmp_path):
    import cal

    print("clock rows at every half period, reset released once between two edges")
    cal.clock_file(tmp_path, 300e-9)
    rows = [line.split() for line in (tmp_path / "clock.txt").read_text().splitlines()]
    times = [float(row[0]) for row in rows]
    assert rows[0] == ["0", "0s", "0s"]
    assert times == sorted(times) and times[-1] >= 300e-9
    rising = [float(row[0]) for before, row in zip(rows, rows[1:]) if before[1] == "0s" and row[1] == "1s"]
    assert rising[0] == pytest.approx(cal.CLOCK_START, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, cal.PERIOD), abs=1e-15)
    released = [float(row[0]) for before, row in zip(rows, rows[1:]) if before[2] == "0s" and row[2] == "1s"]
    assert released == [pytest.approx(cal.RELEASE, abs=1e-15)]
    assert all(row[2] == "0s" for row in rows if float(row[0]) < cal.RELEASE)


def test_stop_time_closes_the_power_window():
    import cal

    print("the transient ends just after the power window that follows the 61st edge")
    done = cal.CLOCK_START + (3 + 60) * cal.PERIOD
    closing = done + (cal.SETTLE_PERIODS + cal.POWER_PERIODS) * cal.PERIOD
    assert 0 < cal.stop_time() - closing < 5e-9


def test_search_needs_the_whole_power_window():
    import cal

    time, waves = record("search_early.txt")
    done = cal.crossings(time, waves["v(done)"], 0.9)[0]
    keep = time < done + (cal.SETTLE_PERIODS + cal.POWER_PERIODS - 1) * cal.PERIOD
    with pytest.raises(cal.BenchError, match="before the power window closes"):
        cal.search_result({"vdd": 1.8}, time[keep], {name: wave[keep] for name, wave in waves.items()})


def drawn_core(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt lakro_ota a b\n.ends\n.subckt lakro_intcore vinp vinn voutp\n{body}.ends\n")
    return path


def test_drawn_core_capacitance_on_the_virtual_ground(tmp_path):
    print("the capacitors touching vinp add up, in either node order and unit")
    netlist = drawn_core(tmp_path, "C0 vinp 0 1.5f\nC1 a vinp 2e-15\nC2 vinn voutp 40f\nX0 vinp a b c sky130_fd_pr__nfet_01v8 w=1\n")
    assert stab.fixture.drawn_core_ff(netlist) == pytest.approx(3.5)
    assert stab.fixture.drawn_core_ff(netlist, "vinn") == pytest.approx(40.0)
    assert stab.fixture.drawn_core_ff(drawn_core(tmp_path, "C0 vinp 0 0.5p\n")) == pytest.approx(500.0)


def test_drawn_core_capacitance_of_a_schematic_core_is_zero(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lakro_ota a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n")
    assert stab.fixture.drawn_core_ff(path) == 0.0


def test_drawn_core_capacitance_errors(tmp_path):
    with pytest.raises(stab.fixture.BenchError):
        stab.fixture.drawn_core_ff(drawn_core(tmp_path, "C0 vinp 0 lots\n"))
    with pytest.raises(FileNotFoundError):
        stab.fixture.drawn_core_ff(tmp_path / "missing.spice")


def test_levels_leave_out_what_the_netlist_defines(tmp_path):
    print("a drawn core in the netlist drops circuit/lakro_intcore.spice from the includes")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt lakro_ota a b\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt lakro_ota a b\n.ends\n.SUBCKT lakro_intcore a b\n.ends\n")
    names = [path.stem for path in stab.fixture.level_files(schematic)]
    assert names == stab.fixture.LEVELS
    names = [path.stem for path in stab.fixture.level_files(drawn)]
    assert "lakro_intcore" not in names and len(names) == len(stab.fixture.LEVELS) - 1


def test_levels_refuse_a_partial_overlap(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lakro_r2 a b vss\n.ends\n")
    with pytest.raises(stab.fixture.BenchError):
        stab.fixture.level_files(netlist)


def test_resistor_scale_moves_body_and_head(tmp_path):
    print("the scale multiplies res_high_po's sheet resistance and its head factor, after the kit's own")
    parameters = tmp_path / "parameters_res_nom.spice"
    parameters.write_text(".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0} + 0.5\n"
                          ".param sw_poly_head_res = {1.0+corner_factor*0.0}\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {parameters}\n")
    assert stab.fixture.rscale_override(header, 1.0) == ""
    cards = stab.fixture.rscale_override(header, 0.8).splitlines()
    assert cards[0] == ".param lakro_rscale = 0.8"
    assert cards[1] == ".param sw_sky130_fd_pr__res_high_po_rs = {((325.0+corner_factor*0.0) + 0.5)*lakro_rscale}"
    assert cards[2] == ".param sw_poly_head_res = {((1.0+corner_factor*0.0))*lakro_rscale}"
    parameters.write_text(".param sw_sky130_fd_pr__res_high_po_rs = 325.0\n")
    with pytest.raises(stab.fixture.BenchError):
        stab.fixture.rscale_override(header, 1.2)


def test_core_device_by_name_or_by_nets(tmp_path):
    print("the schematic name stands unless a drawn core is in the netlist, where the nets decide")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt lakro_ota a b\n.ends\n")
    assert stab.fixture.core_device(schematic, "xota.xmt", "tail", "ibias", "sky130_fd_pr__pfet_01v8_lvt") == "xota.xmt"
    drawn = drawn_core(tmp_path, "X7 xota_d1p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10\n"
                                 "X8 xota_tail vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10\n"
                                 "X9 xota_tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10\n")
    assert stab.fixture.core_device(drawn, "xota.xmt", "tail", "ibias", "sky130_fd_pr__pfet_01v8_lvt") == "x9"
    with pytest.raises(stab.fixture.BenchError):
        stab.fixture.core_device(drawn, "xota.xmt", "tail", "ibias", "sky130_fd_pr__nfet_01v8_lvt")


def test_ideal_code_from_the_corner():
    import cal

    print("the code that puts the corner at 2.0 MHz")
    assert cal.ideal_code(12, 2.0e6) == pytest.approx(12.0)
    assert cal.ideal_code(12, 1.987e6) == pytest.approx(40 * 1.987 / 2.0 - 28)
    assert cal.ideal_code(3, 2.048e6) == pytest.approx(31 * 1.024 - 28)
    with pytest.raises(cal.BenchError):
        cal.ideal_code(12, 0.0)
    with pytest.raises(cal.BenchError):
        cal.ideal_code(32, 2.0e6)
