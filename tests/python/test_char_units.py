import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from char import __main__ as command_line  # noqa: E402
from char import characterise, compare, measure, runs, verilog  # noqa: E402
from char.library import CORNERS, CellSpec, lef_area, read_cells  # noqa: E402
from char.liberty import LibertyError, read_library, table_values, write_library  # noqa: E402
from char.logic import Logic, LogicError, assignments  # noqa: E402
from char.spice import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = ROOT / "lib" / "udpixel_typ_1p20V_25C.lib"
CELL = "udpix_ebufn_2"
KIT = "sg13g2_ebufn_2"
CORNER = CORNERS["typ_1p20V_25C"]
VDD = 1.2
STEP = 1e-6


@pytest.fixture
def ebufn():
    return read_cells()[CELL]


@pytest.fixture
def fake_kit(tmp_path):
    """A PDK_ROOT holding only the kit's ngspice set-up file and the kit LEF of sg13g2_ebufn_2."""
    root = tmp_path / "pdk"
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("set ngbehavior=hsa\n")
    lef = root / compare.KIT_LEF
    lef.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "kit_ebufn.lef", lef)
    return root


# threshold crossings

@pytest.mark.parametrize("share", [0.5, 0.2, 0.8])
@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_past_a_threshold_is_found(share, rising):
    level = share * VDD
    values = [0.0, level + STEP] if rising else [VDD, level - STEP]
    assert measure.crossing([0.0, 1e-9], values, level, rising) == pytest.approx(1e-9, abs=1e-14)


@pytest.mark.parametrize("share", [0.5, 0.2, 0.8])
@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_short_of_a_threshold_fails(share, rising):
    level = share * VDD
    values = [0.0, level - STEP] if rising else [VDD, level + STEP]
    with pytest.raises(measure.MeasureError, match="never"):
        measure.crossing([0.0, 1e-9], values, level, rising)


def test_crossing_before_after_is_skipped():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.0, 0.0, 1.0, 1.0]
    assert measure.crossing(times, values, 0.5, True, after=2.0) == pytest.approx(3.5)


def test_crossing_inside_the_interval_of_after_but_before_it_is_skipped():
    # the wave passes 0.5 at t = 5, and is already past it at after = 7
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 10.0], [0.0, 1.0], 0.5, True, after=7.0)


# delay and slew on hand-made waveforms

def ramp(times, start, stop, first, last):
    """Linear from first at start to last at stop, flat on either side."""
    values = []
    for time in times:
        share = min(1.0, max(0.0, (time - start) / (stop - start)))
        values.append(first + share * (last - first))
    return values


TIMES = [index * 10e-12 for index in range(31)]


@pytest.mark.parametrize("output_rising", [True, False])
def test_delay_is_half_to_half(output_rising):
    source = ramp(TIMES, 20e-12, 40e-12, 0.0, VDD)
    output = ramp(TIMES, 100e-12, 200e-12, *((0.0, VDD) if output_rising else (VDD, 0.0)))
    delay, _ = measure.delay_and_slew(TIMES, source, output, VDD, True, output_rising, 20e-12)
    # source at 0.6 V at 30 ps, output at 0.6 V at 150 ps
    assert delay == pytest.approx(120e-12, abs=1e-15)


@pytest.mark.parametrize("output_rising", [True, False])
def test_slew_is_twenty_to_eighty_percent(output_rising):
    source = ramp(TIMES, 20e-12, 40e-12, 0.0, VDD)
    output = ramp(TIMES, 100e-12, 200e-12, *((0.0, VDD) if output_rising else (VDD, 0.0)))
    _, slew = measure.delay_and_slew(TIMES, source, output, VDD, True, output_rising, 20e-12)
    # 20% of the swing at 120 ps and 80% at 180 ps, or the reverse for a fall
    assert slew == pytest.approx(60e-12, abs=1e-15)


