# ==============================================================================
# test_gen_loop_top.py: top level with its loop wires opened
# ==============================================================================
import pytest

from support import CASES, ROOT, logical_lines, parse, run_python

TOP = ROOT / "blocks" / "cravix.spice"

# instance, receiving pin (after the name), net, net of the receiving side
LOOP_WIRES = [
    ("xea1", 2, "vfb_reset", "vfb_reset_ea"),
    ("xea2", 2, "vfb_vcc", "vfb_vcc_ea"),
    ("xea3", 2, "vfb_vdd", "vfb_vdd_ea"),
    ("xea4", 2, "vfb_vccc", "vfb_vccc_ea"),
    ("xiref", 11, "r1p", "r1p_sense"),
    ("xiref", 12, "r2p", "r2p_sense"),
]
CODE_NETS = ["code4", "code3", "code2", "code1", "code0"]
LIMIT_CELLS = [("xea1", "sn_reset", "sn_reset_gate"), ("xea2", "sn_vcc", "sn_vcc_gate"),
               ("xea3", "sn_vdd", "sn_vdd_gate"), ("xea4", "sn_vccc", "sn_vccc_gate")]


def generate(source, folder):
    target = folder / "loop_top.spice"
    result = run_python("benches/gen_loop_top.py", source, target, cwd=folder)
    return result, target


def body(lines, name):
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i, line in enumerate(lines) if line.split()[:2] == [".ends", name])
    return lines[start:end + 1]


def held(lines, code_net):
    """The top level's logical lines with the logic's instance swapped for its reset state, as the
    script does, each line as its words."""
    out = []
    for line in lines:
        words = line.split()
        if words[:1] == ["xlogic"]:
            out.append(["rheld_sdo", "sdo", "vee", "1k"])
        elif words[0] in (".subckt", ".ends"):
            out.append(words)
        else:
            out.append([code_net if w in CODE_NETS and code_net else w for w in words])
    return out


def words(lines):
    return [line.split() for line in lines]


@pytest.fixture(scope="module")
def opened(tmp_path_factory):
    result, target = generate(TOP, tmp_path_factory.mktemp("loop_top"))
    assert result.returncode == 0, result.stderr
    return target.read_text()


# ---- Known answers on the top level

def test_loop_copy_breaks_exactly_the_six_loop_wires(opened):
    original = [" ".join(w) for w in held(body(logical_lines(TOP.read_text()), "cravix"), "vee")]
    copy = body(logical_lines(opened), "cravix_loop")
    assert len(copy) == len(original)

    header = original[0].split()
    ports = [net for _, _, net, _ in LOOP_WIRES] + [new for *_, new in LOOP_WIRES]
    assert copy[0].split() == [".subckt", "cravix_loop"] + header[2:] + ports
    assert copy[-1] == ".ends cravix_loop"

    changed = [(a.split(), b.split()) for a, b in zip(original[1:-1], copy[1:-1]) if a != b]
    breaks = []
    for before, after in changed:
        assert len(before) == len(after) and before[0] == after[0]
        breaks += [(before[0], i - 1, x, y) for i, (x, y) in enumerate(zip(before, after)) if x != y]
    assert sorted(breaks) == sorted(LOOP_WIRES)


def test_each_opened_net_keeps_its_driving_side(opened):
    copy = parse(opened)["cravix_loop"]
    for instance, pin, net, new in LOOP_WIRES:
        receivers = [d for d in copy.devices if new in d.nodes]
        assert [(d.name, d.nodes.index(new)) for d in receivers] == [(instance, pin)]
        assert any(net in d.nodes for d in copy.devices), net


def test_limit_copy_swaps_only_the_amplifiers(opened):
    original = [" ".join(w) for w in held(body(logical_lines(TOP.read_text()), "cravix"), "vee")]
    copy = body(logical_lines(opened), "cravix_limit")
    assert len(copy) == len(original)
    changed = {a.split()[0]: (a.split(), b.split()) for a, b in zip(original[1:-1], copy[1:-1])
               if a.split() != b.split()}
    assert sorted(changed) == ["xea1", "xea2", "xea3", "xea4"]
    for instance, net, gate in LIMIT_CELLS:
        before, after = changed[instance]
        assert before[-1] == "ea_fc"
        assert after == before[:-1] + [net, gate, "ea_fc_open"]


def test_held_copy_replaces_only_the_logic(opened):
    original = body(logical_lines(TOP.read_text()), "cravix")
    copy = body(logical_lines(opened), "cravix_held")
    assert copy[0].split() == [".subckt", "cravix_held"] + original[0].split()[2:]
    assert copy[-1] == ".ends cravix_held"
    assert words(copy[1:-1]) == held(original, "vee")[1:-1]


def test_held_copy_ties_the_code_to_code_zero(opened):
    copy = parse(opened)["cravix_held"]
    assert not [d for d in copy.devices if d.model == "trim_ctrl"]
    shifters = copy.device("xls")
    assert shifters.model == "trim_ls"
    assert shifters.nodes[3:8] == ["vee"] * 5
    assert copy.device("rheld_sdo").nodes == ["sdo", "vee"]
    assert not [d for d in copy.devices if set(CODE_NETS) & set(d.nodes)]


