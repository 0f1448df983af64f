# ==============================================================================
# gen_loop_top.py: top level copies for the loop, limit and trim benches
# ==============================================================================
# Writes benches/loop_top.spice from blocks/cravix.spice. The loop benches need a probe in wires that
# lie inside the top level, so this script copies the top level line for line, wire loads included,
# and brings each of those wires out as two ports. The trim bench drives the trim code itself, so its
# copy turns the nets that carry the code into ports.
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

# cravix_trim: the trim code's wires become ports, so a bench can drive them.
# Entries: instance, pin position after the name, net that must be there, port net that replaces it.
TRIM_WIRES = [
    ("xrr", 7,  "avdd", "sel4"),    # reg_vreset select lines, tied to code 0 in the top level
    ("xrr", 8,  "vee",  "sel3"),
    ("xrr", 9,  "vee",  "sel2"),
    ("xrr", 10, "vee",  "sel1"),
    ("xrr", 11, "vee",  "sel0"),
    ("xrr", 12, "vee",  "selb4"),
    ("xrr", 13, "avdd", "selb3"),
    ("xrr", 14, "avdd", "selb2"),
    ("xrr", 15, "avdd", "selb1"),
    ("xrr", 16, "avdd", "selb0"),
]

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
    body = top_level(open(source).read().splitlines())

    ports = [net for _, _, net, _ in LOOP_WIRES] + [new for _, _, _, new in LOOP_WIRES]
    loop, done = copy_with(body, "cravix_loop", ports, rewire(LOOP_WIRES))
    if sorted(done) != list(range(len(LOOP_WIRES))):
        sys.exit("gen_loop_top: every loop wire must be found exactly once in the top level")
    # the driving side must still hold each opened net, or the copy would leave a port unconnected
    for instance, pin, net, new in LOOP_WIRES:
        if not any(net in line.split() for line in loop[1:] if not line.startswith("*")):
            sys.exit(f"gen_loop_top: {net} reaches only {instance} pin {pin}, so it is no loop wire")

    ports = [new for *_, new in TRIM_WIRES]
    trim, done = copy_with(body, "cravix_trim", ports, rewire(TRIM_WIRES))
    if sorted(done) != list(range(len(TRIM_WIRES))):
        sys.exit("gen_loop_top: every trim wire must be found exactly once in the top level")

    ports = [net for *_, net, _ in LIMIT_CELLS] + [gate for *_, gate in LIMIT_CELLS]
    limit, done = copy_with(body, "cravix_limit", ports, open_limit_loops)
    if sorted(done) != list(range(len(LIMIT_CELLS))):
        sys.exit("gen_loop_top: every error amplifier must be found exactly once in the top level")

    head = [
        "* " + "=" * 98,
        "* loop_top.spice: top level copies for the loop, limit and trim benches",
        "* " + "=" * 98,
        f"* Generated by benches/gen_loop_top.py from {source}; edit the top level, not this file.",
        "",
    ]
    open(target, "w").write("\n".join(head + loop + [""] + limit + [""] + trim) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gen_loop_top.py TOP.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
