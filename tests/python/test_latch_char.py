import collections
import dataclasses
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import compare, latch, verilog  # noqa: E402
from char.library import CORNERS, read_cells  # noqa: E402
from char.liberty import LibertyError, read_library, table_values, write_library  # noqa: E402
from char.runs import ramp_ps  # noqa: E402
from char.spice import SpiceError, subckt_ports  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
CELL = "udpix_hitlatch_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
FUNCTION = ROOT / "cells" / f"{CELL}.v"
CORNER = CORNERS["typ_1p20V_25C"]
VDD = CORNER.vdd
FASTEST_SLEW_NS = 0.0186
AMPLE_S = 100e-12


@pytest.fixture
def hitlatch():
    return read_cells()[CELL]


@pytest.fixture
def tiny(hitlatch):
    return dataclasses.replace(hitlatch, slews_ns=[FASTEST_SLEW_NS], loads_pf=[0.001],
                               constraint_slews_ns=[FASTEST_SLEW_NS, 2.5074], pulse_slews_ns=[FASTEST_SLEW_NS])


def resolution(value_ps):
    return max(latch.RESOLUTION_PS, latch.RESOLUTION_SHARE * abs(value_ps))


# bisection on a threshold

@pytest.mark.parametrize("threshold", [-4200.0, -37.5, -0.4, 0.0, 0.3, 12.7, 480.0, 9000.0])
@pytest.mark.parametrize("offset", [-700.0, -3.0, 3.0, 700.0], ids=["guess_below", "guess_just_below",
                                                                   "guess_just_above", "guess_above"])
def test_bisection_ends_at_or_just_above_the_threshold(threshold, offset):
    found = latch.bisect(lambda margin: margin >= threshold, threshold + offset, latch.FIRST_STRIDE_PS)
    assert threshold <= found <= threshold + resolution(found)


@pytest.mark.parametrize("threshold", [-4200.0, -0.4, 0.3, 480.0])
def test_bisection_at_the_default_stride(threshold):
    found = latch.bisect(lambda margin: margin >= threshold, latch.FIRST_GUESS_PS)
    assert threshold <= found <= threshold + resolution(found)


def margins_tried(threshold):
    tried = []

    def test(margin):
        tried.append(margin)
        return margin >= threshold

    return test, tried


@pytest.mark.parametrize("threshold, message", [
    (-latch.WIDEST_PS - 1.0, "passes at every margin down to -20000 ps"),
    (-float("inf"), "passes at every margin down to -20000 ps"),
    (latch.WIDEST_PS + 1.0, "fails at every margin up to 20000 ps"),
    (float("inf"), "fails at every margin up to 20000 ps"),
], ids=["just_past_the_lowest", "passes_everywhere", "just_past_the_highest", "fails_everywhere"])
def test_bisection_without_a_threshold_inside_the_widest_span_fails(threshold, message):
    test, tried = margins_tried(threshold)
    with pytest.raises(SpiceError, match=message):
        latch.bisect(test, latch.FIRST_GUESS_PS)
    assert max(abs(margin) for margin in tried) <= latch.WIDEST_PS


@pytest.mark.parametrize("threshold", [-latch.WIDEST_PS + 1.0, latch.WIDEST_PS - 1.0],
                         ids=["just_inside_the_lowest", "just_inside_the_highest"])
def test_bisection_finds_a_threshold_just_inside_the_widest_span(threshold):
    found = latch.bisect(lambda margin: margin >= threshold, latch.FIRST_GUESS_PS)
    assert threshold <= found <= threshold + resolution(found)


# pass rule of one constraint point

def first_job(spec, kind):
    return next(job for job in latch.jobs(spec, CORNER) if job.kind == kind)


@pytest.mark.parametrize("kind", ["recovery", "pulse"])
def test_delay_at_exactly_the_pushout_passes(hitlatch, kind):
    assert latch.passes(first_job(hitlatch, kind), (True, latch.PUSHOUT * AMPLE_S, 0.0), AMPLE_S)


@pytest.mark.parametrize("kind", ["recovery", "pulse"])
def test_delay_just_past_the_pushout_fails(hitlatch, kind):
    assert not latch.passes(first_job(hitlatch, kind), (True, latch.PUSHOUT * AMPLE_S + 1e-18, 0.0), AMPLE_S)


@pytest.mark.parametrize("kind", ["recovery", "pulse"])
def test_right_value_without_a_delay_fails(hitlatch, kind):
    assert not latch.passes(first_job(hitlatch, kind), (True, None, 0.0), AMPLE_S)


def test_removal_swing_at_exactly_the_disturb_limit_passes(hitlatch):
    assert latch.passes(first_job(hitlatch, "removal"), (True, None, latch.DISTURB * VDD), None)


def test_removal_swing_just_past_the_disturb_limit_fails(hitlatch):
    assert not latch.passes(first_job(hitlatch, "removal"), (True, None, latch.DISTURB * VDD + 1e-6), None)


@pytest.mark.parametrize("kind", ["recovery", "removal", "pulse"])
def test_wrong_final_value_fails(hitlatch, kind):
    assert not latch.passes(first_job(hitlatch, kind), (False, AMPLE_S, 0.0), AMPLE_S)


