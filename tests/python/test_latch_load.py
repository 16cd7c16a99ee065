import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import latch_load  # noqa: E402

from char import library  # noqa: E402
from char.spice import corner_lines  # noqa: E402

CELL = "udpix_hitlatch_1"
LIBERTY = ROOT / "lib" / "udpixel_typ_1p20V_25C.lib"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
TYPICAL = library.CORNERS["typ_1p20V_25C"]


@pytest.fixture
def spec():
    return library.read_cells()[CELL]


def edited(tmp_path, old, new, count=1):
    text = LIBERTY.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


def without_group(tmp_path, timing_type, related):
    """The Liberty with one constraint group removed."""
    text = LIBERTY.read_text()
    pattern = (r"\n      timing \(\) \{\n        related_pin : \"" + related + r"\";\n        timing_type : "
               + timing_type + r";\n.*?\n      \}\n")
    found = re.subn(pattern, "\n", text, count=1, flags=re.S)
    assert found[1] == 1
    path = tmp_path / "without.lib"
    path.write_text(found[0])
    return path


# reading the constraints

def test_every_constraint_point_and_load_of_the_liberty(spec):
    points, loads, cap = latch_load.read_constraints(LIBERTY, spec)
    kinds = sorted((point.kind, point.pin, point.rising) for point in points)
    assert kinds.count(("pulse", "HIT", True)) == 4 and kinds.count(("pulse", "RESET_B", False)) == 4
    assert kinds.count(("recovery", "RESET_B", True)) == 4 and kinds.count(("removal", "RESET_B", True)) == 4
    assert loads == [0.0234, 0.0648, 0.18, 0.3] and cap == 0.3
    assert {point.related for point in points if point.kind != "pulse"} == {"HIT"}


def test_two_index_table_reads_row_as_constrained_and_column_as_related_slew(spec):
    points, _, _ = latch_load.read_constraints(LIBERTY, spec)
    recovery = [point for point in points if point.kind == "recovery"]
    text = LIBERTY.read_text()
    block = text[text.index("timing_type : recovery_falling"):]
    rows = re.search(r'values \( \\\n\s*"([^"]*)", \\\n\s*"([^"]*)"', block)
    first = [float(value) for value in rows.group(1).split(",")]
    assert (recovery[1].slew_ns, recovery[1].related_ns, recovery[1].value_ns) == (0.0186, 2.5074, first[1])
    assert (recovery[2].slew_ns, recovery[2].related_ns) == (2.5074, 0.0186)


@pytest.mark.parametrize("timing_type, related", [
    ("min_pulse_width", "HIT"), ("min_pulse_width", "RESET_B"), ("recovery_falling", "HIT"),
    ("removal_falling", "HIT")])
def test_missing_constraint_group_fails(tmp_path, spec, timing_type, related):
    with pytest.raises(latch_load.BenchError, match="lacks"):
        latch_load.read_constraints(without_group(tmp_path, timing_type, related), spec)


def test_garbled_constraint_value_fails(tmp_path, spec):
    text = LIBERTY.read_text()
    start = text.index("timing_type : min_pulse_width")
    value = re.search(r'values \( \\\n\s*"([-\d.]+),', text[start:])
    path = tmp_path / "garbled.lib"
    at = start + value.start(1)
    path.write_text(text[:at] + "0.06x" + text[at + len(value.group(1)):])
    with pytest.raises(latch_load.BenchError, match="no number"):
        latch_load.read_constraints(path, spec)


def test_short_constraint_row_fails(tmp_path, spec):
    text = LIBERTY.read_text()
    start = text.index("timing_type : recovery_falling")
    row = re.search(r'"([-\d.]+), ([-\d.]+)"', text[start:])
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[start:].replace(row.group(0), f'"{row.group(1)}"', 1))
    with pytest.raises(latch_load.BenchError, match="rows where"):
        latch_load.read_constraints(path, spec)


def test_repeated_constraint_group_fails(tmp_path, spec):
    text = LIBERTY.read_text()
    match = re.search(r"\n      timing \(\) \{\n        related_pin : \"HIT\";\n        timing_type : "
                      r"min_pulse_width;\n.*?\n      \}\n", text, flags=re.S)
    path = tmp_path / "twice.lib"
    path.write_text(text[:match.end()] + match.group(0)[1:] + text[match.end():])
    with pytest.raises(latch_load.BenchError, match="repeated"):
        latch_load.read_constraints(path, spec)


def test_missing_max_capacitance_fails(tmp_path, spec):
    path = edited(tmp_path, "      max_capacitance : 0.3;\n", "")
    with pytest.raises(latch_load.BenchError, match="max_capacitance"):
        latch_load.read_constraints(path, spec)