@pytest.mark.parametrize("output_rising", [True, False])
def test_output_just_past_the_far_slew_level_measures(output_rising):
    source = ramp(TIMES, 20e-12, 40e-12, 0.0, VDD)
    end = 0.8 * VDD + STEP if output_rising else 0.2 * VDD - STEP
    output = ramp(TIMES, 100e-12, 200e-12, 0.0 if output_rising else VDD, end)
    _, slew = measure.delay_and_slew(TIMES, source, output, VDD, True, output_rising, 20e-12)
    assert slew > 0


@pytest.mark.parametrize("output_rising", [True, False])
def test_output_just_short_of_the_far_slew_level_fails(output_rising):
    source = ramp(TIMES, 20e-12, 40e-12, 0.0, VDD)
    end = 0.8 * VDD - STEP if output_rising else 0.2 * VDD + STEP
    output = ramp(TIMES, 100e-12, 200e-12, 0.0 if output_rising else VDD, end)
    with pytest.raises(measure.MeasureError, match="the output never"):
        measure.delay_and_slew(TIMES, source, output, VDD, True, output_rising, 20e-12)


@pytest.mark.parametrize("output_rising", [True, False])
def test_output_just_short_of_half_fails(output_rising):
    source = ramp(TIMES, 20e-12, 40e-12, 0.0, VDD)
    end = 0.5 * VDD - STEP if output_rising else 0.5 * VDD + STEP
    output = ramp(TIMES, 100e-12, 200e-12, 0.0 if output_rising else VDD, end)
    with pytest.raises(measure.MeasureError, match="the output never"):
        measure.delay_and_slew(TIMES, source, output, VDD, True, output_rising, 20e-12)


def test_source_just_short_of_half_fails():
    source = ramp(TIMES, 20e-12, 40e-12, 0.0, 0.5 * VDD - STEP)
    output = ramp(TIMES, 100e-12, 200e-12, 0.0, VDD)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.delay_and_slew(TIMES, source, output, VDD, True, True, 20e-12)


# settling at 98% of the swing

@pytest.mark.parametrize("rising, end", [(True, 0.98 * VDD + STEP), (False, 0.02 * VDD - STEP)])
def test_output_just_past_ninety_eight_percent_has_settled(rising, end):
    assert measure.settled([VDD - end, end], VDD, rising)


@pytest.mark.parametrize("rising, end", [(True, 0.98 * VDD - STEP), (False, 0.02 * VDD + STEP)])
def test_output_just_short_of_ninety_eight_percent_has_not_settled(rising, end):
    assert not measure.settled([VDD - end, end], VDD, rising)


# integral and the slowest side state

def test_integral_from_a_start_inside_an_interval():
    # the value is 1 at t = 0.5, so 0.75 + 2 + 3
    assert measure.integral([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 4.0], start=0.5) == pytest.approx(5.75)


def test_integral_without_start_covers_the_whole_wave():
    assert measure.integral([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 4.0]) == pytest.approx(6.0)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_greatest_delay_in_either_order(order):
    results = [("B", 200e-12, 30e-12), ("!B", 300e-12, 20e-12)]
    assert measure.slowest(results[::order]) == ("!B", 300e-12, 20e-12)


def test_slowest_of_no_state_fails():
    with pytest.raises(measure.MeasureError, match="no side state"):
        measure.slowest([])


# internal energy by hand

def test_internal_energy_of_a_rising_output():
    result = {"charge": 100e-15, "start": 0.0, "end": VDD, "window": 1e-9}
    # 1.2 V * 100 fC - 1.2 V * 50 fF * 1.2 V - 1 uW * 1 ns = 120 - 72 - 1 fJ
    energy = runs.internal_energy(result, VDD, 0.05, True, 1e-6)
    assert energy == pytest.approx(47e-15, abs=1e-21)


def test_internal_energy_of_a_falling_output():
    result = {"charge": 100e-15, "start": VDD, "end": 0.0, "window": 1e-9}
    # the falling load returns its charge to ground, not to VDD, so only leakage comes off
    energy = runs.internal_energy(result, VDD, 0.05, False, 1e-6)
    assert energy == pytest.approx(119e-15, abs=1e-21)


