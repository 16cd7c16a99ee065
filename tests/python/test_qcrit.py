import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import qcrit  # noqa: E402

from char import library  # noqa: E402
from char.measure import integral  # noqa: E402
from char.spice import corner_lines, model_lines, read_waveform, run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "qcrit"
TYPICAL = library.CORNERS["typ_1p20V_25C"]
HITLATCH = ROOT / "cells" / "udpix_hitlatch_1.spice"


def header():
    return corner_lines(TYPICAL, os.environ["PDK_ROOT"])


def case_cells():
    return qcrit.read_cells(CASES / "cells.toml")


def threshold(charge_fc, crossed=True):
    return lambda charge: qcrit.Strike(before=True, upset=charge >= charge_fc, crossed=crossed or charge >= charge_fc)


# hand calculation and a second simulation

def test_capacitor_node_takes_c_vdd_over_2(tmp_path):
    cell = case_cells()["qcrit_cap"]
    searches = qcrit.bench(cell, CASES / "qcrit_cap.spice", header(), TYPICAL.vdd, tmp_path,
                           os.environ["PDK_ROOT"], 2)
    expected = 10e-15 * TYPICAL.vdd / 2 * 1e15
    assert len(searches) == 2
    for search in searches:
        assert expected / qcrit.RATIO <= search.held_fc <= expected
        assert expected <= search.upset_fc <= expected * qcrit.RATIO


def test_pulse_integral_is_its_charge(tmp_path):
    charge_fc = 25.0
    deck = "\n".join([
        "* pulse into a 0 V source",
        *model_lines("tt", os.environ["PDK_ROOT"]),
        "vm n 0 0",
        f"bstrike n 0 i={qcrit.pulse_expression(charge_fc, 100.0)}",
        ".tran 0.1p 3000p 0 0.1p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt i(vm)", ".endc", ".end", ""])
    run_deck(tmp_path, deck, os.environ["PDK_ROOT"])
    wave = read_waveform(tmp_path / "wave.txt")
    times, current = wave["time"], wave["i(vm)"]
    total = integral(times, current)
    assert abs(total) * 1e15 == pytest.approx(charge_fc, rel=0.01)
    peak = max(abs(c) for c in current)
    hand = charge_fc * 1e-15 / 90e-12 * (math.exp(-math.log(10) / 9) - math.exp(-10 * math.log(10) / 9))
    assert peak == pytest.approx(hand, rel=0.02)


def test_hit_latch_schematic_holds_beyond_the_specification(tmp_path):
    cell = qcrit.read_cells()["udpix_hitlatch_1"]
    searches = qcrit.bench(cell, HITLATCH, header(), TYPICAL.vdd, tmp_path, os.environ["PDK_ROOT"], 4)
    assert {(s.node, s.value) for s in searches} == {("qf", 1), ("qf", 0), ("qb", 1), ("qb", 0)}
    for search in searches:
        assert 5.0 < search.held_fc < qcrit.CEILING_FC
        assert search.upset_fc / search.held_fc <= qcrit.RATIO


def test_misspelt_net_fails(tmp_path):
    cell = case_cells()["udpix_hitlatch_1"]
    with pytest.raises(qcrit.BenchError):
        qcrit.bench(cell, HITLATCH, header(), TYPICAL.vdd, tmp_path, os.environ["PDK_ROOT"], 4)


# search

@pytest.mark.parametrize("charge", [999.0, 37.0, 0.2])
def test_bisection_ends_within_five_percent(charge):
    found = qcrit.search(threshold(charge), "n", 1)
    assert found.held_fc < charge <= found.upset_fc
    assert found.upset_fc / found.held_fc <= qcrit.RATIO


def test_one_run_when_the_ceiling_holds():
    found = qcrit.search(threshold(qcrit.CEILING_FC * 1.001), "n", 1)
    assert (found.held_fc, found.upset_fc, found.runs) == (qcrit.CEILING_FC, None, 1)