# input waves

def crossings(points, level):
    """Times at which the piecewise-linear wave passes level, in either sense."""
    found = []
    for (start, first), (end, last) in zip(points, points[1:]):
        if (first - level) * (last - level) < 0:
            found.append(start + (level - first) / (last - first) * (end - start))
    return found


@pytest.mark.parametrize("slew_ns", [FASTEST_SLEW_NS, 2.5074])
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_edge_half_point_lands_where_asked(rising, slew_ns):
    timeline = latch.Timeline({"HIT": int(not rising)}, VDD)
    timeline.edge("HIT", rising, 5000.0, slew_ns)
    assert crossings(timeline.points["HIT"], 0.5 * VDD) == pytest.approx([5000.0], abs=1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_edge_twenty_to_eighty_percent_takes_the_slew(rising):
    timeline = latch.Timeline({"HIT": int(not rising)}, VDD)
    timeline.edge("HIT", rising, 500.0, 0.0966)
    [low] = crossings(timeline.points["HIT"], 0.2 * VDD)
    [high] = crossings(timeline.points["HIT"], 0.8 * VDD)
    assert abs(high - low) == pytest.approx(96.6, abs=1e-9)


@pytest.mark.parametrize("width_share", [0.03, 0.5, 0.999])
@pytest.mark.parametrize("rising", [True, False], ids=["high", "low"])
def test_narrow_pulse_is_a_triangle_short_of_the_far_rail(rising, width_share):
    ramp = ramp_ps(FASTEST_SLEW_NS)
    timeline = latch.Timeline({"RESET_B": int(not rising)}, VDD)
    timeline.pulse("RESET_B", rising, 400.0, width_share * ramp, FASTEST_SLEW_NS)
    levels = [level for _, level in timeline.points["RESET_B"]]
    if rising:
        assert 0.5 * VDD < max(levels) < VDD
    else:
        assert 0.0 < min(levels) < 0.5 * VDD


@pytest.mark.parametrize("width_share", [0.03, 0.5, 0.999])
@pytest.mark.parametrize("rising", [True, False], ids=["high", "low"])
def test_narrow_pulse_keeps_its_half_swing_width(rising, width_share):
    ramp = ramp_ps(FASTEST_SLEW_NS)
    timeline = latch.Timeline({"RESET_B": int(not rising)}, VDD)
    timeline.pulse("RESET_B", rising, 400.0, width_share * ramp, FASTEST_SLEW_NS)
    leading, trailing = crossings(timeline.points["RESET_B"], 0.5 * VDD)
    assert leading == pytest.approx(400.0, abs=1.0)
    assert trailing - leading == pytest.approx(width_share * ramp, abs=1.0)


@pytest.mark.parametrize("width_share", [1.0, 1.5, 10.0])
@pytest.mark.parametrize("rising", [True, False], ids=["high", "low"])
def test_pulse_as_wide_as_its_ramp_reaches_the_far_rail(rising, width_share):
    ramp = ramp_ps(FASTEST_SLEW_NS)
    timeline = latch.Timeline({"HIT": int(not rising)}, VDD)
    timeline.pulse("HIT", rising, 400.0, width_share * ramp, FASTEST_SLEW_NS)
    levels = [level for _, level in timeline.points["HIT"]]
    assert (max(levels) if rising else min(levels)) == (VDD if rising else 0.0)
    leading, trailing = crossings(timeline.points["HIT"], 0.5 * VDD)
    assert (leading, trailing - leading) == pytest.approx((400.0, width_share * ramp), abs=1e-9)


@pytest.mark.parametrize("width_ps", [0.0, -1e-6, -25.0])
def test_pulse_without_a_positive_width_fails(width_ps):
    timeline = latch.Timeline({"HIT": 0}, VDD)
    with pytest.raises(SpiceError, match="is not positive"):
        timeline.pulse("HIT", True, 400.0, width_ps, FASTEST_SLEW_NS)


def edge_after_a_rise(gap_ps):
    """A fall on HIT whose ramp starts gap_ps after the end of the rise before it."""
    ramp = ramp_ps(FASTEST_SLEW_NS)
    timeline = latch.Timeline({"HIT": 0}, VDD)
    timeline.edge("HIT", True, 500.0, FASTEST_SLEW_NS)
    timeline.edge("HIT", False, 500.0 + ramp + gap_ps, FASTEST_SLEW_NS)
    return timeline


def test_edge_just_after_the_one_before_is_kept():
    assert len(edge_after_a_rise(1e-6).points["HIT"]) == 5


@pytest.mark.parametrize("gap_ps", [-1e-6, -20.0])
def test_edge_that_overlaps_the_one_before_fails(gap_ps):
    with pytest.raises(SpiceError, match="overlaps the one before"):
        edge_after_a_rise(gap_ps)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_edge_from_the_wrong_level_fails(rising):
    timeline = latch.Timeline({"HIT": int(rising)}, VDD)
    with pytest.raises(SpiceError, match=f"HIT is not at {0 if rising else VDD:g} V"):
        timeline.edge("HIT", rising, 500.0, FASTEST_SLEW_NS)


@pytest.mark.parametrize("rising", [True, False], ids=["high", "low"])
def test_pulse_from_the_wrong_level_fails(rising):
    timeline = latch.Timeline({"HIT": int(rising)}, VDD)
    with pytest.raises(SpiceError, match="does not start from a still"):
        timeline.pulse("HIT", rising, 500.0, 100.0, FASTEST_SLEW_NS)


def test_pulse_inside_the_edge_before_fails():
    timeline = latch.Timeline({"HIT": 1}, VDD)
    timeline.edge("HIT", False, 500.0, FASTEST_SLEW_NS)
    with pytest.raises(SpiceError, match="does not start from a still"):
        timeline.pulse("HIT", True, 510.0, 100.0, FASTEST_SLEW_NS)


# next-state rule of the hit latch

def test_stable_states_of_the_hit_latch(hitlatch):
    found = sorted((latch.side(levels), value) for levels, value in latch.Rule(hitlatch).stable())
    assert found == [((("HIT", 0), ("RESET_B", 0)), 0),
                     ((("HIT", 0), ("RESET_B", 1)), 0),
                     ((("HIT", 0), ("RESET_B", 1)), 1),
                     ((("HIT", 1), ("RESET_B", 0)), 0),
                     ((("HIT", 1), ("RESET_B", 1)), 1)]


@pytest.mark.parametrize("hit, reset_b, value, pin, expected", [
    (0, 0, 0, "HIT", "passive"),
    (0, 0, 0, "RESET_B", "passive"),
    (0, 1, 0, "HIT", "enable"),
    (0, 1, 0, "RESET_B", "passive"),
    (0, 1, 1, "HIT", "passive"),
    (0, 1, 1, "RESET_B", "clear"),
    (1, 0, 0, "HIT", "passive"),
    (1, 0, 0, "RESET_B", "release"),
    (1, 1, 1, "HIT", "passive"),
    (1, 1, 1, "RESET_B", "clear"),
])
def test_event_of_each_edge_from_each_stable_state(hitlatch, hit, reset_b, value, pin, expected):
    rule = latch.Rule(hitlatch)
    assert latch.event(rule, {"HIT": hit, "RESET_B": reset_b}, value, pin) == expected


def test_settling_moves_the_clear_first(hitlatch):
    steps = latch.settle_order(hitlatch, {"HIT": 1, "RESET_B": 0}, 0)
    assert steps == [{"HIT": 0, "RESET_B": 0}, {"HIT": 1, "RESET_B": 0}]


def test_settling_from_the_hold_levels_of_the_open_latch_fails(hitlatch):
    # raising RESET_B first while HIT is still high sets Q
    spec = dataclasses.replace(hitlatch, hold={"HIT": 1, "RESET_B": 0})
    with pytest.raises(SpiceError, match="setting HIT&RESET_B loses the stored 0"):
        latch.settle_order(spec, {"HIT": 0, "RESET_B": 1}, 0)


def test_settling_into_the_clear_with_a_stored_1_fails(hitlatch):
    with pytest.raises(SpiceError, match="setting !HIT&!RESET_B loses the stored 1"):
        latch.settle_order(hitlatch, {"HIT": 0, "RESET_B": 0}, 1)


# jobs

def cut(spec, slews, loads):
    return dataclasses.replace(spec, slews_ns=spec.slews_ns[:slews], loads_pf=spec.loads_pf[:loads],
                               pulse_slews_ns=spec.pulse_slews_ns[:slews])


@pytest.mark.parametrize("slews, loads", [(5, 5), (3, 2), (1, 1)])
def test_job_counts_by_kind(hitlatch, slews, loads):
    spec = cut(hitlatch, slews, loads)

    # 5 stable states with 2 inputs each, and of those 10 edges 4 move Q; the two clears start from Q at 1,
    # each reached in 3 ways
    states, moving, clears, ways = 5, 4, 2, 3
    passive = 2 * states - moving
    tables = moving - clears + clears * ways
    constraint_rows = len(spec.constraint_slews_ns)
    assert collections.Counter(job.kind for job in latch.jobs(spec, CORNER)) == {
        "edge": tables * len(spec.slews_ns) * len(spec.loads_pf) + passive * len(spec.slews_ns),
        "capacitance": 2 * states, "leakage": states, "recovery": constraint_rows, "removal": constraint_rows,
        "pulse": 2 * len(spec.pulse_slews_ns)}


def test_every_job_has_its_own_folder(hitlatch):
    jobs = latch.jobs(hitlatch, CORNER)
    assert len({job.folder for job in jobs}) == len(jobs)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_recovery_and_removal_start_open_and_cleared(hitlatch, kind):
    found = {(job.pin, job.input_rising, job.state, job.value, job.related_slews_ns)
             for job in latch.jobs(hitlatch, CORNER) if job.kind == kind}
    assert found == {("RESET_B", True, (("HIT", 1), ("RESET_B", 0)), 0, tuple(hitlatch.constraint_slews_ns))}


def test_pulses_start_from_the_hold_levels(hitlatch):
    found = {(job.pin, job.input_rising, job.state, job.value)
             for job in latch.jobs(hitlatch, CORNER) if job.kind == "pulse"}
    hold = (("HIT", 0), ("RESET_B", 1))
    assert found == {("HIT", True, hold, 0), ("RESET_B", False, hold, 1)}


# figures from fake runs

def fake_result(job, rule):
    """A result of the shape each runner returns."""
    if job.kind == "leakage":
        levels = dict(job.state)
        return {"leakage": (100 + 4 * levels["HIT"] + 2 * levels["RESET_B"] + job.value) * 1e-12}
    if job.kind == "capacitance":
        return {"capacitance": 2e-15}
    if job.kind in ("recovery", "removal"):
        sign = 1 if job.kind == "recovery" else -1
        return {"values": [sign * (job.slew_ns + 10 * related) * 1e-11 for related in job.related_slews_ns],
                "runs": 7}
    if job.kind == "pulse":
        return {"values": [60e-12], "runs": 9}
    start = job.value * VDD
    if latch.event(rule, dict(job.state), job.value, job.pin) == "passive":
        return {"charge": 1e-15, "window": 1e-9, "start": start, "end": start}
    return {"charge": 10e-15, "window": 1e-9, "start": start, "end": VDD - start, "delay": 50e-12, "slew": 30e-12}


def fake_results(spec):
    rule = latch.Rule(spec)
    return {job: fake_result(job, rule) for job in latch.jobs(spec, CORNER)}


def clear_arc(spec, slow, reverse):
    """The clear arc of figures in which the clear from start state number `slow` is the slower."""
    rule = latch.Rule(spec)
    starts = [levels for levels, value in rule.stable() if latch.event(rule, levels, value, "RESET_B") == "clear"]
    assert len(starts) == 2
    results = fake_results(spec)

    # the faster state has the larger slew, so a table that mixes the states shows
    for job, result in results.items():
        if job.kind == "edge" and job.pin == "RESET_B" and not job.input_rising and "delay" in result:
            slower = job.state == latch.side(starts[slow])
            results[job] = dict(result, delay=90e-12 if slower else 70e-12, slew=40e-12 if slower else 55e-12)
    if reverse:
        results = dict(reversed(list(results.items())))
    figures = latch.collect(spec, CORNER, results)
    return next(entry for entry in figures["arcs"] if entry["kind"] == "clear")


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("slow", [0, 1])
def test_clear_arc_takes_the_slower_start_state(tiny, slow, reverse):
    entry = clear_arc(tiny, slow, reverse)
    assert (entry["delay_ns"], entry["slew_ns"]) == ([pytest.approx([0.09])], [pytest.approx([0.04])])


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("way", ["set, enable held", "release, enable high"])
def test_clear_arc_takes_the_slowest_way_into_a_start(tiny, way, reverse):
    results = fake_results(tiny)
    for job, result in results.items():
        if job.kind == "edge" and job.pin == "RESET_B" and not job.input_rising and "delay" in result:
            slowest = job.history == way and job.state == (("HIT", 1), ("RESET_B", 1))
            results[job] = dict(result, delay=95e-12 if slowest else 80e-12, slew=45e-12 if slowest else 60e-12,
                                charge=(20e-15 if job.history == latch.WRITTEN else 900e-15))
    if reverse:
        results = dict(reversed(list(results.items())))
    entry = next(entry for entry in latch.collect(tiny, CORNER, results)["arcs"] if entry["kind"] == "clear")
    assert (entry["delay_ns"], entry["slew_ns"]) == ([pytest.approx([0.095])], [pytest.approx([0.045])])

    # the energy is the mean over the written starts alone
    leak = latch.collect(tiny, CORNER, results)["leakage_pw"]
    written = [20e-15 * VDD - leak[state] * 1e-12 * 1e-9 for state in ("!HIT&RESET_B&Q", "HIT&RESET_B&Q")]
    assert entry["energy_pj"] == [pytest.approx([sum(written) / 2 * 1e12])]


def test_collect_without_a_history_run_fails(tiny):
    results = {job: result for job, result in fake_results(tiny).items()
               if not (job.kind == "edge" and job.history == "release, enable high" and job.state[0] == ("HIT", 0))}
    with pytest.raises(SpiceError, match="release, enable high"):
        latch.collect(tiny, CORNER, results)


def test_only_a_start_holding_1_has_other_ways_in(hitlatch):
    assert list(latch.histories(hitlatch, {"HIT": 0, "RESET_B": 1}, 0)) == [latch.WRITTEN]
    assert list(latch.histories(hitlatch, {"HIT": 1, "RESET_B": 1}, 1)) == [
        latch.WRITTEN, "set, enable held", "release, enable high"]


def test_edge_from_an_unknown_history_fails(hitlatch, tmp_path):
    job = latch.LatchJob("edge", CELL, CORNER, "RESET_B", False, (("HIT", 1), ("RESET_B", 1)), 1, FASTEST_SLEW_NS,
                         0.001, (), "nohistory")
    with pytest.raises(SpiceError, match="no history 'nohistory'"):
        latch.edge_run(job, hitlatch, tmp_path, os.environ["PDK_ROOT"], None)


def test_clear_arc_lists_both_start_states(tiny):
    assert clear_arc(tiny, 0, False)["states"] == ["!HIT&RESET_B&Q", "HIT&RESET_B&Q"]


def test_recovery_table_rows_follow_the_constrained_slew(tiny):
    figures = latch.collect(tiny, CORNER, fake_results(tiny))
    entry = next(entry for entry in figures["constraints"] if entry["kind"] == "recovery")
    fast, slow = tiny.constraint_slews_ns
    expected = [[(fast + 10 * fast) * 1e-2, (fast + 10 * slow) * 1e-2],
                [(slow + 10 * fast) * 1e-2, (slow + 10 * slow) * 1e-2]]
    assert entry["values_ns"] == [pytest.approx(row) for row in expected]


def drop_clear_from_the_open_latch(job):
    return job.kind == "edge" and job.pin == "RESET_B" and job.state == (("HIT", 1), ("RESET_B", 1))


@pytest.mark.parametrize("dropped, message", [
    (drop_clear_from_the_open_latch, "no clear run of RESET_B at 0.0186 ns, 0.001 pF"),
    (lambda job: job.kind == "leakage" and job.value == 1, "3 leakage states of 5"),
    (lambda job: job.kind == "pulse" and job.pin == "HIT", "0 pulse rows of HIT at 0.0186 ns"),
    (lambda job: job.kind == "recovery" and job.slew_ns == 2.5074, "0 recovery rows of RESET_B at 2.5074 ns"),
    (lambda job: job.kind == "capacitance" and job.pin == "HIT" and job.input_rising,
     "no capacitance run of HIT rise"),
    (lambda job: job.kind == "edge" and job.pin == "HIT" and not job.input_rising, "no passive run of HIT fall"),
], ids=["clear", "leakage", "pulse", "recovery", "capacitance", "passive"])
def test_collect_without_a_run_fails(tiny, dropped, message):
    results = {job: result for job, result in fake_results(tiny).items() if not dropped(job)}
    with pytest.raises(SpiceError, match=message):
        latch.collect(tiny, CORNER, results)


def test_collect_of_a_clear_run_without_a_delay_fails(tiny):
    results = fake_results(tiny)
    job = next(job for job in results if drop_clear_from_the_open_latch(job))
    del results[job]["delay"]
    with pytest.raises(SpiceError, match="no clear run of RESET_B"):
        latch.collect(tiny, CORNER, results)


# cell descriptions

def test_well_formed_latch_entry_reads():
    spec = read_cells(CASES / "latch_good.toml")[CELL]
    assert (spec.latch, spec.hold, spec.write, spec.constraint_slews_ns) == (
        {"enable": "HIT", "data_in": "1", "clear": "!RESET_B"}, {"HIT": 0, "RESET_B": 1},
        {1: [{"HIT": 1}], 0: [{"RESET_B": 0}]}, [FASTEST_SLEW_NS, 2.5074])


@pytest.mark.parametrize("name, message", [
    ("latch_data_in_0.toml", "enable must be an input, clear an inverted input and data_in 1"),
    ("latch_clear_not_inverted.toml", "enable must be an input, clear an inverted input and data_in 1"),
    ("latch_write_without_0.toml", "write must give steps of input levels for both values 0 and 1"),
    ("latch_constraint_slews_out_of_order.toml",
     "constraint_slews_ns must be two or more positive values in rising order"),
    ("latch_one_constraint_slew.toml", "constraint_slews_ns must be two or more positive values in rising order"),
    ("latch_pulse_slews_out_of_order.toml", "pulse_slews_ns must be two or more positive values in rising order"),
    ("latch_unknown_key.toml", "has unknown keys \\['setup_slews_ns'\\]"),
    ("latch_missing_hold.toml", "lacks \\['hold'\\]"),
])
def test_faulty_latch_entry_fails(name, message):
    with pytest.raises(SpiceError, match=re.escape(f"{name}: [{CELL}] ") + ".*" + message):
        read_cells(CASES / name)


def test_latch_clear_that_is_a_number_fails():
    with pytest.raises(SpiceError, match="clear an inverted input"):
        read_cells(CASES / "latch_clear_number.toml")


# node voltages of an ASCII raw file

def test_last_voltages_of_the_hand_written_raw_file():
    assert latch.last_voltages(CASES / "latch_last_raw.txt") == pytest.approx(
        {"hit": 0.0, "reset_b": 1.2, "q": 1.199, "xdut.qb": 0.0017})


def raw_text(names, points):
    lines = ["Title: * raw", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines += [f" {index}\t{values[0]:.15e}", *[f"\t{value:.15e}" for value in values[1:]], ""]
    return "\n".join(lines)


def test_last_voltages_take_the_last_point_and_skip_i_vectors(tmp_path):
    # a branch name of older ngspice versions is kept here, and leakage_run leaves out names with #
    path = tmp_path / "last.raw"
    path.write_text(raw_text(["time", "v(q)", "i(vin_hit)", "xdut.qb", "vvdd#branch"],
                             [[0.0, 0.1, 1e-6, 1.1, -1e-6], [1e-10, 0.2, 2e-6, 1.0, -2e-6],
                              [2e-10, 0.3, 3e-6, 0.9, -3e-6]]))
    assert latch.last_voltages(path) == pytest.approx({"q": 0.3, "xdut.qb": 0.9, "vvdd#branch": -3e-6})


def test_last_voltages_without_a_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no raw file"):
        latch.last_voltages(tmp_path / "last.raw")


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 3\n", "", "unreadable raw file header"),
    ("No. Variables: 6", "No. Variables: six", "unreadable raw file header"),
    ("Values:\n", "", "unreadable raw file header"),
    ("\t5\ti(vvdd)\tcurrent\n", "", "unreadable raw file header"),
    ("\t-3.600000000000000e-11\n", "", "20 numbers where 3 points of 6 vectors were expected"),
    ("No. Points: 3", "No. Points: 4", "21 numbers where 4 points of 6 vectors were expected"),
    ("\t1.199000000000000e+00", "\t1.199.000", "unreadable value '1.199.000' of q$"),
    ("\t1.199000000000000e+00", "\tnan", "q is not finite"),
], ids=["no_points", "count_not_a_number", "no_values", "variable_missing", "value_missing", "point_missing",
        "unreadable_value", "not_finite"])
