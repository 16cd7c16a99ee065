import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import clear_history  # noqa: E402

from char import library  # noqa: E402
from char.spice import corner_lines  # noqa: E402

CELL = "udpix_hitlatch_1"
LIBERTY = ROOT / "lib" / "udpixel_typ_1p20V_25C.lib"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
TYPICAL = library.CORNERS["typ_1p20V_25C"]


@pytest.fixture
def spec():
    return library.read_cells()[CELL]


def clear_block(text):
    """Start and end of the clear arc's timing group."""
    start = text.rindex("timing () {", 0, text.index("timing_type : clear;"))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return start, end


# histories and starts

def test_starts_of_the_clear_are_both_enable_levels(spec):
    assert clear_history.starts(spec) == [(("HIT", 0), ("RESET_B", 1)), (("HIT", 1), ("RESET_B", 1))]


@pytest.mark.parametrize("hit", [0, 1])
def test_each_history_ends_at_its_start_holding_1(spec, hit):
    levels = {"HIT": hit, "RESET_B": 1}
    found = clear_history.latch.histories(spec, levels, 1)
    assert list(found) == ["written", "set, enable held", "release, enable high"]
    assert found["written"] is None
    for steps in list(found.values())[1:]:
        assert steps[:2] == [{"RESET_B": 0}, {}]
        assert dict(spec.hold, **steps[-1]) == levels


def test_history_that_ends_at_other_levels_fails(spec):
    with pytest.raises(clear_history.BenchError, match="ends at"):
        clear_history.latch.check_history(spec, [{"RESET_B": 0}, {}, {"HIT": 1}], {"HIT": 0, "RESET_B": 1}, 1,
                                          "x")


def test_history_that_ends_holding_0_fails(spec):
    with pytest.raises(clear_history.BenchError, match="holding 0"):
        clear_history.latch.check_history(spec, [{"RESET_B": 0}, {"RESET_B": 0, "HIT": 1}, {"HIT": 1, "RESET_B": 0}],
                                          {"HIT": 1, "RESET_B": 0}, 1, "x")


# tables

def test_clear_tables_give_every_point_of_both_tables(spec):
    tables = clear_history.clear_tables(LIBERTY, spec)
    assert len(tables) == 25
    assert min(tables) == (0.0186, 0.001) and max(tables) == (2.5074, 0.3)
    text = LIBERTY.read_text()
    start, end = clear_block(text)
    first = re.search(r'cell_fall \(delay_5x5\) \{.*?values \( \\\n\s*"([-\d.]+),', text[start:end], re.S)
    assert tables[0.0186, 0.001][0] == float(first.group(1))


@pytest.mark.parametrize("name", ["cell_fall", "fall_transition"])
def test_missing_clear_table_fails(tmp_path, spec, name):
    text = LIBERTY.read_text()
    start, end = clear_block(text)
    block = re.sub(name + r" \(delay_5x5\) \{.*?\n        \}\n", "", text[start:end], count=1, flags=re.S)
    path = tmp_path / "missing.lib"
    path.write_text(text[:start] + block + text[end:])
    with pytest.raises(clear_history.BenchError, match=f"0 {name} tables"):
        clear_history.clear_tables(path, spec)


def test_missing_and_repeated_clear_arc_fail(tmp_path, spec):
    text = LIBERTY.read_text()
    start, end = clear_block(text)
    for name, edited, count in (("none", text[:start] + text[end:], 0),
                                ("twice", text[:end] + text[start:end] + text[end:], 2)):
        path = tmp_path / f"{name}.lib"
        path.write_text(edited)
        with pytest.raises(clear_history.BenchError, match=f"has {count} clear arcs"):
            clear_history.clear_tables(path, spec)


def test_short_clear_row_fails(tmp_path, spec):
    text = LIBERTY.read_text()
    start, end = clear_block(text)
    block = re.sub(r'(values \( \\\n\s*"[-\d., ]+?), [-\d.]+"', r'\1"', text[start:end], count=1)
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + block + text[end:])
    with pytest.raises(clear_history.BenchError, match="is not 5 by 5"):
        clear_history.clear_tables(path, spec)