def test_missing_liberty_and_cell_fail(tmp_path, spec):
    with pytest.raises(latch_load.BenchError):
        latch_load.read_constraints(tmp_path / "none.lib", spec)
    with pytest.raises(latch_load.BenchError, match="0 cells"):
        latch_load.read_constraints(edited(tmp_path, f"cell ({CELL})", "cell (nocell)"), spec)


# loads

def test_loads_above_the_least_up_to_max_capacitance():
    assert latch_load.bench_loads([0.001, 0.0234, 0.0648], 0.0648) == [0.0234, 0.0648]
    assert latch_load.bench_loads([0.001, 0.0234, 0.0648], 0.05) == [0.0234, 0.05]
    assert latch_load.bench_loads([0.001, 0.0234, 0.0648], 0.1) == [0.0234, 0.0648, 0.1]


def test_max_capacitance_just_above_the_least_load_is_the_one_load():
    assert latch_load.bench_loads([0.001, 0.0234], 0.0011) == [0.0011]


def test_max_capacitance_at_the_least_load_fails():
    with pytest.raises(latch_load.BenchError, match="not above"):
        latch_load.bench_loads([0.001, 0.0234], 0.001)


# promised states and figures

@pytest.mark.parametrize("kind, pin, rising, value, promised", [
    ("pulse", "HIT", True, 0, 1), ("pulse", "RESET_B", False, 1, 0),
    ("recovery", "RESET_B", True, 0, 1), ("removal", "RESET_B", True, 0, 0)])
def test_each_check_starts_from_the_other_state_and_promises_its_own(spec, kind, pin, rising, value, promised):
    related = pin if kind == "pulse" else "HIT"
    point = latch_load.Point(kind, pin, rising, related, 0.0186, 0.0186, 0.1)
    job = latch_load.job_of(point, spec, TYPICAL, 0.3)
    assert job.value == value and job.load_pf == 0.3
    assert latch_load.latch.promised(job, spec) == promised


def outcome(held):
    point = latch_load.Point("pulse", "HIT", True, "HIT", 0.0186, 0.0186, 0.1)
    return latch_load.Outcome(point, 0.3, 1, 1.2 if held else 0.0, held)


def test_figures_count_the_misses():
    assert latch_load.figures([outcome(True), outcome(False), outcome(True)]) == ["points = 3", "misses = 1"]
    assert latch_load.figures([outcome(True)]) == ["points = 1", "misses = 0"]


def test_no_point_fails():
    with pytest.raises(latch_load.BenchError):
        latch_load.figures([])


def test_report_marks_each_miss(tmp_path):
    path = tmp_path / "report.md"
    latch_load.write_report(path, CELL, [("typ", outcome(True)), ("slow", outcome(False))], "command", 1.0)
    lines = path.read_text().split("\n")
    assert "1 of 2 points miss" in "\n".join(lines)
    assert [line for line in lines if line.startswith("| slow")] == \
        ["| slow | HIT high pulse | 18.6 | 100.0 | 1 | 0.000 miss |"]
    assert [line for line in lines if line.startswith("| typ")] == ["| typ | HIT high pulse | 18.6 | 100.0 | 1 | 1.200 |"]


def test_unknown_cell_and_missing_signoff_setting_exit_1(monkeypatch):
    assert latch_load.main(["nocell"]) == 1
    assert latch_load.main(["udpix_ebufn_2"]) == 1
    for key in ("NETLIST", "HEADER", "DIR", "VDD", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert latch_load.main([CELL, "--signoff"]) == 1


def test_netlist_with_other_ports_fails(tmp_path, spec):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(" Q HIT RESET_B VDD VSS", " Q HIT VDD VSS"))
    with pytest.raises(latch_load.BenchError, match="ports"):
        latch_load.bench(spec, LIBERTY, netlist, [], TYPICAL, tmp_path, os.environ["PDK_ROOT"], 1)


# a second simulation: a pulse far too short is lost and an ample one sets Q, under the largest load

@pytest.mark.parametrize("width_ns, held", [(0.005, False), (1.0, True)])
def test_short_pulse_misses_and_ample_pulse_holds_on_the_schematic(tmp_path, spec, width_ns, held):
    point = latch_load.Point("pulse", "HIT", True, "HIT", 0.0186, 0.0186, width_ns)
    found = latch_load.trial(point, spec, TYPICAL, 0.3, SCHEMATIC, corner_lines(TYPICAL, os.environ["PDK_ROOT"]),
                             tmp_path, os.environ["PDK_ROOT"], None)
    assert found.held == held and found.promised == 1
    assert (found.end_v > 0.98 * TYPICAL.vdd) == held