def test_trim_copy_brings_out_the_code_inputs(opened):
    original = body(logical_lines(TOP.read_text()), "cravix")
    copy = body(logical_lines(opened), "cravix_trim")
    header = original[0].split()
    assert copy[0].split() == [".subckt", "cravix_trim"] + header[2:] + CODE_NETS
    assert words(copy[1:-1]) == held(original, None)[1:-1]
    shifters = parse(opened)["cravix_trim"].device("xls")
    assert shifters.nodes[3:8] == CODE_NETS


def test_output_parses_into_the_three_copies(opened):
    assert sorted(parse(opened)) == ["cravix_held", "cravix_limit", "cravix_loop", "cravix_trim"]


# ---- Missing or garbled input

def failing(source, folder):
    result, target = generate(source, folder)
    assert result.returncode != 0, result.stdout
    assert not target.exists()
    return result.stderr


@pytest.mark.parametrize("instance, pin, net, new", LOOP_WIRES)
def test_top_without_a_loop_wire_fails(tmp_path, instance, pin, net, new):
    lines = TOP.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == instance:
            assert words[pin + 1] == net
            words[pin + 1] = "elsewhere"
            lines[number] = " ".join(words)
    source = tmp_path / "top.spice"
    source.write_text("\n".join(lines) + "\n")
    assert f"expected {net}" in failing(source, tmp_path)


def test_top_without_the_logic_fails(tmp_path):
    text = "\n".join(line for line in TOP.read_text().splitlines() if line.split()[:1] != ["xlogic"])
    source = tmp_path / "top.spice"
    source.write_text(text + "\n")
    assert "must hold one xlogic, a trim_ctrl" in failing(source, tmp_path)


def test_logic_of_another_cell_fails(tmp_path):
    text = "\n".join(" ".join(line.split()[:-1] + ["trim_other"]) if line.split()[:1] == ["xlogic"] else line
                     for line in TOP.read_text().splitlines())
    source = tmp_path / "top.spice"
    source.write_text(text + "\n")
    assert "must hold one xlogic, a trim_ctrl" in failing(source, tmp_path)


def test_logic_not_driving_the_code_fails(tmp_path):
    text = "\n".join(line.replace(" code2 ", " other2 ") if line.split()[:1] == ["xlogic"] else line
                     for line in TOP.read_text().splitlines())
    source = tmp_path / "top.spice"
    source.write_text(text + "\n")
    assert "does not drive" in failing(source, tmp_path)


@pytest.mark.parametrize("instance, net", [("xrr", "vfb_reset"), ("xrc", "vfb_vcc"),
                                           ("xrd", "vfb_vdd"), ("xrx", "vfb_vccc")])
def test_loop_net_with_no_driving_side_fails(tmp_path, instance, net):
    text = "\n".join(" ".join("vfb_elsewhere" if w == net else w for w in line.split())
                     if line.split()[:1] == [instance] else line
                     for line in TOP.read_text().splitlines())
    source = tmp_path / "top.spice"
    source.write_text(text + "\n")
    assert "no loop wire" in failing(source, tmp_path)


@pytest.mark.parametrize("instance", ["xea1", "xiref", "xea4"])
def test_duplicated_instance_fails(tmp_path, instance):
    lines = []
    for line in TOP.read_text().splitlines():
        lines.append(line)
        if line.split()[:1] == [instance]:
            lines.append(line)
    source = tmp_path / "top.spice"
    source.write_text("\n".join(lines) + "\n")
    assert "exactly once" in failing(source, tmp_path)


def test_short_instance_line_fails(tmp_path):
    text = "\n".join(" ".join(line.split()[:12]) if line.split()[:1] == ["xiref"] else line
                     for line in TOP.read_text().splitlines())
    source = tmp_path / "top.spice"
    source.write_text(text + "\n")
    assert "pin 11 is missing" in failing(source, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("no_top.spice", "no complete .subckt cravix"),
    ("no_ends.spice", "no complete .subckt cravix"),
    ("wrong_amplifier.spice", "xea2 is a ea_ota, expected ea_fc"),
])
def test_garbled_top_fails(tmp_path, case, message):
    assert message in failing(CASES / "loop_top" / case, tmp_path)


def test_empty_file_fails(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text("")
    assert "no complete .subckt cravix" in failing(source, tmp_path)


@pytest.mark.parametrize("kind", ["missing", "folder", "binary"])
def test_unreadable_top_fails(tmp_path, kind):
    source = tmp_path / "top.spice"
    if kind == "folder":
        source.mkdir()
    elif kind == "binary":
        source.write_bytes(b"\xff\xfe\x00\x81garbage")
    failing(source, tmp_path)


def test_wrong_argument_count_fails(tmp_path):
    result = run_python("benches/gen_loop_top.py", TOP, cwd=tmp_path)
    assert result.returncode != 0
    assert "usage" in result.stderr
