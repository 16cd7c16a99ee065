import dataclasses
import math
import os
import re
import shutil
import string
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ebufn_enable as bench  # noqa: E402
from char import characterise, runs, spice  # noqa: E402
from char.library import CORNERS, CellSpec, read_cells  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char_sim"
CELL = "udpix_ebufn_2"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
TYPICAL = CORNERS["typ_1p20V_25C"]
VDD = TYPICAL.vdd

FASTEST_SLEW_NS = 0.0186
LEAST_LOAD_PF = 0.0054993
GREATEST_LOAD_PF = 0.604499
DISABLE_SLEW_NS = 0.1
PASSIVE_SLEW_NS = 0.0966


@pytest.fixture(scope="module")
def pdk_root():
    return os.environ["PDK_ROOT"]


@pytest.fixture(scope="module")
def ebufn():
    return read_cells()[CELL]


def toy(name, inputs, three_state=None):
    return CellSpec(name, kit=name, inputs=inputs, output="Z", function=inputs[0], three_state=three_state,
                    slews_ns=[FASTEST_SLEW_NS], loads_pf=[LEAST_LOAD_PF])


def table_job(cell, pin, rising, state, load_pf):
    return runs.Job("table", cell, TYPICAL, pin, rising, state, FASTEST_SLEW_NS, load_pf, rising)


# rc delay by hand

RC_OHM = 20e3
RC_FARAD = 10e-15


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_rc_delay_and_transition_by_hand(tmp_path, pdk_root, rising):
    job = table_job("rc_buf", "A", rising, (), LEAST_LOAD_PF)
    result = runs.run(job, toy("rc_buf", ["A"]), tmp_path, CASES / "rc_buf.spice", pdk_root)
    tau_ps = RC_OHM * (RC_FARAD + LEAST_LOAD_PF * 1e-12) * 1e12

    # the 31 ps ramp adds (31 ps)^2 / 24 R C (0.06%) to the delay and nothing to the transition, so 1% is loose
    # for the simulation and still far inside a wrong threshold, edge or factor of 2
    assert result["delay"] * 1e12 == pytest.approx(tau_ps * math.log(2), rel=0.01)
    assert result["slew"] * 1e12 == pytest.approx(tau_ps * math.log(4), rel=0.01)


# time step

def tran_step_ps(folder):
    found = re.search(r"^\.tran (\S+)p ", (folder / "deck.sp").read_text(), re.M)
    return float(found.group(1))


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("load_pf", [LEAST_LOAD_PF, GREATEST_LOAD_PF], ids=["least_load", "greatest_load"])
def test_quarter_step_keeps_the_transition(tmp_path, monkeypatch, pdk_root, ebufn, load_pf, rising):
    job = table_job(CELL, "A", rising, (("TE_B", 0),), load_pf)
    coarse = runs.run(job, ebufn, tmp_path / "coarse", SCHEMATIC, pdk_root)
    monkeypatch.setattr(runs, "STEP_PS", runs.STEP_PS / 4)
    monkeypatch.setattr(runs, "STEP_PS_PER_FF", runs.STEP_PS_PER_FF / 4)
    fine = runs.run(job, ebufn, tmp_path / "fine", SCHEMATIC, pdk_root)

    step = tran_step_ps(tmp_path / "coarse" / job.folder)
    assert tran_step_ps(tmp_path / "fine" / job.folder) == pytest.approx(step / 4, rel=1e-4)
    tolerance_ps = 1.0 if load_pf == LEAST_LOAD_PF else 0.01 * fine["slew"] * 1e12
    assert coarse["slew"] * 1e12 == pytest.approx(fine["slew"] * 1e12, abs=tolerance_ps)


# pin capacitance

CAPACITANCE_FF = {"A": 2.1, "TE_B": 3.4, "Z": 5.6}
SIDE_STATES = {"A": (("TE_B", 0),), "TE_B": (("A", 1),), "Z": (("A", 0), ("TE_B", 1))}


def capacitance_ff(pin, rising, out, pdk_root):
    load = 0.0 if pin == "Z" else LEAST_LOAD_PF
    job = runs.Job("capacitance", "cap_toy", TYPICAL, pin, rising, SIDE_STATES[pin], FASTEST_SLEW_NS, load)
    spec = toy("cap_toy", ["A", "TE_B"], "TE_B")
    return runs.run(job, spec, out, CASES / "cap_toy.spice", pdk_root)["capacitance"] * 1e15


@pytest.mark.parametrize("pin", list(CAPACITANCE_FF))
def test_rising_edge_gives_each_capacitor(tmp_path, pdk_root, pin):
    assert capacitance_ff(pin, True, tmp_path, pdk_root) == pytest.approx(CAPACITANCE_FF[pin], rel=0.01)


@pytest.mark.parametrize("pin", list(CAPACITANCE_FF))
def test_falling_edge_gives_the_same_positive_capacitor(tmp_path, pdk_root, pin):
    fall = capacitance_ff(pin, False, tmp_path, pdk_root)
    assert fall > 0
    assert fall == pytest.approx(CAPACITANCE_FF[pin], rel=0.01)


# three-state disable beside the enable bench

def bench_release_ps(name, folder, pdk_root):
    arc = next(arc for arc in bench.ARCS if arc.name == name)
    folder.mkdir(parents=True)
    shutil.copyfile(SCHEMATIC, folder / f"{CELL}.spice")
    circuit = bench.bench_circuit(CELL, arc, TYPICAL, None, pdk_root)
    wave = bench.simulate(folder, circuit, 1000.0, pdk_root, ("v(te_b)", "i(vz)"))
    return bench.measure(arc, wave, VDD) * 1e12


