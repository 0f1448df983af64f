# ==============================================================================
# test_gen_regulators.py: netlists typed out by blocks/gen_regulators.py
# ==============================================================================
from collections import Counter

import pytest

from support import PDK_ROOT, ROOT, UNIT, check_mos_geometry, parse, printed, run_ngspice, \
    run_python, series_string

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PORTS = ["avdd", "vee", "ir", "vr", "vfb", "gate", "vout"]
SELECT = ["sel4", "sel3", "sel2", "sel1", "sel0", "selb4", "selb3", "selb2", "selb1", "selb0"]

# name, reference segments, diodes, nominal output (V)
REGULATORS = [("reg_vreset", 53, 2, 2.70), ("reg_vcc", 55, 3, 4.20)]

# R0's trim: 32 taps, the top one on ir, above 5 untapped steps; a step is 7 units in parallel;
# code 0 (u = 16) at 53 units
TAPS = [f"tap{k}" for k in range(31)] + ["ir"]
CHAIN = [f"base{k}" for k in range(5)] + TAPS
PARALLEL = 7
CODE_ZERO_UNITS = 53


def select_levels(u):
    """sel_i and selb_i at offset binary code u, 1 = AVDD (off), 0 = VEE (on)."""
    bits = [(u >> i) & 1 for i in reversed(range(5))]
    return dict(zip(SELECT, bits + [1 - b for b in bits]))


def code_zero_rails(name):
    return " avdd 0 0 0 0 0 avdd avdd avdd avdd" if name == "reg_vreset" else ""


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

def test_vcc_reference_resistor_is_a_string_of_unit_segments(built):
    reg = cell(built, "reg_vcc")
    assert reg.ports == PORTS
    string = series_string(reg, "ir", "vee", UNIT[0], UNIT[1], UNIT[2], "vee")
    assert len(string) == 55
    assert len([d for d in reg.by_model(UNIT[0]) if d.params["w"] == UNIT[1]]) == 55


def test_vcc_netlist_is_the_committed_one(built):
    assert (built / "reg_vcc.spice").read_bytes() == (ROOT / "blocks" / "reg_vcc.spice").read_bytes()


def test_vreset_ports_add_the_select_lines(built):
    assert cell(built, "reg_vreset").ports == PORTS + SELECT


def ladder_positions(reg):
    """Resistance from vee to each node of R0's ladder, in unit segments."""
    units = [d for d in reg.by_model(UNIT[0]) if (d.params["w"], d.params["l"]) == UNIT[1:]]
    assert all(d.nodes[2] == "vee" for d in units)
    edges = Counter(frozenset(d.nodes[:2]) for d in units)
    assert all(len(pair) == 2 for pair in edges), "a unit segment shorted on itself"
    position, node, previous = {"vee": 0.0}, "vee", None
    while True:
        ahead = [pair for pair in edges if node in pair and previous not in pair]
        if not ahead:
            break
        assert len(ahead) == 1, f"the ladder forks at {node}"
        (following,) = ahead[0] - {node}
        position[following] = position[node] + 1 / edges[ahead[0]]
        previous, node = node, following
    assert len(position) == len(edges) + 1, "unit segments off the ladder"
    return position


def test_vreset_ladder_has_code_zero_at_53_units_and_steps_of_a_seventh(built):
    position = ladder_positions(cell(built, "reg_vreset"))
    assert position["tap16"] == pytest.approx(CODE_ZERO_UNITS, abs=1e-12)
    assert position["base0"] == 50
    for k, tap in enumerate(TAPS):
        assert position[tap] == pytest.approx(CODE_ZERO_UNITS + (k - 16) / PARALLEL, abs=1e-12)
    assert max(position.values()) == position["ir"]


def test_vreset_ladder_steps_are_unit_segments_in_parallel(built):
    reg = cell(built, "reg_vreset")
    for low, high in zip(CHAIN, CHAIN[1:]):
        step = [d for d in reg.devices if set(d.nodes[:2]) == {low, high}]
        assert len(step) == PARALLEL
        assert {(d.model, d.params["w"], d.params["l"]) for d in step} == {UNIT}


def switch_graph(reg, u):
    levels = select_levels(u)
    on = []
    for device in reg.by_model(PFET):
        if device.nodes[1] in levels and levels[device.nodes[1]] == 0:
            on.append(device)
    return on


