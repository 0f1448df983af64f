# ==============================================================================
# test_gen_ref_core.py: reference core netlist
# ==============================================================================
import pytest

from support import UNIT, parse, run_python, series_string

PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PORTS = ["vee", "e_a", "e_b", "e_c", "r1p", "r1n", "r2p", "r2n"]


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ref_core")
    result = run_python("blocks/gen_ref_core.py", folder / "ref_core.spice", cwd=folder)
    assert result.returncode == 0, result.stderr
    subckts = parse((folder / "ref_core.spice").read_text())
    assert list(subckts) == ["ref_core"]
    return subckts["ref_core"]


def test_ports(core):
    assert core.ports == PORTS


def test_emitter_units_are_4_4_32(core):
    units = core.by_model(PNP)
    # kit pin order: collector, base, emitter
    counts = {}
    for unit in units:
        collector, base, emitter = unit.nodes
        assert (collector, base) == ("vee", "vee"), unit
        counts[emitter] = counts.get(emitter, 0) + 1
    assert counts == {"e_a": 4, "e_b": 4, "e_c": 32}
    assert not any(unit.params for unit in units)


def test_r1_and_r2_are_74_and_4_unit_segments(core):
    r1 = series_string(core, "r1p", "r1n", *UNIT, "vee")
    r2 = series_string(core, "r2p", "r2n", *UNIT, "vee")
    assert (len(r1), len(r2)) == (74, 4)
    assert len(r1) / len(r2) == 18.5
    assert len(core.devices) == 40 + 74 + 4


def test_unwritable_output_fails(tmp_path):
    result = run_python("blocks/gen_ref_core.py", tmp_path / "absent" / "ref_core.spice", cwd=tmp_path)
    assert result.returncode != 0