def test_missing_liberty_fails(tmp_path, spec):
    with pytest.raises(clear_history.BenchError):
        clear_history.clear_tables(tmp_path / "none.lib", spec)


# the allowed error, the worst and the figures

@pytest.mark.parametrize("table_ps, run_ps, short", [
    (100.0, 104.999, False), (100.0, 105.001, True), (20.0, 21.999, False), (20.0, 22.001, True),
    (100.0, 80.0, False)])
def test_table_short_of_the_run_by_more_than_5_percent_or_2_ps(table_ps, run_ps, short):
    assert clear_history.short_of(table_ps * 1e-3, run_ps * 1e-3) == short


def outcome(delay_ns, transition_ns, liberty=(0.1, 0.05), history="written"):
    return clear_history.Outcome("HIT&RESET_B&Q", history, 0.0186, 0.001, delay_ns, transition_ns, liberty)


def test_misses_name_each_figure():
    assert outcome(0.1, 0.05).misses() == []
    assert outcome(0.2, 0.05).misses() == ["delay"]
    assert outcome(0.1, 0.06).misses() == ["transition"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_greatest_ratio_in_either_order(order):
    found = [outcome(0.104, 0.05), outcome(0.1, 0.053)]
    ranked = [found[k] for k in order]
    assert clear_history.worst(ranked, 0) is found[0]
    assert clear_history.worst(ranked, 1) is found[1]


def test_figures_count_points_with_any_miss():
    assert clear_history.figures([outcome(0.1, 0.05), outcome(0.2, 0.06), outcome(0.1, 0.06)]) == \
        ["points = 3", "misses = 2"]


def test_no_clear_fails():
    with pytest.raises(clear_history.BenchError):
        clear_history.figures([])
    with pytest.raises(clear_history.BenchError):
        clear_history.worst([], 0)


def test_report_gives_misses_and_worst_per_history(tmp_path):
    path = tmp_path / "report.md"
    rows = [("typ", outcome(0.1, 0.05)), ("typ", outcome(0.1, 0.06, history="set, enable held"))]
    clear_history.write_report(path, CELL, rows, "command", 1.0)
    lines = [line for line in path.read_text().split("\n") if line.startswith("| typ")]
    assert lines == ["| typ | HIT&RESET_B&Q | written | 0 | 1.000 | 18.6, 1.0 | 1.000 | 18.6, 1.0 |",
                     "| typ | HIT&RESET_B&Q | set, enable held | 1 | 1.000 | 18.6, 1.0 | 1.200 | 18.6, 1.0 |"]


def test_unknown_cell_and_missing_signoff_setting_exit_1(monkeypatch):
    assert clear_history.main(["nocell"]) == 1
    for key in ("NETLIST", "HEADER", "DIR", "VDD", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert clear_history.main([CELL, "--signoff"]) == 1


def test_netlist_with_other_ports_fails(tmp_path, spec):
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(" Q HIT RESET_B VDD VSS", " Q HIT VDD VSS"))
    with pytest.raises(clear_history.BenchError, match="ports"):
        clear_history.bench(spec, LIBERTY, netlist, [], TYPICAL, tmp_path, os.environ["PDK_ROOT"], 1)


# on the schematic: each history reaches Q at 1 before the edge and clears it like the written start

def test_each_history_reaches_the_start_and_clears_on_the_schematic(tmp_path, spec):
    pdk_root = os.environ["PDK_ROOT"]
    levels = (("HIT", 1), ("RESET_B", 1))
    found = {}
    for name in clear_history.latch.histories(spec, dict(levels), 1):
        found[name] = clear_history.run_one(spec, TYPICAL, levels, name, 0.0186, 0.001, (1.0, 1.0),
                                            SCHEMATIC, corner_lines(TYPICAL, pdk_root), tmp_path, pdk_root, None)
    written = found["written"]
    assert 10e-3 < written.delay_ns < 200e-3
    for name, result in found.items():
        assert result.delay_ns == pytest.approx(written.delay_ns, rel=0.05), name