def reached_from(devices, start):
    seen, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for device in devices:
            drain, _, source, _ = device.nodes
            for a, b in ((drain, source), (source, drain)):
                if a == node and b not in seen:
                    seen.add(b)
                    frontier.append(b)
    return seen


@pytest.mark.parametrize("u", range(32))
def test_tap_tree_picks_tap_u(built, u):
    reg = cell(built, "reg_vreset")
    reached = reached_from(switch_graph(reg, u), "trim")
    assert [tap for tap in TAPS if tap in reached] == [TAPS[u]]


def test_tap_tree_switches(built):
    reg = cell(built, "reg_vreset")
    tree = [d for d in reg.devices if d.name.startswith("XMtree")]
    assert len(tree) == 62
    for device in tree:
        drain, gate, source, body = device.nodes
        assert device.model == PFET, device
        assert body == "ir", f"{device.name}: body on {body}, not in the ir well"
        assert (device.params["w"], device.params["l"]) == ("10", "0.5")
        assert gate in SELECT
    # each level: the lower input through sel_i, the upper through selb_i
    inputs = TAPS
    for level in range(5):
        gates = {d.nodes[2]: d.nodes[1] for d in tree if d.nodes[1][-1] == str(level)}
        assert [gates[node] for node in inputs] == [f"sel{level}", f"selb{level}"] * (len(inputs) // 2)
        outputs = []
        for k in range(0, len(inputs), 2):
            pair = {d.nodes[0] for d in tree if d.nodes[2] in inputs[k:k + 2]}
            assert len(pair) == 1
            outputs.append(pair.pop())
        inputs = outputs
    assert inputs == ["trim"]


def test_no_nfet_touches_the_ladder_or_tree(built):
    reg = cell(built, "reg_vreset")
    nets = set(TAPS) | {"trim"} | {n for d in reg.devices if d.name.startswith("XMtree") for n in d.nodes[::2]}
    assert not [d for d in reg.by_model(NFET) if nets & set(d.nodes)]


@pytest.mark.parametrize("name, units, diodes, vout", REGULATORS)
def test_filter_is_2_megohm_and_50_pf_on_vr(built, name, units, diodes, vout):
    reg = cell(built, name)
    top = "trim" if name == "reg_vreset" else "ir"
    assert len(series_string(reg, top, "vr", UNIT[0], "0.35", "250", "vee")) == 8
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
xdut avdd 0 ir vr vfb gate vout{code_zero_rails(name)} {name}
.control
op
let ratio = v(vfb) / v(vout)
print ratio
.endc
.end
"""
    ratio = printed(run_ngspice(deck, tmp_path), "ratio")
    assert ratio == pytest.approx(1 / diodes, abs=1e-4)


# ---- Trim on the kit's models

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_trim_taps_on_kit_models(built, tmp_path, corner):
    # The tree carries no DC current, so vr follows the chosen tap exactly: 1 + (u - 16)/371 of the
    # code-0 tap, at ss and 0 C too, where the switches are at their weakest.
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no SKY130 library at {library}"
    codes = [0, 1, 15, 16, 17, 30, 31]
    sources = "\n".join(f"v{net} {net} 0 dc {{5*{net}_level}}" for net in SELECT)
    params = "\n".join(f".param {net}_level=0" for net in SELECT)
    control = []
    for u in codes:
        control += [f"alterparam {net}_level = {level}" for net, level in select_levels(u).items()]
        control += ["reset", "op", f"let ratio_{u} = v(vr) / v(xdut.tap16)", f"print ratio_{u}"]
    deck = f"""* reg_vreset trim taps, ir fed with 5.1 uA
.lib {library} {corner}
.temp 0
.include {built / 'reg_vreset.spice'}
{params}
vsup avdd 0 5
iref 0 ir 5.1u
vgate gate 0 5
{sources}
xdut avdd 0 ir vr vfb gate vout {' '.join(SELECT)} reg_vreset
.control
{chr(10).join(control)}
.endc
.end
"""
    stdout = run_ngspice(deck, tmp_path)
    for u in codes:
        assert printed(stdout, f"ratio_{u}") == pytest.approx(1 + (u - 16) / 371, abs=2e-6), u


# ---- Failures

def test_missing_output_folder_fails(tmp_path):
    result = run_python("blocks/gen_regulators.py", tmp_path / "absent", cwd=tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "absent").exists()
