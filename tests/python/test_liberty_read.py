import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LIBRARIES = [ROOT / "lib" / "udpixel_typ_1p20V_25C.lib", ROOT / "lib" / "udpixel_slow_1p08V_125C.lib"]
CELL = "udpix_ebufn_2"
LATCH = "udpix_hitlatch_1"
NOISE = re.compile(r"warning|error", re.I)
TIMEOUT_S = 60


def run(folder, command):
    tool = shutil.which(command[0])
    assert tool is not None, f"{command[0]} is not on PATH"

    # both tools may write state under HOME, which must stay inside the test's folder
    done = subprocess.run([tool, *command[1:]], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    return done.returncode, done.stdout + done.stderr


def yosys(folder, option, library):
    return run(folder, ["yosys", "-p", f'read_liberty {option} "{library}"; dump =*'])


def openroad(folder, library):
    script = folder / "read.tcl"
    script.write_text(
        f"read_liberty {{{library}}}\n"
        f"report_lib_cell {library.stem}/{CELL}\n"
        f"foreach pin [get_lib_pins {library.stem}/{CELL}/*] {{\n"
        '  puts "pin [get_name $pin] [get_property $pin direction]"\n'
        "}\n"
    )
    return run(folder, ["openroad", "-no_init", "-no_splash", "-exit", str(script)])


def clean(code, log):
    assert code == 0, log
    noisy = [line for line in log.split("\n") if NOISE.search(line)]
    assert not noisy, "\n".join(noisy)


def rtlil_module(log, name):
    """Attributes, ports, cells and connections of one module in a Yosys dump."""
    header = re.escape("module \\" + name)
    module = re.search(rf"^((?:attribute [^\n]*\n)*){header}\n(.*?)^end\n", log, re.M | re.S)
    assert module is not None, log
    attributes = module.group(1).split("\n")[:-1]
    ports, cells, connections = {}, [], {}
    cell = None
    for line in module.group(2).split("\n"):
        words = line.split()
        if words[:1] == ["wire"] and words[1] in ("input", "output", "inout"):
            ports[words[-1].lstrip("\\")] = words[1]
        elif words[:1] == ["cell"]:
            cell = {"type": words[1]}
            cells.append(cell)
        elif words[:1] == ["end"]:
            cell = None
        elif words[:1] == ["connect"]:
            (connections if cell is None else cell)[words[1]] = words[2]
    return attributes, ports, cells, connections


def read_cell(folder, option, library, cell=CELL):
    code, log = yosys(folder, option, library)
    clean(code, log)
    count = len(re.findall(r"^  cell \(", library.read_text(), re.M))
    assert f"Imported {count} cell types" in log
    return rtlil_module(log, cell)


# committed files

@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
def test_yosys_reads_whitebox_with_three_state_z(tmp_path, library):
    attributes, ports, cells, connections = read_cell(tmp_path, "-wb", library)
    assert "attribute \\whitebox 1" in attributes
    assert ports == {"A": "input", "TE_B": "input", "Z": "output"}

    inverters = [cell for cell in cells if cell["type"] == "$_NOT_" and cell.get("\\A") == "\\TE_B"]
    buffers = [cell for cell in cells if cell["type"] == "$tribuf"]
    assert len(inverters) == 1 and len(buffers) == 1, cells
    assert buffers[0]["\\A"] == "\\A"
    assert buffers[0]["\\EN"] == inverters[0]["\\Y"]
    assert connections["\\Z"] == buffers[0]["\\Y"]


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
def test_yosys_reads_whitebox_latch_with_clear(tmp_path, library):
    _, ports, cells, connections = read_cell(tmp_path, "-wb", library, LATCH)
    assert ports == {"HIT": "input", "RESET_B": "input", "Q": "output"}

    # the latch group gives IQ and IQN, each a latch of its own with the clear as reset
    latches = [cell for cell in cells if cell["type"] == "$_DLATCH_PP0_"]
    inverters = [cell for cell in cells if cell["type"] == "$_NOT_" and cell.get("\\A") == "\\RESET_B"]
    assert len(latches) == 2 and len(inverters) == 1, cells
    for latch in latches:
        assert latch["\\D"] == "1'1" and latch["\\E"] == "\\HIT" and latch["\\R"] == inverters[0]["\\Y"]
    assert connections["\\Q"] == "\\IQ"
    assert any(latch["\\Q"] == "\\IQ" for latch in latches)


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
def test_yosys_reads_blackbox(tmp_path, library):
    attributes, ports, cells, _ = read_cell(tmp_path, "-lib", library)
    assert "attribute \\blackbox 1" in attributes
    assert ports == {"A": "input", "TE_B": "input", "Z": "output"}
    assert cells == []


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
def test_openroad_reads_three_state_z(tmp_path, library):
    code, log = openroad(tmp_path, library)
    clean(code, log)
    lines = [line.strip() for line in log.split("\n")]
    assert f"Cell {CELL}" in lines and f"Library {library.stem}" in lines and f"File {library}" in lines
    assert any(re.fullmatch(r"Z tristate enable=!TE_B function=A\b.*", line) for line in lines), log
    pins = sorted(line for line in lines if line.startswith("pin "))
    assert pins == ["pin A input", "pin TE_B input", "pin Z tristate"]


# garbled copy

GARBLED_FROM = "    pin (Z) {\n"
GARBLED_TO = "    pin (Z {\n"


@pytest.mark.parametrize("reader", ["yosys -wb", "yosys -lib", "openroad"])
def test_garbled_group_is_refused(tmp_path, reader):
    text = LIBRARIES[0].read_text()
    assert text.count(GARBLED_FROM) == 1
    garbled = tmp_path / LIBRARIES[0].name
    garbled.write_text(text.replace(GARBLED_FROM, GARBLED_TO))
    line = text[:text.index(GARBLED_FROM)].count("\n") + 1

    tool, *option = reader.split()
    code, log = openroad(tmp_path, garbled) if tool == "openroad" else yosys(tmp_path, option[0], garbled)
    assert code != 0, log
    errors = [entry for entry in log.split("\n") if re.search(r"\berror\b", entry, re.I)]
    assert errors, log
    assert re.search(rf"\bline {line}\b", log), log
