# ==============================================================================
# support.py: script runs and netlist reading for the tests
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

UNIT = ("sky130_fd_pr__res_high_po", "1.41", "20.5")


# ---- Tools

def require_tool(name):
    # A missing tool fails the test: a check that can't run is never a pass or a skip.
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so this test can't run")
    return path


def run_python(script, *args, cwd):
    return subprocess.run([sys.executable, "-B", str(ROOT / script), *map(str, args)],
                          cwd=cwd, capture_output=True, text=True, timeout=60)


def run_ngspice(deck_text, folder):
    require_tool("ngspice")
    deck = folder / "check.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def printed(stdout, name):
    # ngspice prints "name = value"; a name missing from the log is a failure, never a default
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"ngspice printed no {name}:\n{stdout}")


# ---- Netlists

class Device:
    def __init__(self, words):
        self.name = words[0]
        plain = [w for w in words[1:] if "=" not in w]
        self.params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if self.name[0] in "xX":
            self.nodes, self.model = plain[:-1], plain[-1]
        else:
            self.nodes, self.model = plain[:2], " ".join(plain[2:])

    def __repr__(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model} {self.params}"


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports, self.devices = name, ports, []

    def by_model(self, model):
        return [d for d in self.devices if d.model == model]

    def device(self, name):
        found = [d for d in self.devices if d.name.lower() == name.lower()]
        assert len(found) == 1, f"{self.name} has {len(found)} devices named {name}"
        return found[0]

    def touching(self, node):
        return [d for d in self.devices if node in d.nodes]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, "continuation line with nothing before it"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            assert current is None, f"nested .subckt {words[1]}"
            current = Subckt(words[1], words[2:])
        elif key == ".ends":
            assert current is not None, "stray .ends"
            subckts[current.name] = current
            current = None
        elif key.startswith("."):
            continue
        else:
            assert current is not None, f"device outside any .subckt: {line}"
            current.devices.append(Device(words))
    assert current is None, f".subckt {current.name} has no .ends"
    return subckts


def series_string(subckt, top, bottom, model, w, l, body):
    """Walks a two-terminal resistor string from top to bottom and returns its segments in order.
    Every inner node must touch exactly two segments and nothing else."""
    segments, node, seen = [], top, set()
    while node != bottom:
        ahead = [d for d in subckt.by_model(model) if node in d.nodes[:2] and d.name not in seen
                 and (d.params.get("w"), d.params.get("l")) == (w, l)]
        assert len(ahead) == 1, f"{subckt.name}: {len(ahead)} w={w} l={l} segments leave {node}"
        segment = ahead[0]
        assert segment.nodes[2] == body, segment
        seen.add(segment.name)
        segments.append(segment)
        node = segment.nodes[1] if segment.nodes[0] == node else segment.nodes[0]
        if node != bottom:
            assert len(subckt.touching(node)) == 2, f"{subckt.name}: inner node {node} is tapped"
    return segments


def check_mos_geometry(subckt):
    for device in subckt.devices:
        assert "m" not in {k.lower() for k in device.params}, f"m= on {device.name}"
        if "fet" in device.model:
            for key in ("ad", "as", "pd", "ps"):
                assert key in device.params, f"{device.name} has no {key}"