# release of a held output

def release_wave(output_rising):
    """TE_B 0.6 V at 30 ps; the holding current falls from 100 uA at 50 ps to 0 at 150 ps."""
    current = ramp(TIMES, 50e-12, 150e-12, 100e-6, 0.0)
    sign = -1.0 if output_rising else 1.0
    return {"time": TIMES, "v(te_b)": ramp(TIMES, 20e-12, 40e-12, 0.0, VDD),
            "i(vhold)": [sign * value for value in current]}


def run_release(monkeypatch, tmp_path, fake_kit, ebufn, output_rising):
    monkeypatch.setattr(runs, "simulate", lambda *args, **kwargs: release_wave(output_rising))
    job = runs.Job("disable", CELL, CORNER, "TE_B", True, (("A", 0 if output_rising else 1),), 0.0186,
                   output_rising=output_rising)
    return runs.run_disable(job, ebufn, tmp_path, fake_kit, None)


@pytest.mark.parametrize("output_rising", [True, False])
def test_release_delay_ends_at_a_tenth_of_the_current(monkeypatch, tmp_path, fake_kit, ebufn, output_rising):
    result = run_release(monkeypatch, tmp_path, fake_kit, ebufn, output_rising)
    # 10 uA at 140 ps, TE_B at half swing at 30 ps
    assert result["delay"] == pytest.approx(110e-12, abs=1e-15)


@pytest.mark.parametrize("output_rising", [True, False])
def test_release_transition_is_eighty_to_twenty_percent_of_the_current(monkeypatch, tmp_path, fake_kit, ebufn,
                                                                        output_rising):
    result = run_release(monkeypatch, tmp_path, fake_kit, ebufn, output_rising)
    # 80 uA at 70 ps, 20 uA at 130 ps
    assert result["slew"] == pytest.approx(60e-12, abs=1e-15)


@pytest.mark.parametrize("output_rising", [True, False])
def test_release_of_an_undriven_output_fails(monkeypatch, tmp_path, fake_kit, ebufn, output_rising):
    # the holding current flows the wrong way, so the driver pulls towards the held rail
    monkeypatch.setattr(runs, "simulate", lambda *args, **kwargs: release_wave(not output_rising))
    job = runs.Job("disable", CELL, CORNER, "TE_B", True, (("A", 0),), 0.0186, output_rising=output_rising)
    with pytest.raises(SpiceError, match="not driven"):
        runs.run_disable(job, ebufn, tmp_path, fake_kit, None)


# arcs of udpix_ebufn_2

def arc_table(logic):
    return {arc.name: (arc.input_rising, arc.states) for arc in logic.arcs()}


def sense(logic, pin, kind):
    return logic.sense([arc for arc in logic.arcs() if arc.pin == pin and arc.kind == kind])


def test_ebufn_arcs_and_their_states(ebufn):
    assert arc_table(ebufn.logic) == {
        "A_combinational_rise": (True, [{"TE_B": 0}]),
        "A_combinational_fall": (False, [{"TE_B": 0}]),
        "TE_B_enable_rise": (False, [{"A": 1}]),
        "TE_B_enable_fall": (False, [{"A": 0}]),
        "TE_B_disable_rise": (True, [{"A": 0}]),
        "TE_B_disable_fall": (True, [{"A": 1}]),
    }


@pytest.mark.parametrize("pin, kind, expected", [
    ("A", "combinational", "positive_unate"),
    ("TE_B", "enable", "negative_unate"),
    ("TE_B", "disable", "positive_unate"),
])
def test_ebufn_timing_sense(ebufn, pin, kind, expected):
    assert sense(ebufn.logic, pin, kind) == expected


# senses of plain gates

