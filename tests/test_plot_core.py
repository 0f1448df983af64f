# ==============================================================================
# test_plot_core.py: PNG of the drawn reference core (KLayout)
# ==============================================================================
import struct
import subprocess
import zlib
from concurrent.futures import ThreadPoolExecutor

import pytest

import gds_writer
from support import ROOT, require_tool

SCRIPT = ROOT / "layout" / "plot_core.py"
WIDTH, HEIGHT = 1200, 150 + 456            # overview, then the 75 x 28.5 um zoom at 16 px/um
MET1, NWELL, WHITE = 0x3070FF, 0xB8B8F0, 0xFFFFFF

# met1 over 0-30 um and nwell over 40-70 um of the zoom window, both 0-20 um high
KNOWN = {"core": [(68, 20, (0, 0, 30000, 20000)), (64, 20, (40000, 0, 70000, 20000))]}


def plot(folder, gds=None, png=None):
    klayout = require_tool("klayout")
    command = [klayout, "-zz", "-r", str(SCRIPT)]
    if gds is not None:
        command += ["-rd", f"gds={gds}"]
    if png is not None:
        command += ["-rd", f"png={png}"]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)


def read_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    position, chunks = 8, {}
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        chunks.setdefault(kind, b"")
        chunks[kind] += data[position + 8:position + 8 + length]
        position += 12 + length
    width, height, depth, colour = struct.unpack(">IIBB", chunks[b"IHDR"][:10])
    assert depth == 8 and colour in (2, 6), (depth, colour)
    size = 3 if colour == 2 else 4
    raw, stride = zlib.decompress(chunks[b"IDAT"]), width * size
    rows, previous = [], bytearray(stride)
    for y in range(height):
        kind, line = raw[y * (stride + 1)], bytearray(raw[y * (stride + 1) + 1:(y + 1) * (stride + 1)])
        for x in range(stride):
            left = line[x - size] if x >= size else 0
            up, corner = previous[x], previous[x - size] if x >= size else 0
            if kind == 1:
                line[x] = (line[x] + left) & 0xFF
            elif kind == 2:
                line[x] = (line[x] + up) & 0xFF
            elif kind == 3:
                line[x] = (line[x] + (left + up) // 2) & 0xFF
            elif kind == 4:
                guess = left + up - corner
                best = min((abs(guess - left), 0, left), (abs(guess - up), 1, up), (abs(guess - corner), 2, corner))
                line[x] = (line[x] + best[2]) & 0xFF
        rows.append(line)
        previous = line
    pixel = lambda x, y: int.from_bytes(rows[y][x * size:x * size + 3], "big")
    return width, height, pixel


# ---- Runs
# KLayout takes about 2 s to start, so every case is run once, two at a time, before the tests read them.

GARBLED = {
    "text": b"garbage\n",
    "empty": b"",
    "truncated": gds_writer.library(KNOWN)[:60],
    "no cell": gds_writer.library({}),
    "empty cell": gds_writer.library({"core": []}),
    "no shown layer": gds_writer.library({"core": [(99, 0, (0, 0, 30000, 20000))]}),
    "two top cells": gds_writer.library({"a": KNOWN["core"], "b": KNOWN["core"]}),
}

# case: (GDS bytes or None for no file, gds argument, png argument, PNG there before the run)
RUNS = {
    "known": (gds_writer.library(KNOWN), "core.gds", "core.png", None),
    "missing file": (None, "absent.gds", "core.png", None),
    "no gds variable": (gds_writer.library(KNOWN), None, "core.png", None),
    "no png variable": (gds_writer.library(KNOWN), "core.gds", None, None),
    "unwritable png": (gds_writer.library(KNOWN), "core.gds", "absent/core.png", None),
    "older png kept": (GARBLED["no shown layer"], "core.gds", "core.png", b"older"),
}
RUNS.update({case: (data, "core.gds", "core.png", None) for case, data in GARBLED.items()})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    require_tool("klayout")
    folders = {}
    for number, (case, (data, gds, png, older)) in enumerate(RUNS.items()):
        folder = tmp_path_factory.mktemp(f"plot{number}")
        if data is not None:
            (folder / "core.gds").write_bytes(data)
        if older is not None:
            (folder / "core.png").write_bytes(older)
        folders[case] = folder
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(RUNS, pool.map(lambda case: plot(folders[case], *RUNS[case][1:3]), RUNS)))
    return {case: (results[case], folders[case]) for case in RUNS}


def pictures(folder):
    return sorted(p.name for p in folder.rglob("*.png*"))


# ---- Known answer

def test_known_layout_is_drawn_to_scale(runs):
    result, folder = runs["known"]
    assert result.returncode == 0, result.stderr
    assert pictures(folder) == ["core.png"]
    width, height, pixel = read_png(folder / "core.png")
    assert (width, height) == (WIDTH, HEIGHT)
    middle = 150 + int((27.5 - 10) * 16)
    assert pixel(16 + 15 * 16, middle) == MET1
    assert pixel(16 + 55 * 16, middle) == NWELL
    assert pixel(16 + 35 * 16, middle) == WHITE
    assert pixel(16 + 15 * 16, 150 + int((27.5 - 24) * 16)) == WHITE


# ---- Missing or garbled input: klayout exits non-zero and no PNG is left

@pytest.mark.parametrize("case", list(GARBLED) + ["missing file", "unwritable png"])
def test_bad_input_fails(runs, case):
    result, folder = runs[case]
    assert result.returncode != 0, result.stdout + result.stderr
    assert pictures(folder) == []


@pytest.mark.parametrize("case, variable", [("no gds variable", "gds"), ("no png variable", "png")])
def test_missing_variable_fails(runs, case, variable):
    result, folder = runs[case]
    assert result.returncode != 0
    assert f"-rd {variable}=" in result.stdout + result.stderr
    assert pictures(folder) == []


def test_failed_run_leaves_an_older_png_untouched(runs):
    result, folder = runs["older png kept"]
    assert result.returncode != 0
    assert (folder / "core.png").read_bytes() == b"older"
    assert pictures(folder) == ["core.png"]