@pytest.fixture(scope="module")
def disable_delays_ps(tmp_path_factory, pdk_root, ebufn):
    out = tmp_path_factory.mktemp("disable")
    delays = {}
    for job in characterise.table_jobs(ebufn, TYPICAL):
        if job.kind == "disable" and job.slew_ns == ebufn.slews_ns[0]:
            job = dataclasses.replace(job, slew_ns=DISABLE_SLEW_NS)
            delays[job.output_rising, job.state] = runs.run(job, ebufn, out, SCHEMATIC, pdk_root)["delay"] * 1e12
    return delays


def test_disable_jobs_are_0_to_z_with_a_low_and_1_to_z_with_a_high(disable_delays_ps):
    assert sorted(disable_delays_ps) == [(False, (("A", 1),)), (True, (("A", 0),))]


@pytest.mark.parametrize("output_rising, level, arc", [(True, 0, "release_low"), (False, 1, "release_high")],
                         ids=["0_to_z", "1_to_z"])
def test_disable_delay_matches_the_enable_bench(tmp_path, pdk_root, disable_delays_ps, output_rising, level, arc):
    bench_ps = bench_release_ps(arc, tmp_path / "bench", pdk_root)
    assert disable_delays_ps[output_rising, (("A", level),)] == pytest.approx(bench_ps, rel=0.05)


def test_disable_edges_differ_enough_to_catch_a_swap(disable_delays_ps):
    low, high = sorted(disable_delays_ps.values())
    assert high > 1.5 * low


# passive energy of TE_B beside ngspice's own integral

@pytest.mark.parametrize("deck, rising, level", [("te_b_rise.sp", True, 0), ("te_b_fall.sp", False, 1)],
                         ids=["disable", "enable"])
def test_te_b_passive_energy_matches_ngspice_integ(tmp_path, pdk_root, ebufn, deck, rising, level):
    [job] = [job for job in characterise.passive_jobs(ebufn, TYPICAL) if job.pin == "TE_B"
             and job.input_rising == rising and job.state == (("A", level),) and job.slew_ns == PASSIVE_SLEW_NS]
    result = runs.run(job, ebufn, tmp_path / "char", SCHEMATIC, pdk_root)
    energy_fj = runs.internal_energy(result, VDD, job.load_pf, False, 0.0) * 1e15

    text = string.Template((CASES / deck).read_text()).substitute(
        models=spice.kit_folder(pdk_root) / "models", netlist=SCHEMATIC)
    drawn = spice.read_prints(spice.run_deck(tmp_path / "hand", text, pdk_root), ["drawn"])["drawn"]
    assert result["window"] * 1e12 == pytest.approx(1181.0)
    assert energy_fj == pytest.approx(-VDD * drawn * 1e15, rel=0.02)


def test_enable_energy_matches_ngspice_integ(tmp_path, pdk_root, ebufn):
    [job] = [job for job in characterise.table_jobs(ebufn, TYPICAL) if job.pin == "TE_B" and job.output_rising
             and job.preset == 0 and job.slew_ns == PASSIVE_SLEW_NS and job.load_pf == LEAST_LOAD_PF]
    result = runs.run(job, ebufn, tmp_path / "char", SCHEMATIC, pdk_root)
    energy_fj = runs.internal_energy(result, VDD, job.load_pf, True, 0.0) * 1e15

    text = string.Template((CASES / "te_b_enable.sp").read_text()).substitute(
        models=spice.kit_folder(pdk_root) / "models", netlist=SCHEMATIC, stop=f"{result['window'] * 1e12:.4f}",
        tail=f"{result['window'] * 1e12 + 1:.4f}")
    found = spice.read_prints(spice.run_deck(tmp_path / "hand", text, pdk_root), ["drawn", "zend"])

    # supply energy less what stays on the 5.4993 fF load
    hand_fj = (-VDD * found["drawn"] - VDD * LEAST_LOAD_PF * 1e-12 * found["zend"]) * 1e15
    assert found["zend"] > 0.98 * VDD
    assert energy_fj == pytest.approx(hand_fj, rel=0.02)


# failing runs

@pytest.mark.parametrize("name, message", [
    ("nokit_include.sp", "Could not find include file nokit.lib"),
    ("no_output.sp", "no such vector z"),
])
def test_failed_deck_raises(tmp_path, pdk_root, name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.simulate(tmp_path, (CASES / name).read_text(), 200.0, pdk_root, ("v(a)", "v(z)"))


def test_output_that_never_settles_raises(tmp_path, monkeypatch, pdk_root):
    stops = []

    def counted(folder, circuit, stop_ps, *args, **settings):
        stops.append(stop_ps)
        return spice.simulate(folder, circuit, stop_ps, *args, **settings)

    monkeypatch.setattr(runs, "simulate", counted)
    job = table_job("rc_half", "A", True, (), LEAST_LOAD_PF)
    with pytest.raises(spice.SpiceError, match=f"has not settled .* in {runs.TRIES} runs"):
        runs.run(job, toy("rc_half", ["A"]), tmp_path, CASES / "rc_half.spice", pdk_root)
    assert len(stops) == runs.TRIES


def test_leakage_without_its_print_raises(tmp_path, monkeypatch, pdk_root):
    def without_last_print(folder, deck, *args, **settings):
        return spice.run_deck(folder, deck.replace("print power1\n", ""), *args, **settings)

    monkeypatch.setattr(runs, "run_deck", without_last_print)
    with pytest.raises(spice.SpiceError, match="leakage: ngspice printed no power1"):
        runs.leakage("rc_buf", toy("rc_buf", ["A"]), TYPICAL, [{"A": 0}, {"A": 1}], tmp_path,
                     CASES / "rc_buf.spice", pdk_root)
