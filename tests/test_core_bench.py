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


def core_deck(tmp_path, gsm):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lakro_intcore a b\n.ends\n")
    return core.deck(tmp_path / "header.spice", netlist, 12, 1.8, "x", gsm=gsm)


def test_both_modes_take_the_bias_block(tmp_path):
    print("each mode biases the core from integrator 4's line of the bias block")
    for gsm in (False, True):
        text = core_deck(tmp_path, gsm)
        assert "circuit/lakro_bias.spice" in text and "circuit/lakro_capbank.spice" in text
        assert "xbias vdd vdd vdd line ibr cal_en cal_enb gsm gsmb vdd vss lakro_bias" in text
        assert "vline ibias line 0" in text


def test_gsm_scales_the_network_and_joins_the_added_banks(tmp_path):
    print("GSM: every resistor five times, three added banks on their switch, mode lines high")
    wcdma, gsm = core_deck(tmp_path, False), core_deck(tmp_path, True)
    assert wcdma.count("lakro_r64") == 4 and gsm.count("lakro_r64") == 24
    for text in (wcdma, gsm):
        assert text.count("lakro_capbank mult=3") == 2
    assert "vgsm gsm 0 0" in wcdma and "vgsmb gsmb 0 1.8" in wcdma
    assert "vgsm gsm 0 1.8" in gsm and "vgsmb gsmb 0 0" in gsm
