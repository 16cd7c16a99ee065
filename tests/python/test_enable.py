import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import ebufn_enable as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "enable"
ARCS = {arc.name: arc for arc in bench.ARCS}
VDD = 1.2


def toy_netlists(folder):
    text = (CASES / "toy_einvn.spice").read_text()
    for cell in (bench.CELL, bench.KIT_CELL):
        (folder / f"{cell}.spice").write_text(text.replace("toy_einvn", cell))
    return folder


def run_case(folder, name, stop_ps=400.0, names=("v(te_b)", "v(z)")):
    circuit = (CASES / name).read_text()
    return bench.simulate(folder, circuit, stop_ps, os.environ["PDK_ROOT"], names)


# threshold crossing

@pytest.mark.parametrize("rising", [True, False])
def test_one_step_past_half_crosses(rising):
    step = 1e-6
    ramp = [0.0, 0.3, 0.5 - step, 0.5 + step]
    values = ramp if rising else [1.0 - value for value in ramp]
    found = bench.crossing([0.0, 1.0, 2.0, 3.0], values, 0.5, rising)
    assert found == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_stopping_just_short_of_half_fails(rising):
    ramp = [0.0, 0.3, 0.5 - 1e-6, 0.5 - 1e-6]
    values = ramp if rising else [1.0 - value for value in ramp]
    with pytest.raises(bench.BenchError, match="never"):
        bench.crossing([0.0, 1.0, 2.0, 3.0], values, 0.5, rising)


def test_first_of_two_crossings_is_taken():
    assert bench.crossing([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 1.0], 0.5, True) == 0.5


def test_enable_from_the_wrong_rail_fails():
    wave = {"time": [0.0, 1e-10, 2e-10], "v(te_b)": [VDD, 0.0, 0.0], "v(z)": [VDD, VDD, VDD]}
    with pytest.raises(bench.BenchError, match="other rail"):
        bench.measure(ARCS["enable_rise"], wave, VDD)


def test_release_of_an_undriven_output_fails():
    wave = {"time": [0.0, 1e-10, 2e-10], "v(te_b)": [0.0, VDD, VDD], "i(vz)": [1e-9, 0.0, 0.0]}
    with pytest.raises(bench.BenchError, match="not driven"):
        bench.measure(ARCS["release_high"], wave, VDD)


# greatest ratio and the limit

def test_greatest_ratio_in_both_orders():
    low = bench.Row("enable_rise", "typ", 5.0, 100.0, 100.0)
    high = bench.Row("release_high", "typ", None, 150.0, 100.0)
    assert bench.greatest([low, high]) is high
    assert bench.greatest([high, low]) is high


def test_limit_is_exclusive_and_one_step_past_is_over():
    at_limit = bench.Row("enable_fall", "typ", 5.0, 110.0, 100.0)
    past = bench.Row("enable_fall", "slow", 5.0, 110.001, 100.0)
    assert bench.over_limit([at_limit, past]) == [past]


# netlists

def test_toy_netlist_reads():
    assert ".ends toy_einvn" in bench.check_netlist(CASES / "toy_einvn.spice", "toy_einvn")


@pytest.mark.parametrize("name, cell, message", [
    ("missing.spice", "toy_einvn", "no netlist of toy_einvn"),
    ("garbled.spice", "toy_einvn", r"garbled.spice:7: unreadable device line"),
    ("toy_einvn.spice", "nokit_einvn", "expected '.subckt nokit_einvn Z A TE_B VDD VSS'"),
])
def test_missing_or_garbled_netlist_fails(name, cell, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.check_netlist(CASES / name, cell)


def test_ports_in_another_order_fail(tmp_path):
    text = (CASES / "toy_einvn.spice").read_text().replace("Z A TE_B", "A Z TE_B")
    (tmp_path / "swapped.spice").write_text(text)
    with pytest.raises(bench.BenchError, match="expected"):
        bench.check_netlist(tmp_path / "swapped.spice", "toy_einvn")


def test_main_without_netlists_fails(tmp_path, capsys):
    assert bench.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md"),
                       "--netlists", str(tmp_path)]) == 2
    assert f"no netlist of {bench.CELL}; run signoff extract" in capsys.readouterr().out
    assert not (tmp_path / "report.md").exists()


# ngspice runs

def test_rc_delay_is_rc_ln2(tmp_path):
    wave = run_case(tmp_path / "rc", "rc_fall.sp")
    delay = bench.measure(ARCS["enable_fall"], wave, VDD)
    # the 1 ps edge adds well under 0.01 ps to R C ln 2
    assert delay * 1e12 == pytest.approx(10e3 * 10e-15 * math.log(2) * 1e12, rel=0.005)


def test_output_that_never_crosses_fails(tmp_path):
    wave = run_case(tmp_path / "short", "rc_fall.sp", stop_ps=60.0)
    with pytest.raises(bench.BenchError, match="Z never falls"):
        bench.measure(ARCS["enable_fall"], wave, VDD)


@pytest.mark.parametrize("name, message", [
    ("nokit_include.sp", "Could not find include file nokit.lib"),
    ("no_output.sp", "no such vector z"),
])
def test_failed_ngspice_run_fails(tmp_path, name, message):
    with pytest.raises(bench.BenchError, match=message):
        run_case(tmp_path / "run", name)


def test_main_fails_when_every_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench.spice, "NGSPICE", "false")
    netlists = toy_netlists(tmp_path)
    assert bench.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md"),
                       "--netlists", str(netlists)]) == 2
    out = capsys.readouterr().out
    assert "24 of 24 runs failed" in out and "exit code 1" in out
    assert not (tmp_path / "report.md").exists()


def test_check_names_each_ratio_over_the_limit(tmp_path, monkeypatch, capsys):
    def fake_run(job, out, pdk_root):
        cell, arc, corner, load_ff = job
        slow = cell == bench.CELL and arc.name == "release_high" and corner.name == "slow_1p08V_125C"
        return 150e-12 if slow else 100e-12

    monkeypatch.setattr(bench, "run_one", fake_run)
    netlists = toy_netlists(tmp_path)
    arguments = ["--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md"), "--netlists", str(netlists)]
    assert bench.main(arguments) == 0
    assert bench.main([*arguments, "--check"]) == 1
    out = capsys.readouterr().out
    assert "over 1.10: release_high at slow_1p08V_125C, Z held, ratio 1.500" in out
    assert out.count("over 1.10") == 1
    report = (tmp_path / "report.md").read_text()
    assert "| release_high | slow_1p08V_125C | Z held | 150.0 | 100.0 | 1.500 |" in report
    assert "generated by `benches/ebufn_enable.py`" in report