@pytest.mark.parametrize("inputs, function, pin, expected", [
    (["A"], "!A", "A", "negative_unate"),
    (["A", "B"], "!(A&B)", "A", "negative_unate"),
    (["A", "B"], "!(A&B)", "B", "negative_unate"),
    (["A", "B"], "A^B", "A", "non_unate"),
    (["A0", "A1", "S"], "(A0&!S)|(A1&S)", "S", "non_unate"),
    (["A0", "A1", "S"], "(A0&!S)|(A1&S)", "A0", "positive_unate"),
])
def test_sense_of_a_plain_gate(inputs, function, pin, expected):
    assert sense(Logic(inputs, "Y", function), pin, "combinational") == expected


def test_nand2_input_switches_only_with_the_other_high():
    assert arc_table(Logic(["A", "B"], "Y", "!(A&B)"))["A_combinational_fall"] == (True, [{"B": 1}])


@pytest.mark.parametrize("function, three_state, message", [
    ("!(A&C)", None, "C not among the inputs"),
    ("A", "EN", "EN not among the inputs"),
    ("!(A&B", None, "missing '\\)'"),
    ("A&$B", None, "unexpected '\\$'"),
    ("A B", None, "unreadable"),
    ("A&", None, "expected a name"),
])
def test_garbled_function_fails(function, three_state, message):
    with pytest.raises(LogicError, match=message):
        Logic(["A", "B"], "Y", function, three_state)


# jobs of udpix_ebufn_2

def test_passive_states_of_ebufn(ebufn):
    found = {(pin, rising): characterise.passive_states(ebufn, pin, rising)
             for pin in ebufn.inputs for rising in (True, False)}
    # A moves nothing only while Z is off, TE_B never moves Z when Z starts at the level it is enabled to
    assert found == {
        ("A", True): [({"TE_B": 1}, None)],
        ("A", False): [({"TE_B": 1}, None)],
        ("TE_B", True): [({"A": 0}, None), ({"A": 1}, None)],
        ("TE_B", False): [({"A": 0}, 0), ({"A": 1}, 1)],
    }


def test_table_job_count(ebufn):
    # A: 2 arcs of 25 points, TE_B enable: 2 arcs of 25 points, TE_B disable: 2 arcs of 5 slews
    assert len(characterise.table_jobs(ebufn, CORNER)) == 50 + 50 + 10


def test_passive_job_count(ebufn):
    # 6 passive states of 5 slews each
    assert len(characterise.passive_jobs(ebufn, CORNER)) == 30


def test_capacitance_job_count(ebufn):
    # A and TE_B in 2 side states, Z in the 2 states that turn it off, each for both edges
    assert len(characterise.capacitance_jobs(ebufn, CORNER)) == 12


