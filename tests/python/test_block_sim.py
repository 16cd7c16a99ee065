import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "block" / "counter"))
import sim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block"
NETLIST = ROOT / "block" / "counter" / "counter.v"
PATCH = ROOT / "tests" / "faults" / "swap_bus_bits.patch"
FINISH = re.compile(r"\$finish called at (\d+) \(1ps\)")


def garbled(folder):
    text = NETLIST.read_text()
    path = folder / "garbled.v"
    path.write_text(text[:text.index("rdo7 (") + len("rdo7 (.A(cnt_q[7]), .TE_B(")])
    return path


def renamed_top(folder):
    path = folder / "renamed_top.v"
    path.write_text(NETLIST.read_text().replace("module counter (", "module counter_block ("))
    return path


def passing_lines():
    lines = [f"check {name}: ok" for name in sim.CHECKS]
    return lines + [f"counter: PASS, {len(sim.CHECKS)} checks"]


# whole runs

def test_counter_passes(tmp_path):
    lines = sim.simulate(NETLIST, tmp_path, sim.MODELS)
    assert lines.count(f"counter: PASS, {len(sim.CHECKS)} checks") == 1
    assert (tmp_path / "sg13g2_stdcell.v").is_file()


def test_command_line_ends_with_pass(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "block" / "counter" / "sim.py"), str(NETLIST),
                           "--out", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout
    assert done.stdout.splitlines()[-1] == f"sim: {NETLIST} PASS"


def test_swapped_bus_bits_fail_at_read_37(tmp_path):
    copy = tmp_path / "block" / "counter" / "counter.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(NETLIST, copy)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True, timeout=30)
    with pytest.raises(sim.SimError, match=r"failed checks: read_37$"):
        sim.simulate(copy, tmp_path / "run", sim.MODELS)


def test_command_line_fails_with_exit_1(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "block" / "counter" / "sim.py"), str(garbled(tmp_path)),
                           "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].startswith("sim: iverilog failed on")


# missing and garbled inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no netlist"):
        sim.simulate(tmp_path / "counter.v", tmp_path, sim.MODELS)


def test_missing_model_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no model"):
        sim.simulate(NETLIST, tmp_path, [sim.MODELS[0], tmp_path / "udpix_hitlatch_1.v"])


def test_no_model_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no model of the library"):
        sim.simulate(NETLIST, tmp_path, [])


def test_missing_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimError, match="no kit model"):
        sim.simulate(NETLIST, tmp_path, sim.MODELS)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sim.SimError, match="PDK_ROOT is not set"):
        sim.simulate(NETLIST, tmp_path, sim.MODELS)


def test_truncated_instance_fails_to_compile(tmp_path):
    with pytest.raises(sim.SimError, match=r"iverilog failed on .*garbled\.v:\d+"):
        sim.simulate(garbled(tmp_path), tmp_path / "run", sim.MODELS)


def test_other_top_name_fails_to_compile(tmp_path):
    with pytest.raises(sim.SimError, match="iverilog failed on .*Unknown module type: counter"):
        sim.simulate(renamed_top(tmp_path), tmp_path / "run", sim.MODELS)


# time limits

def test_watchdog_one_ns_short_fails_and_one_ns_over_passes(tmp_path):
    lines = sim.simulate(NETLIST, tmp_path / "free", sim.MODELS)
    finish_ns = int(next(FINISH.search(line) for line in lines if FINISH.search(line)).group(1)) // 1000
    with pytest.raises(sim.SimError, match=f"watchdog at {finish_ns - 1} ns"):
        sim.simulate(NETLIST, tmp_path / "short", sim.MODELS, limit_ns=finish_ns - 1)
    sim.simulate(NETLIST, tmp_path / "over", sim.MODELS, limit_ns=finish_ns + 1)


def test_zero_delay_loop_stops_at_wall_limit(tmp_path):
    with pytest.raises(sim.SimError, match="vvp still running after 1 s"):
        sim.simulate(CASES / "zero_delay_loop.v", tmp_path, sim.MODELS, wall_seconds=1)


# output judgement

def test_all_checks_and_pass_line_pass():
    sim.judge(passing_lines(), 0, "counter.v")


def test_missing_pass_line_fails():
    with pytest.raises(sim.SimError, match="no 'counter: PASS' line"):
        sim.judge(passing_lines()[:-1], 0, "counter.v")


@pytest.mark.parametrize("name", [sim.CHECKS[0], sim.CHECKS[-1]])
def test_missing_check_fails(name):
    lines = [line for line in passing_lines() if not line.startswith(f"check {name}:")]
    lines[-1] = f"counter: PASS, {len(sim.CHECKS) - 1} checks"
    with pytest.raises(sim.SimError, match=f"missing from the output: {name}$"):
        sim.judge(lines, 0, "counter.v")


def test_repeated_check_fails():
    lines = passing_lines()
    lines.insert(1, lines[0])
    with pytest.raises(sim.SimError, match="printed twice"):
        sim.judge(lines, 0, "counter.v")


@pytest.mark.parametrize("count", [len(sim.CHECKS) - 1, len(sim.CHECKS) + 1])
def test_pass_line_with_another_count_fails(count):
    lines = passing_lines()
    lines[-1] = f"counter: PASS, {count} checks"
    with pytest.raises(sim.SimError, match=f"counts {count} checks, {len(sim.CHECKS)} printed"):
        sim.judge(lines, 0, "counter.v")


def test_failed_check_is_named():
    lines = passing_lines()
    lines[3] = f"check {sim.CHECKS[3]}: FAIL (BUS 00100110, expected 00100101)"
    with pytest.raises(sim.SimError, match=f"failed checks: {sim.CHECKS[3]}$"):
        sim.judge(lines, 1, "counter.v")


def test_vvp_error_after_passing_lines_fails():
    with pytest.raises(sim.SimError, match="vvp exited with 2"):
        sim.judge(passing_lines(), 2, "counter.v")


def test_no_output_fails():
    with pytest.raises(sim.SimError, match="vvp exited with 1 on counter.v: no output"):
        sim.judge([], 1, "counter.v")


# kit copy

def test_specify_blocks_become_ties():
    text = sim.strip_specify((CASES / "toy_kit.v").read_text(), "toy_kit.v")
    assert not re.search(r"^\s*(end)?specify\b", text, re.M)
    assert "$setuphold" not in text and "(posedge A => (X : A))" not in text
    assert "\tassign delayed_CLK = CLK;\n\tassign delayed_D = D;\n" in text
    assert text.count("assign") == 2
    assert "and (X, A, B);" in text


def test_unclosed_specify_fails():
    with pytest.raises(sim.SimError, match="toy_dff has no endspecify"):
        sim.strip_specify((CASES / "toy_kit_unclosed.v").read_text(), "toy_kit_unclosed.v")


def test_delayed_net_without_timing_check_fails():
    with pytest.raises(sim.SimError, match="toy_dffr declares delayed_RESET_B with no timing check"):
        sim.strip_specify((CASES / "toy_kit_floating.v").read_text(), "toy_kit_floating.v")


def test_delayed_net_of_two_ports_fails():
    with pytest.raises(sim.SimError, match="delayed_D of toy_sdff delays both D and SCD"):
        sim.strip_specify((CASES / "toy_kit_two_ports.v").read_text(), "toy_kit_two_ports.v")