def test_garbled_raw_file_fails(tmp_path, old, new, message):
    text = (CASES / "latch_last_raw.txt").read_text()
    assert old in text
    path = tmp_path / "last.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpiceError, match=message):
        latch.last_voltages(path)


# Liberty and Verilog of a latch

def grid(base, rows, columns):
    return [[round(base + 0.01 * row + 0.001 * column, 6) for column in range(columns)] for row in range(rows)]


def latch_figures(spec):
    """Figures of the shape latch.collect returns, every table its own numbers."""
    slews, loads = len(spec.slews_ns), len(spec.loads_pf)
    size, pulses = len(spec.constraint_slews_ns), len(spec.pulse_slews_ns)
    arcs = []
    for index, (pin, kind, output_rising, states) in enumerate((
            ("HIT", "rising_edge", True, ["!HIT&RESET_B&!Q"]),
            ("RESET_B", "clear", False, ["!HIT&RESET_B&Q", "HIT&RESET_B&Q"]),
            ("RESET_B", "release", True, ["HIT&!RESET_B&!Q"]))):
        base = 0.1 + 0.3 * index
        arcs.append({"pin": pin, "kind": kind, "output_rising": output_rising, "input_rising": kind != "clear",
                     "states": states, "delay_ns": grid(base, slews, loads),
                     "slew_ns": grid(base + 0.1, slews, loads), "energy_pj": grid(base + 0.2, slews, loads)})
    pins = {}
    for index, pin in enumerate(spec.inputs):
        capacitance = 0.001 + 0.0005 * index
        pins[pin] = {"rise_capacitance_pf": capacitance, "rise_capacitance_range_pf": [0.9 * capacitance,
                                                                                       1.1 * capacitance],
                     "fall_capacitance_pf": capacitance + 0.0001,
                     "fall_capacitance_range_pf": [capacitance, capacitance + 0.0002],
                     "rise_energy_pj": grid(0.002 + index, 1, slews)[0],
                     "fall_energy_pj": grid(0.003 + index, 1, slews)[0]}
    constraints = [
        {"kind": "recovery", "pin": "RESET_B", "input_rising": True, "related": "HIT",
         "values_ns": grid(0.05, size, size), "runs": 40},
        {"kind": "removal", "pin": "RESET_B", "input_rising": True, "related": "HIT",
         "values_ns": grid(-0.03, size, size), "runs": 36},
        {"kind": "pulse", "pin": "HIT", "input_rising": True, "related": "HIT",
         "values_ns": grid(0.07, 1, pulses)[0], "runs": 30},
        {"kind": "pulse", "pin": "RESET_B", "input_rising": False, "related": "RESET_B",
         "values_ns": grid(0.04, 1, pulses)[0], "runs": 30}]
    leakage = {"!HIT&!RESET_B&!Q": 101.5, "!HIT&RESET_B&!Q": 102.5, "!HIT&RESET_B&Q": 103.5,
               "HIT&!RESET_B&!Q": 104.5, "HIT&RESET_B&Q": 105.5}
    return {"cell": CELL, "corner": CORNER.name, "vdd": VDD, "temp": CORNER.temp, "slews_ns": spec.slews_ns,
            "loads_pf": spec.loads_pf, "constraint_slews_ns": spec.constraint_slews_ns,
            "pulse_slews_ns": spec.pulse_slews_ns, "latch": dict(spec.latch), "arcs": arcs, "pins": pins,
            "constraints": constraints, "leakage_pw": leakage, "mean_leakage_pw": 103.5}