def test_upset_below_the_floor_reports_the_floor():
    found = qcrit.search(threshold(qcrit.FLOOR_FC / 2), "n", 0)
    assert found.held_fc == qcrit.FLOOR_FC
    assert found.upset_fc <= qcrit.FLOOR_FC * qcrit.RATIO


def test_ceiling_without_crossing_fails():
    with pytest.raises(qcrit.BenchError, match="never crossed"):
        qcrit.search(threshold(2 * qcrit.CEILING_FC, crossed=False), "n", 1)


def test_wrong_value_before_the_pulse_fails():
    with pytest.raises(qcrit.BenchError, match="wrong before"):
        qcrit.search(lambda charge: qcrit.Strike(before=False, upset=True, crossed=True), "n", 1)


@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_least_over_nodes_in_either_order(order):
    searches = [qcrit.Search(node, 1, held, held * 1.04, 9) for node, held in zip(("a", "b"), order)]
    assert qcrit.least(searches).held_fc == 3.0
    assert qcrit.least(searches).node == ("a" if order[0] == 3.0 else "b")


def test_figures_name_each_node_and_value():
    cell = qcrit.read_cells()["udpix_hitlatch_1"]
    searches = [qcrit.Search("Q", 1, 20.0, 20.5, 9), qcrit.Search("qb", 0, 12.0, 12.4, 9)]
    assert qcrit.figures(cell, searches) == ["hitlatch_Q_1_fc = 20", "hitlatch_qb_0_fc = 12",
                                             "hitlatch_min_fc = 12", "hitlatch_runs = 18"]


def test_no_node_fails():
    with pytest.raises(qcrit.BenchError):
        qcrit.least([])


# bad input

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[udpix_hitlatch_1\nfigure = 1\n")
    with pytest.raises(qcrit.BenchError):
        qcrit.read_cells(path)


@pytest.mark.parametrize("entry", [
    'figure = "x"\nhold = {}\nread = "Q"\n',
    'figure = "x"\nhold = {}\nread = "Q"\nnodes = { Q = "value" }\nwrite = { "1" = [] }\n',
    'figure = "x"\nhold = {}\nread = "Q"\nnodes = { Q = "inverse" }\ninitial = { "1" = {}, "0" = {} }\n',
    'figure = "x"\nhold = { A = 2 }\nread = "Q"\nnodes = { Q = "value" }\ninitial = { "1" = {}, "0" = {} }\n',
    'figure = "x"\nhold = {}\nread = "Q"\nnodes = { Q = "value" }\ninitial = { "1" = {}, "0" = {} }\nextra = 1\n',
])
def test_incomplete_description_fails(tmp_path, entry):
    path = tmp_path / "cells.toml"
    path.write_text("[cell]\n" + entry)
    with pytest.raises(qcrit.BenchError):
        qcrit.read_cells(path)


def test_missing_netlist_fails(tmp_path):
    cell = qcrit.read_cells()["udpix_hitlatch_1"]
    with pytest.raises(qcrit.BenchError):
        qcrit.bench(cell, tmp_path / "none.spice", header(), TYPICAL.vdd, tmp_path, os.environ["PDK_ROOT"], 1)


def test_netlist_without_the_cell_fails(tmp_path):
    cell = qcrit.read_cells()["udpix_hitlatch_1"]
    with pytest.raises(qcrit.BenchError, match="no .subckt"):
        qcrit.bench(cell, CASES / "qcrit_cap.spice", header(), TYPICAL.vdd, tmp_path, os.environ["PDK_ROOT"], 1)


def test_unknown_cell_and_missing_signoff_setting_exit_1(monkeypatch):
    assert qcrit.main(["nocell"]) == 1
    for key in ("NETLIST", "HEADER", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert qcrit.main(["udpix_hitlatch_1", "--signoff"]) == 1
