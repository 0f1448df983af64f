# ==============================================================================
# test_gen_ea_fc.py: error amplifier and its opened copy
# ==============================================================================
from fractions import Fraction

import pytest

from support import check_mos_geometry, logical_lines, parse, run_python, series_string

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"
PORTS = ["avdd", "vee", "inp", "inn", "out", "ibias"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ea_fc")
    result = run_python("blocks/gen_ea_fc.py", folder / "ea_fc.spice", folder / "ea_fc_open.spice",
                        cwd=folder)
    assert result.returncode == 0, result.stderr
    result = run_python("blocks/gen_regulators.py", folder, cwd=folder)
    assert result.returncode == 0, result.stderr
    return folder


def amplifier(built):
    subckts = parse((built / "ea_fc.spice").read_text())
    assert list(subckts) == ["ea_fc"]
    return subckts["ea_fc"]


def test_ports_and_geometry(built):
    ea = amplifier(built)
    assert ea.ports == PORTS
    check_mos_geometry(ea)


def test_input_pair_is_matched_and_the_right_way_round(built):
    ea = amplifier(built)
    m1, m2 = ea.device("XM1"), ea.device("XM2")
    assert m1.model == m2.model == PFET
    assert m1.nodes == ["f1", "inp", "tail", "tail"]
    assert m2.nodes == ["f2", "inn", "tail", "tail"]
    assert (m1.params["w"], m1.params["l"]) == (m2.params["w"], m2.params["l"]) == ("100", "2")


def test_folding_sinks_are_three_units_a_side(built):
    ea = amplifier(built)
    for side in ("f1", "f2"):
        units = [d for d in ea.by_model(NFET) if d.nodes == [side, "nb2", "vee", "vee"]
                 and (d.params["w"], d.params["l"]) == ("2", "8")]
        assert len(units) == 3, side


def test_sense_device_is_1_in_800_of_each_pass_device(built):
    ea = amplifier(built)
    sense = ea.device("XMs")
    assert sense.nodes == ["sn", "out", "avdd", "avdd"]
    for name in ("reg_vreset", "reg_vcc"):
        reg = parse((built / f"{name}.spice").read_text())[name]
        passes = [d for d in reg.by_model(PFET) if d.nodes[1] == "pass_gate" and d.nodes[0] == "vout"]
        assert len(passes) == 1
        assert Fraction(sense.params["w"]) / Fraction(passes[0].params["w"]) == Fraction(1, 800)
        assert sense.params["l"] == passes[0].params["l"]


def test_limit_follower_and_sense_load(built):
    ea = amplifier(built)
    assert ea.device("XMcl").nodes == ["avdd", "sn", "fo", "vee"]
    assert len(series_string(ea, "sn", "vee", RES, "0.35", "175", "vee")) == 3
    assert len(series_string(ea, "avdd", "fo", RES, "0.35", "236", "vee")) == 12
    assert ea.device("XMf").nodes == ["vee", "fo", "out", "out"]


# ---- Opened copy

def test_open_copy_differs_only_at_the_limit_wire(built):
    closed = logical_lines((built / "ea_fc.spice").read_text())
    opened = logical_lines((built / "ea_fc_open.spice").read_text())
    assert len(closed) == len(opened)
    differ = [(a, b) for a, b in zip(closed, opened) if a != b]
    assert len(differ) == 3

    header, mcl, ends = differ
    assert header == (" ".join([".subckt ea_fc"] + PORTS), " ".join([".subckt ea_fc_open"] + PORTS + ["sn", "sn_gate"]))
    assert ends == (".ends ea_fc", ".ends ea_fc_open")
    closed_words, opened_words = mcl[0].split(), mcl[1].split()
    assert closed_words[0] == "XMcl"
    assert closed_words[2] == "sn" and opened_words[2] == "sn_gate"
    assert closed_words[:2] + closed_words[3:] == opened_words[:2] + opened_words[3:]


def test_open_copy_is_written_only_when_asked(tmp_path):
    result = run_python("blocks/gen_ea_fc.py", tmp_path / "ea_fc.spice", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [p.name for p in tmp_path.iterdir()] == ["ea_fc.spice"]


# ---- Failures

def test_unwritable_output_fails(tmp_path):
    result = run_python("blocks/gen_ea_fc.py", tmp_path / "absent" / "ea_fc.spice", cwd=tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "absent").exists()