def shape(figures):
    return {"keys": sorted(figures),
            "arcs": [(sorted(entry), entry["pin"], entry["kind"], entry["output_rising"], entry["input_rising"],
                      entry["states"]) for entry in figures["arcs"]],
            "pins": {pin: sorted(values) for pin, values in figures["pins"].items()},
            "constraints": [(sorted(entry), entry["kind"], entry["pin"], entry["input_rising"], entry["related"],
                             isinstance(entry["values_ns"][0], list)) for entry in figures["constraints"]],
            "leakage": sorted(figures["leakage_pw"])}


def test_fake_figures_have_the_shape_that_collect_returns(tiny):
    assert shape(latch_figures(tiny)) == shape(latch.collect(tiny, CORNER, fake_results(tiny)))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    spec = read_cells()[CELL]
    figures = latch_figures(spec)
    path = tmp_path_factory.mktemp("liberty") / "latch.lib"
    write_library(path, CORNER.name, {CELL: figures}, {CELL: 10.8864}, {CELL: spec}, "test")
    return figures, path, read_library(path).find("cell", CELL)[0]


def figure(figures, kind, pin=None):
    entries = figures["arcs"] if pin is None else figures["constraints"]
    return next(entry for entry in entries if entry["kind"] == kind and pin in (None, entry["pin"]))


