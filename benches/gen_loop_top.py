# ==============================================================================
# gen_loop_top.py: top level copies with the trim logic held in reset
# ==============================================================================
# Writes benches/loop_top.spice from blocks/cravix.spice. Benches whose runs never clock the trim logic
# and hold it in reset use these copies: the logic's cell is replaced by its reset state (code 0 on the
# shifters' inputs, sdo driven low), because its 65 cells as transistors make an operating point about
# ten times slower and do nothing in such a run. cravix_held is the top level so; the loop benches need a
# probe in wires inside the top level, so cravix_loop brings each of those wires out as two ports;
# cravix_limit swaps in the amplifiers with their limit loop opened; cravix_trim brings the shifters'
# code inputs out as ports for a bench to drive.
# Run: python3 benches/gen_loop_top.py blocks/cravix.spice benches/loop_top.spice
import sys

TOP = "cravix"

# cravix_loop: each regulator's and reference loop's wire gets a second net at its receiving pin.
# Entries: instance, pin position after the name, net that must be there, net of the receiving side.
LOOP_WIRES = [
    ("xea1",  2,  "vfb_reset", "vfb_reset_ea"),   # VRESET loop: diode stack to the error amplifier's inp
    ("xea2",  2,  "vfb_vcc",   "vfb_vcc_ea"),     # VCC loop
    ("xea3",  2,  "vfb_vdd",   "vfb_vdd_ea"),     # VDD loop
    ("xea4",  2,  "vfb_vccc",  "vfb_vccc_ea"),    # VCCC loop
    ("xiref", 11, "r1p",       "r1p_sense"),      # reference loop A: R1's top to amplifier A (r1s)
    ("xiref", 12, "r2p",       "r2p_sense"),      # reference loop P: R2's top to amplifier P (r2s)
]

# The trim logic's instance and its reset state: the code nets it drives, and sdo, low while it is held.
LOGIC = ("xlogic", "trim_ctrl")
CODE_NETS = ["code4", "code3", "code2", "code1", "code0"]
HELD_SDO = "rheld_sdo sdo vee 1k"

# cravix_limit: each error amplifier replaced by its copy with the current-limit loop opened
# (benches/ea_fc_open.spice). Entries: instance, cell, opened cell, the two nets of its opened wire.
LIMIT_CELLS = [
    ("xea1", "ea_fc", "ea_fc_open", "sn_reset", "sn_reset_gate"),
    ("xea2", "ea_fc", "ea_fc_open", "sn_vcc",   "sn_vcc_gate"),
    ("xea3", "ea_fc", "ea_fc_open", "sn_vdd",   "sn_vdd_gate"),
    ("xea4", "ea_fc", "ea_fc_open", "sn_vccc",  "sn_vccc_gate"),
]


def top_level(lines):
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            inside = True
        if inside:
            body.append(line)
        if words[:2] == [".ends", TOP]:
            inside = False
            break
    if inside or not body:
        sys.exit(f"gen_loop_top: no complete .subckt {TOP} in the top level")
    return body


def hold_logic(body, code_net):
    """The top level with the logic's instance replaced by its reset state; code_net(net) names the net
    that each code net becomes."""
    found = [line for line in body if line.split()[:1] == [LOGIC[0]]]
    if len(found) != 1 or found[0].split()[-1] != LOGIC[1]:
        sys.exit(f"gen_loop_top: the top level must hold one {LOGIC[0]}, a {LOGIC[1]}")
    if not all(net in found[0].split() for net in CODE_NETS + ["sdo"]):
        sys.exit(f"gen_loop_top: {LOGIC[0]} does not drive " + " ".join(CODE_NETS) + " and sdo")
    out = []
    for line in body:
        words = line.split()
        if words[:1] == [LOGIC[0]]:
            out += ["* trim logic held in reset: code 0, sdo low", HELD_SDO]
        elif words and not line.startswith("*") and words[0] not in (".subckt", ".ends"):
            out.append(" ".join(code_net(w) if w in CODE_NETS else w for w in words))
        else:
            out.append(line)
    return out


def copy_with(body, name, ports, change):
    out, done = [], []
    for line in body:
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            line = " ".join([".subckt", name] + words[2:] + ports)
        elif words[:2] == [".ends", TOP]:
            line = f".ends {name}"
        elif words and not line.startswith("*"):
            changed = change(words, done)
            if changed:
                line = " ".join(changed)
        out.append(line)
    return out, done


def rewire(table):
    return lambda words, done: replace_nets(table, words, done)


def replace_nets(table, words, done):
    hit = False
    for number, (instance, pin, net, new) in enumerate(table):
        if words[0] == instance:
            if len(words) <= pin + 1 or words[pin + 1] != net:
                found = words[pin + 1] if len(words) > pin + 1 else "missing"
                sys.exit(f"gen_loop_top: {instance} pin {pin} is {found}, expected {net}")
            words[pin + 1] = new
            done.append(number)
            hit = True
    return words if hit else None


def open_limit_loops(words, done):
    for number, (instance, cell, opened, net, gate) in enumerate(LIMIT_CELLS):
        if words[0] == instance:
            if words[-1] != cell:
                sys.exit(f"gen_loop_top: {instance} is a {words[-1]}, expected {cell}")
            done.append(number)
            return words[:-1] + [net, gate, opened]
    return None


def main(source, target):
    top = top_level(open(source).read().splitlines())
    body = hold_logic(top, lambda net: "vee")

    held, _ = copy_with(body, "cravix_held", [], lambda words, done: None)

    ports = [net for _, _, net, _ in LOOP_WIRES] + [new for _, _, _, new in LOOP_WIRES]
    loop, done = copy_with(body, "cravix_loop", ports, rewire(LOOP_WIRES))
    if sorted(done) != list(range(len(LOOP_WIRES))):
        sys.exit("gen_loop_top: every loop wire must be found exactly once in the top level")
    # the driving side must still hold each opened net, or the copy would leave a port unconnected
    for instance, pin, net, new in LOOP_WIRES:
        if not any(net in line.split() for line in loop[1:] if not line.startswith("*")):
            sys.exit(f"gen_loop_top: {net} reaches only {instance} pin {pin}, so it is no loop wire")

    ports = [net for *_, net, _ in LIMIT_CELLS] + [gate for *_, gate in LIMIT_CELLS]
    limit, done = copy_with(body, "cravix_limit", ports, open_limit_loops)
    if sorted(done) != list(range(len(LIMIT_CELLS))):
        sys.exit("gen_loop_top: every error amplifier must be found exactly once in the top level")

    trim, _ = copy_with(hold_logic(top, lambda net: net), "cravix_trim", CODE_NETS, lambda words, done: None)

    head = [
        "* " + "=" * 98,
        "* loop_top.spice: top level copies with the trim logic held in reset",
        "* " + "=" * 98,
        f"* Generated by benches/gen_loop_top.py from {source}; edit the top level, not this file.",
        "",
    ]
    open(target, "w").write("\n".join(head + held + [""] + loop + [""] + limit + [""] + trim) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gen_loop_top.py TOP.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
