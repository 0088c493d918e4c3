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


def replica_trials(codes, trip=12.5, threshold=0.6):
    return [(code, threshold * (28 + trip) / (28 + code), threshold) for code in codes]


def test_trip_code_of_an_ideal_replica():
    import cal

    print("trip code of an ideal replica from the first pass's trials")
    assert cal.trip_code(replica_trials([16, 8, 12, 14, 13])) == pytest.approx(12.5, abs=1e-9)
    assert cal.trip_code(replica_trials([16, 8, 4, 2, 3], trip=3.7)) == pytest.approx(3.7, abs=1e-9)


def test_trip_code_in_either_order():
    import cal

    trials = replica_trials([16, 8, 12, 14, 13], trip=12.8)
    assert cal.trip_code(trials) == pytest.approx(12.8, abs=1e-9)
    assert cal.trip_code(trials[::-1]) == pytest.approx(12.8, abs=1e-9)


def test_trip_code_needs_a_bracket():
    import cal

    assert cal.trip_code(replica_trials([16, 24, 28, 30, 31], trip=0.5)) is None
    assert cal.trip_code([]) is None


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