def timing_of(cell, pin, timing_type, related=None):
    [timing] = [timing for timing in cell.find("pin", pin)[0].find("timing")
                if timing.attributes["timing_type"] == timing_type
                and related in (None, timing.attributes["related_pin"])]
    return timing


def test_latch_group_names_enable_data_in_and_clear(written):
    [group] = written[2].find("latch")
    assert (group.name, group.attributes) == ("IQ", {"enable": "HIT", "data_in": "1", "clear": "!RESET_B"})


def test_enable_is_a_clock_pin(written):
    cell = written[2]
    assert [pin.attributes.get("clock") for pin in cell.find("pin")] == ["true", None, None]


def test_output_timing_groups(written):
    timings = written[2].find("pin", "Q")[0].find("timing")
    assert [(timing.attributes["related_pin"], timing.attributes["timing_type"], timing.attributes["timing_sense"],
             timing.attributes.get("when")) for timing in timings] == [
        ("HIT", "rising_edge", "non_unate", None), ("RESET_B", "clear", "positive_unate", None),
        ("RESET_B", "combinational", "positive_unate", "HIT")]


@pytest.mark.parametrize("timing_type, kind, edge", [
    ("rising_edge", "rising_edge", "rise"), ("clear", "clear", "fall"), ("combinational", "release", "rise")])