def test_output_capacitance_is_measured_with_the_driver_off(ebufn):
    states = {job.state for job in characterise.capacitance_jobs(ebufn, CORNER) if job.pin == "Z"}
    assert states == {(("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1))}


# choice of the slowest side state

MUX = CellSpec("toy_mux2", "sg13g2_mux2_1", ["A0", "A1", "S"], "X", "(A0&!S)|(A1&S)", None,
               [0.1, 0.5], [0.01, 0.1])


def plain_result(job):
    if job.kind == "table":
        start, end = (0.0, VDD) if job.output_rising else (VDD, 0.0)
        return {"delay": 100e-12, "slew": 50e-12, "charge": 10e-15, "start": start, "end": end, "window": 1e-9}
    if job.kind == "disable":
        return {"delay": 100e-12, "slew": 50e-12}
    if job.kind == "passive":
        return {"charge": 1e-15, "start": 0.0, "end": 0.0, "window": 1e-9}
    return {"capacitance": 2e-15}


def collect_with_slow_state(slow):
    """Figures of the mux with A0 rising slower in side state number `slow` of its two."""
    arc = next(arc for arc in MUX.logic.arcs() if arc.name == "A0_combinational_rise")
    assert len(arc.states) == 2
    results = {job: plain_result(job) for job in characterise.all_jobs(MUX, CORNER)}

    # the faster state has the larger slew, so a table that mixes the states shows
    for job in results:
        if job.kind == "table" and job.pin == "A0" and job.output_rising:
            slower = job.state == characterise.side(arc.states[slow])
            results[job] = dict(results[job], delay=300e-12 if slower else 200e-12,
                                slew=70e-12 if slower else 90e-12)
    leakage = {characterise.side(state): 100e-12 for state in assignments(MUX.inputs)}
    figures = characterise.collect(MUX, CORNER, results, leakage)
    return next(entry for entry in figures["arcs"] if entry["pin"] == "A0" and entry["output_rising"])


@pytest.mark.parametrize("slow", [0, 1])
def test_table_takes_the_delay_of_the_slower_state(slow):
    entry = collect_with_slow_state(slow)
    assert [value for row in entry["delay_ns"] for value in row] == pytest.approx([0.3] * 4)


@pytest.mark.parametrize("slow", [0, 1])
def test_table_takes_the_slew_of_the_slower_state(slow):
    entry = collect_with_slow_state(slow)
    assert [value for row in entry["slew_ns"] for value in row] == pytest.approx([0.07] * 4)


# worker pool

def test_pool_returns_a_failing_run_as_a_failure():
    def run(job, core=None):
        if job == "second":
            raise SpiceError("second: ngspice failed")
        return job.upper()

    found = characterise.Pool(2).map(run, ["first", "second", "third"])
    assert found == ({"first": "FIRST", "third": "THIRD"}, ["second: ngspice failed"])


# cell descriptions and LEF areas

def test_cells_file_describes_ebufn(ebufn):
    assert (ebufn.kit, ebufn.inputs, ebufn.output, ebufn.function, ebufn.three_state) == \
        (KIT, ["A", "TE_B"], "Z", "A", "TE_B")


@pytest.mark.parametrize("name, message", [
    ("unknown_key.toml", "unknown keys \\['drive'\\]"),
    ("missing_key.toml", "lacks \\['output'\\]"),
    ("four_slews.toml", "slews_ns must be five"),
    ("slews_out_of_order.toml", "slews_ns must be five positive values in rising order"),
    ("garbled.toml", "garbled.toml"),
    ("top_level_number.toml", "drive is not a \\[cell\\] table"),
    ("missing.toml", "missing.toml"),
])
def test_faulty_cells_file_fails(name, message):
    with pytest.raises(SpiceError, match=message):
        read_cells(CASES / name)


def test_lef_area_of_ebufn():
    # 9 sites of 0.48 um by the 3.78 um row
    assert lef_area(ROOT / "lef" / f"{CELL}.lef", CELL) == pytest.approx(9 * 0.48 * 3.78, abs=1e-9)


def test_lef_without_size_fails():
    with pytest.raises(SpiceError, match="no SIZE"):
        lef_area(CASES / "no_size.lef", CELL)


# Liberty reading

@pytest.fixture(scope="module")
def typical():
    return read_library(TYPICAL).find("cell", CELL)[0]


def test_typical_library_holds_ebufn(typical):
    assert typical.name == CELL


def test_typical_library_pins(typical):
    assert [pin.name for pin in typical.find("pin")] == ["A", "TE_B", "Z"]


def test_typical_library_area(typical):
    assert float(typical.attributes["area"]) == pytest.approx(16.3296, abs=1e-9)


def test_typical_library_timing_groups_on_z(typical):
    timings = typical.find("pin", "Z")[0].find("timing")
    assert [(timing.attributes["related_pin"], timing.attributes["timing_type"]) for timing in timings] == \
        [("A", "combinational"), ("TE_B", "three_state_disable"), ("TE_B", "three_state_enable")]


# Liberty writing and reading back

INVERTER = CellSpec("toy_inv", "sg13g2_inv_1", ["A"], "Y", "!A", None, [0.1, 0.5], [0.01, 0.1])


def inverter_figures():
    arcs = [{"pin": "A", "kind": "combinational", "output_rising": rising, "input_rising": not rising,
             "states": [""], "delay_ns": delay, "slew_ns": slew, "energy_pj": energy}
            for rising, delay, slew, energy in (
                (True, [[0.031, 0.125], [0.052, 0.148]], [[0.021, 0.19], [0.043, 0.211]],
                 [[0.0012, 0.0013], [0.0021, 0.0024]]),
                (False, [[0.022, 0.093], [0.047, 0.121]], [[0.015, 0.14], [0.036, 0.162]],
                 [[0.0009, 0.001], [0.0018, 0.0019]]))]
    pin = {"rise_capacitance_pf": 0.0021, "rise_capacitance_range_pf": [0.002, 0.0022],
           "fall_capacitance_pf": 0.0023, "fall_capacitance_range_pf": [0.0022, 0.0024],
           "rise_energy_pj": [0.0003, 0.0004], "fall_energy_pj": [0.0005, 0.0006]}
    return {"cell": "toy_inv", "corner": CORNER.name, "vdd": VDD, "temp": 25, "slews_ns": INVERTER.slews_ns,
            "loads_pf": INVERTER.loads_pf, "arcs": arcs, "pins": {"A": pin},
            "leakage_pw": {"!A": 120.5, "A": 80.25}}


@pytest.fixture(scope="module")
def round_trip(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "toy.lib"
    write_library(path, CORNER.name, {"toy_inv": inverter_figures()}, {"toy_inv": 1.8144},
                  {"toy_inv": INVERTER}, "test")
    return read_library(path).find("cell", "toy_inv")[0]


def test_round_trip_keeps_the_area(round_trip):
    assert float(round_trip.attributes["area"]) == 1.8144


def test_round_trip_keeps_the_mean_leakage(round_trip):
    assert float(round_trip.attributes["cell_leakage_power"]) == pytest.approx(100.375)


@pytest.mark.parametrize("table, expected", [
    ("cell_rise", [[0.031, 0.125], [0.052, 0.148]]),
    ("cell_fall", [[0.022, 0.093], [0.047, 0.121]]),
    ("rise_transition", [[0.021, 0.19], [0.043, 0.211]]),
    ("fall_transition", [[0.015, 0.14], [0.036, 0.162]]),
])
def test_round_trip_keeps_each_table(round_trip, table, expected):
    timing = round_trip.find("pin", "Y")[0].find("timing")[0]
    assert table_values(timing.find(table)[0]) == expected


def test_round_trip_keeps_the_sense(round_trip):
    timing = round_trip.find("pin", "Y")[0].find("timing")[0]
    assert timing.attributes["timing_sense"] == "negative_unate"


def test_round_trip_keeps_the_input_capacitance(round_trip):
    assert float(round_trip.find("pin", "A")[0].attributes["capacitance"]) == pytest.approx(0.0022)


# garbled Liberty

@pytest.mark.parametrize("name, message", [
    ("unclosed_group.lib", "ends inside a group"),
    ("text_after.lib", "text after the library"),
    ("missing.lib", "no Liberty file"),
])
def test_garbled_liberty_fails(name, message):
    with pytest.raises(LibertyError, match=message):
        read_library(CASES / name)


def test_table_value_that_is_no_number_fails():
    timing = read_library(CASES / "not_a_number.lib").find("cell")[0].find("pin")[0].find("timing")[0]
    with pytest.raises(LibertyError, match="no number"):
        table_values(timing.find("cell_rise")[0])


# Verilog specify block

def middle_values(cell, related, kind):
    """{edge: text} of the middle grid point of the cell_rise and cell_fall tables of one timing group."""
    timing = next(timing for timing in cell.find("pin", "Z")[0].find("timing")
                  if timing.attributes["related_pin"] == related and timing.attributes["timing_type"] == kind)
    found = {}
    for edge in ("rise", "fall"):
        values = table_values(timing.find(f"cell_{edge}")[0])
        row = values[2] if len(values) == 5 else values[0]
        found[edge] = f"{row[2]:.3f}"
    return found


def specify_delays(tmp_path, function=ROOT / "cells" / f"{CELL}.v", liberty_path=TYPICAL):
    out = tmp_path / f"{CELL}.v"
    verilog.write_model(function, liberty_path, out, "test")
    return {match.group(1): match.group(2).split(", ")
            for match in re.finditer(r"^\s*\((\w+) => Z\) = \(([^)]*)\);", out.read_text(), re.M)}


def test_specify_of_a_takes_the_middle_values(tmp_path, typical):
    middle = middle_values(typical, "A", "combinational")
    assert specify_delays(tmp_path)["A"] == [middle["rise"], middle["fall"]]


def test_specify_of_te_b_takes_the_middle_values_in_verilog_order(tmp_path, typical):
    enable = middle_values(typical, "TE_B", "three_state_enable")
    disable = middle_values(typical, "TE_B", "three_state_disable")
    # t01 t10 t0z tz1 t1z tz0, with 0 to Z from the disable cell_rise
    expected = [enable["rise"], enable["fall"], disable["rise"], enable["rise"], disable["fall"], enable["fall"]]
    assert specify_delays(tmp_path)["TE_B"] == expected


def without_disable(text):
    """The Liberty text less the timing group of the three-state disable arc."""
    lines = text.split("\n")
    marker = next(index for index, line in enumerate(lines) if "three_state_disable" in line)
    start = max(index for index in range(marker) if lines[index].strip() == "timing () {")
    depth = 0
    for stop in range(start, len(lines)):
        depth += lines[stop].count("{") - lines[stop].count("}")
        if depth == 0:
            break
    return "\n".join(lines[:start] + lines[stop + 1:])


def test_liberty_without_a_disable_table_fails(tmp_path):
    liberty_path = tmp_path / "no_disable.lib"
    liberty_path.write_text(without_disable(TYPICAL.read_text()))
    with pytest.raises(LibertyError, match="lacks an enable or disable table"):
        specify_delays(tmp_path, liberty_path=liberty_path)


def test_function_with_two_endmodule_lines_fails(tmp_path):
    function = tmp_path / "function" / f"{CELL}.v"
    function.parent.mkdir()
    function.write_text((ROOT / "cells" / f"{CELL}.v").read_text().replace("endmodule", "endmodule\nendmodule"))
    with pytest.raises(LibertyError, match="expected one endmodule, read 2"):
        specify_delays(tmp_path, function=function)


# kit comparison

def test_ratio_is_cell_over_kit():
    assert compare.Ratio("A to Z rise", CORNER.name, 0.3, 0.2).ratio == pytest.approx(1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_ratio_in_either_order(order):
    # cell over kit is 2 against 0.25, where kit over cell would be 0.5 against 4
    ratios = [compare.Ratio("A to Z rise", CORNER.name, 2.0, 1.0),
              compare.Ratio("A to Z fall", CORNER.name, 1.0, 4.0)]
    assert compare.greatest(ratios[::order]).figure == "A to Z rise"


def ebufn_figures(cell, spec, slow=1.0):
    """Figures of the shape that characterise.collect writes, every delay 1 ns but the A rise at the last slew
    and first load, which is `slow` ns."""
    slews, loads = spec.slews_ns, spec.loads_pf
    arcs = []
    for pin, kind, output_rising, input_rising, state in (
            ("A", "combinational", False, False, "!TE_B"), ("A", "combinational", True, True, "!TE_B"),
            ("TE_B", "disable", False, True, "A"), ("TE_B", "disable", True, True, "!A"),
            ("TE_B", "enable", False, False, "!A"), ("TE_B", "enable", True, False, "A")):
        entry = {"pin": pin, "kind": kind, "output_rising": output_rising, "input_rising": input_rising,
                 "states": [state]}
        if kind == "disable":
            entry.update(delay_ns=[1.0] * len(slews), slew_ns=[0.1] * len(slews))
        else:
            entry.update(delay_ns=[[1.0] * len(loads) for _ in slews], slew_ns=[[0.1] * len(loads) for _ in slews],
                         energy_pj=[[0.01] * len(loads) for _ in slews])
        arcs.append(entry)
    arcs[1]["delay_ns"][-1][0] = slow
    capacitance = {"rise_capacitance_pf": 0.003, "rise_capacitance_range_pf": [0.003, 0.003],
                   "fall_capacitance_pf": 0.003, "fall_capacitance_range_pf": [0.003, 0.003]}
    pins = {pin: dict(capacitance, rise_energy_pj=[0.001] * len(slews), fall_energy_pj=[0.001] * len(slews))
            for pin in spec.inputs}
    pins["Z"] = dict(capacitance)
    return {"cell": cell, "corner": CORNER.name, "vdd": VDD, "temp": 25, "slews_ns": slews, "loads_pf": loads,
            "arcs": arcs, "pins": pins,
            "leakage_pw": {"!A&!TE_B": 300.0, "!A&TE_B": 120.0, "A&!TE_B": 250.0, "A&TE_B": 165.0}}


def write_comparison(tmp_path, monkeypatch, fake_kit, ebufn, slow):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit))
    report = tmp_path / "comparison.md"
    over = compare.write_report(report, {(CELL, CORNER.name): ebufn_figures(CELL, ebufn, slow)},
                                {(KIT, CORNER.name): ebufn_figures(KIT, ebufn)}, {CELL: ebufn},
                                {CELL: 16.3296}, "test")
    return over, report.read_text()


def test_report_names_a_delay_just_over_the_limit(tmp_path, monkeypatch, fake_kit, ebufn):
    _, text = write_comparison(tmp_path, monkeypatch, fake_kit, ebufn, 1.1011)
    assert "- A to Z rise at typ_1p20V_25C, 2507.4 ps, 5.5 fF: 1.101" in text


def test_report_passes_a_delay_at_exactly_the_limit(tmp_path, monkeypatch, fake_kit, ebufn):
    _, text = write_comparison(tmp_path, monkeypatch, fake_kit, ebufn, 1.10)
    assert "Delays over the limit" not in text


def test_report_area_is_cell_over_kit(tmp_path, monkeypatch, fake_kit, ebufn):
    _, text = write_comparison(tmp_path, monkeypatch, fake_kit, ebufn, 1.0)
    # 9 sites against the kit's 10
    assert "Area 16.330 um2 against 18.144 um2 of sg13g2_ebufn_2, ratio 0.900." in text


# command line

@pytest.fixture
def command_setting(tmp_path, monkeypatch, fake_kit):
    """PDK_ROOT at the fake kit and a stand-in ngspice on PATH, which no test here reaches."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=":")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit))
    return ["--lef", str(ROOT / "lef"), "--out", str(tmp_path / "char"), "--lib", str(tmp_path / "lib"),
            "--verilog", str(tmp_path / "verilog")]


def test_main_without_netlists_fails(tmp_path, capsys, command_setting):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    assert command_line.main([CELL, "--netlists", str(netlists), *command_setting]) == 2
    assert re.search(rf"^char: .*no netlist of {CELL}", capsys.readouterr().out, re.M)


def test_main_without_netlists_writes_no_liberty(tmp_path, command_setting):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    command_line.main([CELL, "--netlists", str(netlists), *command_setting])
    assert not list(tmp_path.glob("**/*.lib"))


def test_main_with_an_unknown_cell_fails(capsys, command_setting):
    assert command_line.main(["udpix_nothing_1", *command_setting]) == 2
    assert "char: udpix_nothing_1 not in char/cells.toml" in capsys.readouterr().out


def test_main_without_pdk_root_fails(capsys, monkeypatch, command_setting):
    monkeypatch.delenv("PDK_ROOT")
    assert command_line.main([CELL, *command_setting]) == 2
    assert "char: PDK_ROOT is not set" in capsys.readouterr().out
