import json
import os
import re
import struct
import subprocess
import xml.etree.ElementTree as ElementTree
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "cell_picture.py"

SCALE = 100
MARGIN_UM = 0.2
BOUNDARY_UM = (0.0, 0.0, 2.0, 1.5)
METAL1_UM = (0.2, 0.2, 0.9, 1.3)
GATPOLY_UM = (1.2, 0.2, 1.6, 1.3)
WHITE = (255, 255, 255)

BUILDER = """
import json, sys
import klayout.db as db
out, spec = sys.argv[1], json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(spec["cell"])
for layer, datatype, box in spec["shapes"]:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(out)
"""


@pytest.fixture(scope="module")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, it must name a Python with the klayout module")
    return path


@pytest.fixture(scope="module")
def kit_layers():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2")
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    table = {}
    for node in ElementTree.parse(lyp).getroot().iter("properties"):
        match = re.match(r"\s*(\d+)/(\d+)", node.findtext("source") or "")
        if node.findtext("name") and match:
            table.setdefault(node.findtext("name").strip(), (int(match[1]), int(match[2])))
    return table


def build_gds(python_exe, path, cell, shapes):
    spec = {"cell": cell, "shapes": [[*number, box] for number, box in shapes]}
    subprocess.run([python_exe, "-c", BUILDER, str(path), json.dumps(spec)], check=True)


def tiny_gds(python_exe, kit_layers, path, boundary=True):
    shapes = [(kit_layers["Metal1.drawing"], METAL1_UM), (kit_layers["GatPoly.drawing"], GATPOLY_UM)]
    if boundary:
        shapes.append((kit_layers["prBoundary.boundary"], BOUNDARY_UM))
    build_gds(python_exe, path, "tiny", shapes)
    return path


def draw(python_exe, gds, out, *options):
    return subprocess.run([python_exe, str(SCRIPT), str(gds), "--out", str(out), *options],
                          capture_output=True, text=True)


def read_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        chunks.setdefault(kind, []).append(data[offset + 8:offset + 8 + length])
        offset += 12 + length

    width, height, depth, color_type, _, _, interlace = struct.unpack(">IIBBBBB", chunks[b"IHDR"][0])
    assert depth == 8 and color_type in (2, 6) and interlace == 0
    channels = 3 if color_type == 2 else 4
    stride = width * channels
    raw = zlib.decompress(b"".join(chunks[b"IDAT"]))

    rows, previous = [], bytearray(stride)
    for y in range(height):
        kind = raw[y * (stride + 1)]
        line = bytearray(raw[y * (stride + 1) + 1:(y + 1) * (stride + 1)])
        for x in range(stride):
            left = line[x - channels] if x >= channels else 0
            up = previous[x]
            corner = previous[x - channels] if x >= channels else 0
            if kind == 1:
                line[x] = (line[x] + left) & 0xFF
            elif kind == 2:
                line[x] = (line[x] + up) & 0xFF
            elif kind == 3:
                line[x] = (line[x] + (left + up) // 2) & 0xFF
            elif kind == 4:
                estimate = left + up - corner
                nearest = min((abs(estimate - left), 0, left), (abs(estimate - up), 1, up),
                              (abs(estimate - corner), 2, corner))[2]
                line[x] = (line[x] + nearest) & 0xFF
        rows.append([tuple(line[x:x + 3]) for x in range(0, stride, channels)])
        previous = line
    return width, height, rows


def patch(rows, x_um, y_um, size=8):
    # picture origin is the top left corner of the boundary widened by the margin
    column = round((x_um - BOUNDARY_UM[0] + MARGIN_UM) * SCALE)
    row = round((BOUNDARY_UM[3] + MARGIN_UM - y_um) * SCALE)
    return [rows[y][x] for y in range(row - size // 2, row + size // 2)
            for x in range(column - size // 2, column + size // 2)]


def test_tiny_cell_is_drawn(python_exe, kit_layers, tmp_path):
    gds = tiny_gds(python_exe, kit_layers, tmp_path / "tiny.gds")
    out = tmp_path / "pictures" / "tiny.png"
    result = draw(python_exe, gds, out, "--scale", str(SCALE))
    assert result.returncode == 0, result.stderr

    width, height, rows = read_png(out)
    assert width == round((BOUNDARY_UM[2] - BOUNDARY_UM[0] + 2 * MARGIN_UM) * SCALE)
    assert height == round((BOUNDARY_UM[3] - BOUNDARY_UM[1] + 2 * MARGIN_UM) * SCALE)

    # the fill is hatched, so look for colour in a patch rather than at one pixel
    metal1 = patch(rows, (METAL1_UM[0] + METAL1_UM[2]) / 2, (METAL1_UM[1] + METAL1_UM[3]) / 2)
    assert any(pixel != WHITE for pixel in metal1)
    between = patch(rows, (METAL1_UM[2] + GATPOLY_UM[0]) / 2, 0.75)
    assert all(pixel == WHITE for pixel in between)
    assert rows[2][2] == WHITE


def test_same_gds_gives_same_bytes(python_exe, kit_layers, tmp_path):
    gds = tiny_gds(python_exe, kit_layers, tmp_path / "tiny.gds")
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    assert draw(python_exe, gds, first).returncode == 0
    assert draw(python_exe, gds, second).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def expect_failure(result, out, words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and all(word in lines[0] for word in words), result.stderr
    assert not out.exists()
    assert not list(out.parent.glob(f".{out.name}*"))


def test_missing_gds_fails(python_exe, tmp_path):
    out = tmp_path / "missing.png"
    result = draw(python_exe, tmp_path / "missing.gds", out)
    expect_failure(result, out, ["missing.gds", "not found"])


def test_unknown_cell_fails(python_exe, kit_layers, tmp_path):
    gds = tiny_gds(python_exe, kit_layers, tmp_path / "tiny.gds")
    out = tmp_path / "unknown.png"
    result = draw(python_exe, gds, out, "--cell", "no_such_cell")
    expect_failure(result, out, ["no_such_cell", "not found"])


def test_cell_without_boundary_fails(python_exe, kit_layers, tmp_path):
    gds = tiny_gds(python_exe, kit_layers, tmp_path / "open.gds", boundary=False)
    out = tmp_path / "open.png"
    result = draw(python_exe, gds, out)
    expect_failure(result, out, ["tiny", "prBoundary"])