def test_output_tables_keep_their_figures(written, timing_type, kind, edge):
    figures, _, cell = written
    timing = timing_of(cell, "Q", timing_type)
    entry = figure(figures, kind)
    found = {name: table_values(timing.find(name)[0]) for name in (f"cell_{edge}", f"{edge}_transition")}
    assert sorted(group.kind for group in timing.groups) == sorted(found)
    assert found == {f"cell_{edge}": entry["delay_ns"], f"{edge}_transition": entry["slew_ns"]}


@pytest.mark.parametrize("related, edges", [("HIT", {"rise_power": "rising_edge"}),
                                            ("RESET_B", {"rise_power": "release", "fall_power": "clear"})])
def test_output_energy_tables_keep_their_figures(written, related, edges):
    figures, _, cell = written
    [power] = [power for power in cell.find("pin", "Q")[0].find("internal_power")
               if power.attributes["related_pin"] == related]
    assert {group.kind: table_values(group) for group in power.groups} == \
        {name: figure(figures, kind)["energy_pj"] for name, kind in edges.items()}


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_recovery_and_removal_tables(written, kind):
    figures, _, cell = written
    timing = timing_of(cell, "RESET_B", f"{kind}_falling")
    [table] = timing.groups
    assert (timing.attributes["related_pin"], table.kind) == ("HIT", "rise_constraint")
    assert table_values(table) == figure(figures, kind, "RESET_B")["values_ns"]
    slews = ", ".join(f"{slew:g}" for slew in figures["constraint_slews_ns"])
    assert table.complex["index_1"] == [[slews]] and table.complex["index_2"] == [[slews]]


