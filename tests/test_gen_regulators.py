# ==============================================================================
# test_gen_regulators.py: netlists typed out by blocks/gen_regulators.py
# ==============================================================================
import pytest

from support import PDK_ROOT, ROOT, UNIT, check_mos_geometry, parse, printed, run_ngspice, \
    run_python, series_string

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["avdd", "vee", "ir", "vr", "vfb", "gate", "vout"]

# name, reference segments, diodes, nominal output (V)
REGULATORS = [("reg_vreset", 53, 2, 2.70), ("reg_vcc", 55, 3, 4.20)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("regulators")
    result = run_python("blocks/gen_regulators.py", folder, cwd=folder)
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in folder.iterdir()) == ["reg_vcc.spice", "reg_vreset.spice"]
    return folder


def cell(built, name):
    subckts = parse((built / f"{name}.spice").read_text())
    assert list(subckts) == [name]
    return subckts[name]


# ---- Reference resistor and filter

@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_reference_resistor_is_a_string_of_unit_segments(built, name, units, diodes, vout):
    reg = cell(built, name)
    assert reg.ports == PORTS
    string = series_string(reg, "ir", "vee", UNIT[0], UNIT[1], UNIT[2], "vee")
    assert len(string) == units
    assert len([d for d in reg.by_model(UNIT[0]) if d.params["w"] == UNIT[1]]) == units


@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_filter_is_2_megohm_and_50_pf_on_vr(built, name, units, diodes, vout):
    reg = cell(built, name)
    assert len(series_string(reg, "ir", "vr", UNIT[0], "0.35", "250", "vee")) == 8
    caps = [d for d in reg.by_model(MIM) if d.nodes == ["vr", "vee"]]
    assert [(d.params["w"], d.params["l"]) for d in caps] == [("79", "79")] * 4
    reservoir = [d for d in reg.by_model(MIM) if d.nodes == ["ir", "vee"]]
    assert [(d.params["w"], d.params["l"]) for d in reservoir] == [("100", "100")]
    assert [d.model for d in reg.touching("vr")] == [UNIT[0]] + [MIM] * 4


# ---- Pass device and diode stack

@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_pass_device(built, name, units, diodes, vout):
    reg = cell(built, name)
    passes = [d for d in reg.by_model(PFET) if d.params["w"] == "400"]
    assert len(passes) == 1
    # the pass device sits in its own well and takes the amplifier's output through the gate switch
    assert passes[0].nodes == ["vout", "pass_gate", "avdd", "well"]
    assert (passes[0].params["w"], passes[0].params["l"]) == ("400", "0.5")
    assert reg.device("XMswitch").nodes == ["pass_gate", "cut", "gate", "well"]
    assert reg.device("XMhold").nodes == ["pass_gate", "bar", "well", "well"]


@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_well_switch_follows_the_higher_of_avdd_and_the_output(built, name, units, diodes, vout):
    reg = cell(built, name)
    assert reg.device("XMwell_avdd").nodes == ["well", "cut", "avdd", "well"]
    assert reg.device("XMwell_out").nodes == ["well", "bar", "vout", "well"]
    assert reg.device("XMcut").nodes == ["cut", "shifted", "vout", "well"]
    assert len(series_string(reg, "well", "avdd", UNIT[0], "0.35", "250", "vee")) == 4


@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_divider_diodes_each_have_body_on_own_source(built, name, units, diodes, vout):
    reg = cell(built, name)
    stack = [d for d in reg.by_model(PFET) if d.name.startswith("XD")]
    assert len(stack) == diodes

    node, chain = "vout", []
    while node != "vee":
        below = [d for d in stack if d.nodes[2] == node]
        assert len(below) == 1, f"{name}: {len(below)} diodes hang from {node}"
        diode = below[0]
        drain, gate, source, body = diode.nodes
        assert drain == gate, f"{diode.name}: drain {drain} is not on its gate {gate}"
        assert body == source, f"{diode.name}: body on {body}, not on its source {source}"
        chain.append(diode)
        node = drain
    assert len(chain) == diodes
    assert chain[-1].nodes[2] == "vfb"
    assert {(d.params["w"], d.params["l"]) for d in chain} == {("24", "16")}

    # one equal cap across each diode
    across = sorted((d.nodes[0], d.nodes[1]) for d in reg.by_model(MIM)
                    if d.params["w"] == "22.4" and d.params["l"] == "22.4")
    assert across == sorted((d.nodes[2], d.nodes[0]) for d in chain)


@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_every_mos_has_junction_geometry_and_no_multiplier(built, name, units, diodes, vout):
    check_mos_geometry(cell(built, name))


# ---- Divider ratio on the kit's models

@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_divider_ratio_on_kit_models(built, tmp_path, name, units, diodes, vout):
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no SKY130 library at {library}"
    deck = f"""* {name} divider ratio, pass device off, output held at {vout} V
.lib {library} tt
.include {built / (name + '.spice')}
vsup avdd 0 5
vref ir_s 0 {vout / diodes}
xfeed ir_s ir 0 {UNIT[0]} w={UNIT[1]} l={UNIT[2]}
vout_s out_s 0 {vout}
xsource out_s vout 0 {UNIT[0]} w={UNIT[1]} l={UNIT[2]}
vgate gate 0 5
xdut avdd 0 ir vr vfb gate vout {name}
.control
op
let ratio = v(vfb) / v(vout)
print ratio
.endc
.end
"""
    ratio = printed(run_ngspice(deck, tmp_path), "ratio")
    assert ratio == pytest.approx(1 / diodes, abs=1e-4)


# ---- Failures

def test_missing_output_folder_fails(tmp_path):
    result = run_python("blocks/gen_regulators.py", tmp_path / "absent", cwd=tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "absent").exists()
