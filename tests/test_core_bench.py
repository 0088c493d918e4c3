"""Resistor chains of the core bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import fixture  # noqa: E402


def cells(lines):
    return [line.split()[-1] for line in lines]


def test_chain_of_the_damping_resistor():
    print("73.5 units is 64 + 8 + 1 + 0.5, linked from start to end")
    lines = core.chain("rd", "voutn", "vinp", 73.5)
    assert cells(lines) == ["lakro_r64", "lakro_r8", "lakro_runit", "lakro_rhalf"]
    nodes = [line.split()[1:3] for line in lines]
    assert nodes[0][0] == "voutn" and nodes[-1][1] == "vinp"
    assert all(nodes[k][1] == nodes[k + 1][0] for k in range(len(nodes) - 1))


def test_chain_of_whole_units():
    assert cells(core.chain("r", "a", "b", 22.5)) == ["lakro_r16", "lakro_r4", "lakro_r2", "lakro_rhalf"]
    assert cells(core.chain("r", "a", "b", 1.0)) == ["lakro_runit"]


def test_chain_refuses_what_no_half_units_make():
    with pytest.raises(fixture.BenchError):
        core.chain("r", "a", "b", 0.3)
    with pytest.raises(fixture.BenchError):
        core.chain("r", "a", "b", 0.0)