@pytest.mark.parametrize("pin, edge", [("HIT", "rise"), ("RESET_B", "fall")])
def test_min_pulse_width_tables(written, pin, edge):
    figures, _, cell = written
    timing = timing_of(cell, pin, "min_pulse_width")
    assert timing.attributes["related_pin"] == pin
    assert {table.kind: table_values(table) for table in timing.groups} == \
        {f"{edge}_constraint": [figure(figures, "pulse", pin)["values_ns"]]}


def test_leakage_by_state(written):
    figures, _, cell = written
    found = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert found == figures["leakage_pw"]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(figures["mean_leakage_pw"])


def specify_lines(path):
    text = path.read_text()
    block = re.search(r"^  specify\n(.*?)^  endspecify\n", text, re.M | re.S)
    return block.group(1).rstrip("\n").split("\n")


def test_specify_of_the_latch_takes_the_middle_values(written, tmp_path):
    figures, liberty_path, _ = written
    out = tmp_path / f"{CELL}.v"
    verilog.write_model(FUNCTION, liberty_path, out, "test")

    # the middle of the 5 by 5 tables and of the 4 pulse slews, the last corner of the 2 by 2 tables
    rising, clear, release = (figure(figures, kind)["delay_ns"][2][2] for kind in ("rising_edge", "clear", "release"))
    recovery, removal = (figure(figures, kind, "RESET_B")["values_ns"][1][1] for kind in ("recovery", "removal"))
    hit_pulse, reset_pulse = (figure(figures, "pulse", pin)["values_ns"][2] for pin in ("HIT", "RESET_B"))
    assert specify_lines(out) == [
        f"    (posedge HIT => (Q +: 1'b1)) = {rising:.3f};",
        f"    (negedge RESET_B => (Q +: 1'b0)) = {clear:.3f};",
        f"    if (HIT) (posedge RESET_B => (Q +: 1'b1)) = {release:.3f};",
        f"    $width(posedge HIT, {hit_pulse:.3f});",
        f"    $width(negedge RESET_B, {reset_pulse:.3f});",
        f"    $recrem(posedge RESET_B, negedge HIT, {recovery:.3f}, {removal:.3f});"]


