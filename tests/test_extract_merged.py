"""Merging of parallel devices in the extracted core"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import extract_merged  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"


def test_fingers_merge_with_drain_and_source_either_way():
    print("two fingers of one device, the second listed source first, make one device of two fingers")
    lines = [f"X0 tail ibias vdd vdd {PFET} ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1",
             f"X1 vdd ibias tail vdd {PFET} ad=1.2 pd=9 as=1.45 ps=10.29 w=10 l=1"]
    devices, kept = extract_merged.merge(lines)
    assert kept == []
    assert len(devices) == 1
    words = devices[0].split()
    params = dict(word.split("=") for word in words[6:])
    assert words[1:5] == ["tail", "ibias", "vdd", "vdd"]
    assert float(params["w"]) == pytest.approx(20.0)
    assert params["nf"] == "2"
    assert float(params["ad"]) == pytest.approx(2.9)
    assert float(params["as"]) == pytest.approx(4.1)
    assert float(params["pd"]) == pytest.approx(20.58)
    assert float(params["ps"]) == pytest.approx(29.58)


def test_devices_on_other_nets_or_lengths_stay_apart():
    lines = [f"X0 a g b vss {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1",
             f"X1 a h b vss {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1",
             f"X2 a g b vss {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=0.5"]
    devices, _ = extract_merged.merge(lines)
    assert len(devices) == 3


def test_mim_units_become_one_multiplied_instance():
    lines = ["X0 vinp voutn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76"] * 28 + \
            ["X9 n0 voutn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76", "C0 vinp voutn 1.5f"]
    devices, kept = extract_merged.merge(lines)
    assert sorted(device.split("m=")[1] for device in devices) == ["1 mult=1", "28 mult=28"]
    assert kept == ["C0 vinp voutn 1.5f"]


def test_numbers_with_scale_suffixes():
    assert extract_merged.number("1.00842k") == pytest.approx(1008.42)
    assert extract_merged.number("2.5u") == pytest.approx(2.5e-6)
    assert extract_merged.number("3meg") == pytest.approx(3e6)
    with pytest.raises(SystemExit):
        extract_merged.number("1.2x")


def test_order_of_magic_lines_does_not_change_the_netlist():
    print("the same devices and capacitors in two orders give one netlist, line for line")
    lines = [f"X0 tail ibias vdd vdd {PFET} ad=1 pd=1 as=1 ps=1 w=10 l=1",
             "X1 vinp voutn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76",
             "C0 vinp voutn 1.5f", "C1 b a 0.2f", f"X2 a g b vss {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1",
             "C2 a vss 3f", "X3 vinp voutn sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76"]
    forward = extract_merged.merge(lines)
    backward = extract_merged.merge(lines[::-1])
    assert forward == backward
    assert forward[1] == ["C0 a b 0.2f", "C1 a vss 3f", "C2 vinp voutn 1.5f"]


def test_two_builds_give_one_file(tmp_path):
    print("Magic extracts the drawn core twice, and both merged netlists are the same byte for byte")
    gds = ROOT / "build" / "gds" / "lakro_intcore.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run 'make gds' first")
    outputs = []
    for run in ("first", "second"):
        target = tmp_path / run / "lakro_intcore_merged.spice"
        target.parent.mkdir()
        done = subprocess.run([sys.executable, str(ROOT / "layout" / "extract_merged.py"), str(gds),
                               str(ROOT / "circuit" / "lakro_intcore.spice"), str(target)],
                              capture_output=True, text=True, timeout=900)
        assert done.returncode == 0, done.stdout + done.stderr
        outputs.append(target.read_bytes())
    assert outputs[0] == outputs[1]