def without_group(text, opening, marker=None):
    """The Liberty text less the first group that opens with `opening` and holds `marker` on a later line."""
    lines = text.split("\n")
    for start, line in enumerate(lines):
        if line.strip() != opening:
            continue
        depth = 0
        for stop in range(start, len(lines)):
            depth += lines[stop].count("{") - lines[stop].count("}")
            if depth == 0:
                break
        if marker is None or any(marker in inner for inner in lines[start:stop]):
            return "\n".join(lines[:start] + lines[stop + 1:])
    raise AssertionError(f"no group {opening} holding {marker}")


@pytest.mark.parametrize("opening, marker, message", [
    ("timing () {", "removal_falling", "RESET_B has a recovery against HIT and no removal"),
    ("cell_fall (delay_5x5) {", None, "the clear arc of RESET_B has no cell_fall table alone"),
], ids=["no_removal", "clear_without_its_table"])
def test_specify_of_an_incomplete_latch_fails(written, tmp_path, opening, marker, message):
    liberty_path = tmp_path / "incomplete.lib"
    liberty_path.write_text(without_group(written[1].read_text(), opening, marker))
    with pytest.raises(LibertyError, match=message):
        verilog.write_model(FUNCTION, liberty_path, tmp_path / f"{CELL}.v", "test")


def test_release_without_its_when_is_an_incomplete_arc(written, tmp_path):
    text = written[1].read_text()
    assert text.count('        when : "HIT";\n') == 1
    liberty_path = tmp_path / "unconditional.lib"
    liberty_path.write_text(text.replace('        when : "HIT";\n', ""))
    with pytest.raises(LibertyError, match="RESET_B to Q lacks a rise or fall table"):
        verilog.write_model(FUNCTION, liberty_path, tmp_path / f"{CELL}.v", "test")


def test_comparison_shows_constraints_at_the_fastest_and_middle_slews(hitlatch):
    mine = latch_figures(hitlatch)
    kit = latch_figures(hitlatch)
    for entry in kit["constraints"]:
        entry["values_ns"] = [[2 * value for value in row] for row in entry["values_ns"]] \
            if isinstance(entry["values_ns"][0], list) else [2 * value for value in entry["values_ns"]]
    rows = compare.constraint_rows(CELL, hitlatch, {(CELL, CORNER.name): mine}, {(hitlatch.kit, CORNER.name): kit})
    recovery = figure(mine, "recovery", "RESET_B")["values_ns"]
    label = "RESET_B recovery, rising against HIT falling"
    assert [row for row in rows if label in row] == [
        f"| {CORNER.name} | {label} | 18.6 ps both | {recovery[0][0] * 1e3:.1f} | {recovery[0][0] * 2e3:.1f} |",
        f"| {CORNER.name} | {label} | 2507.4 ps both | {recovery[1][1] * 1e3:.1f} | {recovery[1][1] * 2e3:.1f} |"]


# least HIT pulse on the schematic

@pytest.fixture(scope="module")
def pulse_sweep(tmp_path_factory):
    pdk_root = os.environ["PDK_ROOT"]
    spec = read_cells()[CELL]
    spec.ports = subckt_ports(SCHEMATIC.read_text(), CELL)
    slew = spec.constraint_slews_ns[0]
    job = latch.LatchJob("pulse", CELL, CORNER, spec.latch["enable"], True, latch.side(spec.hold), 0, slew,
                         spec.loads_pf[0])
    folder = latch.prepare(job, tmp_path_factory.mktemp("pulse"), SCHEMATIC)
    bisected = latch.constraint_row(job, spec, folder, pdk_root, None)["values"][0] * 1e12

    ample = latch.ample_delay(job, spec, slew, folder, pdk_root, None)
    swept = {}
    for margin in range(round(bisected) - 6, round(bisected) + 5):
        trial = latch.constraint_trial(job, spec, float(margin), slew, folder, pdk_root, None)
        swept[margin] = latch.passes(job, trial, ample)
    return bisected, swept


def test_sweep_brackets_the_least_pulse(pulse_sweep):
    _, swept = pulse_sweep
    assert not swept[min(swept)] and swept[max(swept)]


def test_sweep_passes_every_width_above_the_least_passing_one(pulse_sweep):
    _, swept = pulse_sweep
    least = min(margin for margin, passed in swept.items() if passed)
    assert all(passed for margin, passed in swept.items() if margin >= least)


def test_least_passing_swept_width_is_within_the_resolution_of_the_bisection(pulse_sweep):
    bisected, swept = pulse_sweep
    least = min(margin for margin, passed in swept.items() if passed)
    assert abs(least - bisected) <= resolution(bisected)
