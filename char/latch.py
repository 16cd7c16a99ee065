import dataclasses
import math
from pathlib import Path

from char import measure
from char.logic import when_text
from char.runs import START_PS, circuit, internal_energy, prepare, ramp_ps, step_ps
from char.spice import SpiceError, read_prints, run_deck, simulate

# each write or settle step lasts STEP_PS and STEP_PS_PER_FF for each fF of load on Q
STEP_PS = 300.0
STEP_PS_PER_FF = 10.0
WINDOW_PS = 600.0
TRIES = 4

# a constraint point passes when Q is right and its delay is within this share of the ample-margin delay
PUSHOUT = 1.10
# removal: Q stays within this share of the swing from the rail it holds
DISTURB = 0.10
# bisection ends when the bracket is this narrow, in ps or as a share of the value
RESOLUTION_PS = 2.0
RESOLUTION_SHARE = 0.02
FIRST_GUESS_PS = 50.0
FIRST_STRIDE_PS = 8.0
# the first stride is also at least this share of the slowest ramp of the run
STRIDE_SHARE = 0.05
WIDEST_PS = 20000.0
AMPLE_PS = 3000.0
TIP_PS = 1.0


class Rule:
    """The next state of a latch with data_in 1: clear while the clear pin is low, else set while enabled."""

    def __init__(self, spec):
        self.enable = spec.latch["enable"]
        self.clear = spec.latch["clear"][1:]
        self.inputs = list(spec.inputs)

    def next(self, levels, value):
        if not levels[self.clear]:
            return 0
        return 1 if levels[self.enable] else value

    def stable(self):
        """Every (levels, stored value) that holds still."""
        found = []
        for enable in (0, 1):
            for clear in (0, 1):
                levels = {self.enable: enable, self.clear: clear}
                for value in (0, 1):
                    if self.next(levels, value) == value:
                        found.append((levels, value))
        return found


# the characteriser's own way into a start state: write the value, return to the hold levels, settle
WRITTEN = "written"


def state_text(levels, value, output):
    return when_text(dict(levels, **{output: value}))


@dataclasses.dataclass(frozen=True)
class LatchJob:
    """One edge from a stable start state, or one row of a constraint table (kind recovery, removal, pulse)."""
    kind: str
    cell: str
    corner: object
    pin: str
    input_rising: bool
    state: tuple          # start levels of every input
    value: int            # stored value at the start
    slew_ns: float = 0.0
    load_pf: float = 0.0
    related_slews_ns: tuple = ()
    history: str = WRITTEN  # the way into the start state, a name of histories()

    @property
    def folder(self):
        edge = "rise" if self.input_rising else "fall"
        state = when_text(dict(self.state)).replace("!", "n").replace("&", "_")
        way = "" if self.history == WRITTEN else "_" + self.history.replace(", ", "_").replace(" ", "_")
        return (Path(self.corner.name) / self.cell / f"{self.kind}_{self.pin}_{edge}_{state}_q{self.value}{way}"
                / f"s{self.slew_ns:g}_c{self.load_pf:g}")


class Timeline:
    """Piecewise-linear input waves: levels held from time 0, then edges, each a straight ramp."""

    def __init__(self, levels, vdd):
        self.vdd = vdd
        self.points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}

    def edge(self, pin, rising, half_ps, slew_ns):
        """An edge whose half-swing point lies at half_ps."""
        ramp = ramp_ps(slew_ns)
        start, end = half_ps - ramp / 2, half_ps + ramp / 2
        first, last = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        points = self.points[pin]
        if abs(points[-1][1] - first) > 1e-9:
            raise SpiceError(f"{pin} is not at {first:g} V before its edge at {half_ps:.1f} ps")
        if start <= points[-1][0]:
            raise SpiceError(f"{pin}: edge at {half_ps:.1f} ps overlaps the one before")
        points += [(start, first), (end, last)]

    def pulse(self, pin, rising, half_ps, width_ps, slew_ns):
        """A pulse from the pin's level and back, width_ps between its half-swing points; a pulse narrower than
        its ramp is a triangle whose top lies below the far rail."""
        ramp = ramp_ps(slew_ns)
        first, far = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        points = self.points[pin]
        start = half_ps - ramp / 2
        if abs(points[-1][1] - first) > 1e-9 or start <= points[-1][0]:
            raise SpiceError(f"{pin}: pulse at {half_ps:.1f} ps does not start from a still {first:g} V")
        if width_ps <= 0:
            raise SpiceError(f"{pin}: pulse width {width_ps:.3f} ps is not positive")
        if width_ps >= ramp:
            points += [(start, first), (start + ramp, far), (start + width_ps, far),
                       (start + width_ps + ramp, first)]
        else:
            # both slopes meet at the top, held for a picosecond, which a sharp tip fails to converge at
            top = first + (far - first) * (ramp + width_ps) / (2 * ramp)
            middle = start + (ramp + width_ps) / 2
            points += [(start, first), (middle - TIP_PS / 2, top), (middle + TIP_PS / 2, top),
                       (start + width_ps + ramp, first)]

    def step(self, levels, at_ps, slew_ns):
        for pin, level in levels.items():
            if abs(self.points[pin][-1][1] - level * self.vdd) > 1e-9:
                self.edge(pin, bool(level), at_ps, slew_ns)

    def end_ps(self):
        return max(points[-1][0] for points in self.points.values())

    def lines(self):
        lines = []
        for pin, points in sorted(self.points.items()):
            text = " ".join(f"{time:.4f}p {level:g}" for time, level in points)
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({text})")
        return lines


def settle_order(spec, levels, value):
    """Steps from the hold levels to levels that keep value: the clear pin moves first, then the rest."""
    rule = Rule(spec)
    current = dict(spec.hold)
    steps = []
    for pin in [rule.clear] + [pin for pin in spec.inputs if pin != rule.clear]:
        if current[pin] != levels[pin]:
            current = dict(current, **{pin: levels[pin]})
            if rule.next(current, value) != value:
                raise SpiceError(f"{spec.name}: setting {when_text(current)} loses the stored {value}")
            steps.append(dict(current))
    return steps


def histories(spec, levels, value):
    """Named ways into a start state, each the input steps from the hold levels, None for the written one. A start
    holding 1 is also reached by a set with the enable held high and by a release of the clear while the enable
    is high, each from a stored 0, since a node that floats in the start state keeps a charge that depends on the
    way in."""
    found = {WRITTEN: None}
    if value != 1:
        return found
    rule = Rule(spec)
    enable, clear = rule.enable, rule.clear
    cleared = spec.write[0] + [{}]
    final = {pin: level for pin, level in levels.items() if spec.hold[pin] != level}

    # the step that sets Q is held twice, so that a loaded Q settles before the next step or the edge
    ways = {"set, enable held": cleared + [{enable: 1}] * 2,
            "release, enable high": cleared + [{clear: 0}, {clear: 0, enable: 1}] + [{enable: 1}] * 2}
    for name, steps in ways.items():
        if steps[-1] != final:
            steps = steps + [final]
        check_history(spec, steps, levels, value, name)
        found[name] = steps
    return found


def check_history(spec, steps, levels, value, name):
    """The steps end at levels with value stored, by the latch's rule, from the 0 that the first write stores."""
    rule = Rule(spec)
    stored = 0
    current = dict(spec.hold)
    for step in steps:
        current = dict(spec.hold, **step)
        stored = rule.next(current, stored)
    if current != dict(levels) or stored != value:
        raise SpiceError(f"history '{name}' ends at {when_text(current)} holding {stored}, not at "
                         f"{when_text(dict(levels))} holding {value}")


def prologue(spec, levels, value, vdd, fast_ns, load_pf, history=None):
    """Write value, return to the hold levels, then move to levels, or take the steps of history from the hold
    levels instead; returns the timeline and the time at which the measured edges may start."""
    timeline = Timeline(spec.hold, vdd)
    at = START_PS + ramp_ps(fast_ns)
    steps = spec.write[value] + [{}] + settle_order(spec, levels, value) if history is None else history
    for step in steps:
        timeline.step(dict(spec.hold, **step), at, fast_ns)
        at += STEP_PS + STEP_PS_PER_FF * load_pf * 1e3
    return timeline, at


def deck_lines(job, spec, timeline, pdk_root, header=None):
    output = spec.output.lower()
    lines = timeline.lines() + [f"cload {output} 0 {job.load_pf * 1e3:g}f"]
    return circuit(job, spec, "cell.spice", pdk_root, lines, header)


def wave_of(job, spec, timeline, stop_ps, folder, pdk_root, core, extra=(), header=None):
    names = (f"v({spec.output.lower()})", "i(vvdd)", *extra)
    text = deck_lines(job, spec, timeline, pdk_root, header)
    return simulate(folder, text, stop_ps, pdk_root, names, step_ps(job.load_pf), core)


def check_start(wave, spec, value, before_ps, vdd):
    """Q holds the stored value just before the measured edges."""
    output = wave[f"v({spec.output.lower()})"]
    times = wave["time"]
    index = max(i for i, time in enumerate(times) if time <= before_ps * 1e-12)
    level = output[index]
    if not measure.settled([level], vdd, bool(value)):
        raise SpiceError(f"Q is {level:.3f} V before the edge, where it should hold {value}")


def edge_run(job, spec, folder, pdk_root, core, header=None):
    """An edge on job.pin from a stable state reached through the job's history; delay and slew when Q moves, the
    charge from VDD either way."""
    vdd = job.corner.vdd
    rule = Rule(spec)
    levels = dict(job.state)
    after = dict(levels, **{job.pin: int(job.input_rising)})
    final = rule.next(after, job.value)
    ways = histories(spec, levels, job.value)
    if job.history not in ways:
        raise SpiceError(f"no history '{job.history}' into {when_text(levels)} holding {job.value}")
    timeline, at = prologue(spec, levels, job.value, vdd, spec.slews_ns[0], job.load_pf, ways[job.history])
    half = at + ramp_ps(job.slew_ns) / 2
    timeline.edge(job.pin, job.input_rising, half, job.slew_ns)
    begin = half - ramp_ps(job.slew_ns) / 2
    window = WINDOW_PS + 30.0 * job.load_pf * 1e3
    for tries in range(1, TRIES + 1):
        stop = timeline.end_ps() + window
        wave = wave_of(job, spec, timeline, stop, folder, pdk_root, core, (f"v({job.pin.lower()})",), header)
        out = wave[f"v({spec.output.lower()})"]
        if measure.settled(out, vdd, bool(final)):
            break
        window *= 2
    else:
        raise SpiceError(f"Q has not settled at {final} {window / 2:.0f} ps after the edge, in {TRIES} runs")
    check_start(wave, spec, job.value, begin, vdd)
    times = wave["time"]
    result = {"charge": -measure.integral(times, wave["i(vvdd)"], begin * 1e-12),
              "window": times[-1] - begin * 1e-12, "start": job.value * vdd, "end": out[-1], "runs": tries}
    if final != job.value:
        delay, slew = measure.delay_and_slew(times, wave[f"v({job.pin.lower()})"], out, vdd, job.input_rising,
                                             bool(final), begin * 1e-12)
        result.update(delay=delay, slew=slew)
    else:
        later = [level for time, level in zip(times, out) if time >= begin * 1e-12]
        swing = max(later) - min(later)
        if swing > DISTURB * vdd:
            raise SpiceError(f"Q moved {swing:.3f} V in a run that must leave it still")
    return result


def capacitance_run(job, spec, folder, pdk_root, core):
    """Charge drawn through the pin over its ramp and the 500 ps after it, over the swing."""
    vdd = job.corner.vdd
    levels = dict(job.state)
    timeline, at = prologue(spec, levels, job.value, vdd, spec.slews_ns[0], job.load_pf)
    half = at + ramp_ps(job.slew_ns) / 2
    timeline.edge(job.pin, job.input_rising, half, job.slew_ns)
    begin = half - ramp_ps(job.slew_ns) / 2
    node = job.pin.lower()
    wave = wave_of(job, spec, timeline, timeline.end_ps() + 500.0, folder, pdk_root, core, (f"i(vin_{node})",))
    check_start(wave, spec, job.value, begin, vdd)
    charge = measure.integral(wave["time"], wave[f"i(vin_{node})"], begin * 1e-12)
    return {"capacitance": abs(charge) / vdd}


# constraints

def constraint_timeline(job, spec, margin_ps, related_ns, vdd):
    """The start state, then the constrained and related edges margin_ps apart (or one pulse of that width);
    returns the timeline, the constrained edge's half time and the time from which Q is judged."""
    rule = Rule(spec)
    levels = dict(job.state)
    timeline, at = prologue(spec, levels, job.value, vdd, spec.slews_ns[0], job.load_pf)
    lead = ramp_ps(max(job.slew_ns, related_ns)) + max(0.0, -margin_ps)
    first = at + lead
    if job.kind == "pulse":
        timeline.pulse(job.pin, job.input_rising, first, margin_ps, job.slew_ns)
        return timeline, first, first - ramp_ps(job.slew_ns) / 2
    related = rule.enable
    if job.kind == "recovery":
        constrained, other = first, first + margin_ps
    else:
        other, constrained = first, first + margin_ps
    timeline.edge(job.pin, job.input_rising, constrained, job.slew_ns)
    timeline.edge(related, False, other, related_ns)
    begin = min(constrained - ramp_ps(job.slew_ns) / 2, other - ramp_ps(related_ns) / 2)
    return timeline, constrained, begin


def promised(job, spec):
    """The value that a constraint check promises: a pulse moves Q, recovery sets it and removal keeps it clear."""
    if job.kind == "pulse":
        return Rule(spec).next(dict(dict(job.state), **{job.pin: int(job.input_rising)}), job.value)
    return {"recovery": 1, "removal": 0}[job.kind]


def constraint_wave(job, spec, margin_ps, related_ns, folder, pdk_root, core, header=None):
    """One run at one margin: the wave, the constrained edge's half time and the time from which Q is judged."""
    vdd = job.corner.vdd
    timeline, constrained, begin = constraint_timeline(job, spec, margin_ps, related_ns, vdd)
    stop = timeline.end_ps() + WINDOW_PS + 30.0 * job.load_pf * 1e3
    wave = wave_of(job, spec, timeline, stop, folder, pdk_root, core, (f"v({job.pin.lower()})",), header)
    check_start(wave, spec, job.value, begin, vdd)
    return wave, constrained, begin


def constraint_trial(job, spec, margin_ps, related_ns, folder, pdk_root, core):
    """One run at one margin: (Q right at the end, delay from the constrained edge or None, Q's peak swing)."""
    vdd = job.corner.vdd
    expected = promised(job, spec)
    wave, constrained, begin = constraint_wave(job, spec, margin_ps, related_ns, folder, pdk_root, core)
    times, out = wave["time"], wave[f"v({spec.output.lower()})"]
    right = measure.settled(out, vdd, bool(expected))
    delay = None
    if right and expected != job.value:
        source_half = measure.crossing(times, wave[f"v({job.pin.lower()})"], 0.5 * vdd, job.input_rising,
                                       (constrained - ramp_ps(job.slew_ns)) * 1e-12)
        try:
            delay = measure.crossing(times, out, 0.5 * vdd, bool(expected), begin * 1e-12) - source_half
        except measure.MeasureError:
            right = False
    later = [value for time, value in zip(times, out) if time >= begin * 1e-12]
    swing = max(later) - job.value * vdd if not job.value else job.value * vdd - min(later)
    return right, delay, swing


def passes(job, trial, ample_delay):
    right, delay, swing = trial
    if not right:
        return False
    if job.kind == "removal":
        return swing <= DISTURB * job.corner.vdd
    return delay is not None and delay <= PUSHOUT * ample_delay


def ample_delay(job, spec, related_ns, folder, pdk_root, core):
    """The delay from the constrained edge to Q when the other event comes late."""
    if job.kind == "removal":
        return None
    margin = AMPLE_PS + 2 * ramp_ps(max(job.slew_ns, related_ns))
    trial = constraint_trial(job, spec, margin, related_ns, folder, pdk_root, core)
    if not trial[0] or trial[1] is None:
        raise SpiceError(f"{job.kind} of {job.pin}: Q is wrong even at an ample {AMPLE_PS:.0f} ps")
    return trial[1]


def bisect(test, guess_ps, least_stride_ps=FIRST_STRIDE_PS):
    """Least margin that passes: steps out from the guess to a bracket, then halves it,
    on a log scale where both ends are positive, until it is narrower than the resolution."""
    stride = max(least_stride_ps, 0.1 * abs(guess_ps))
    if test(guess_ps):
        high, low = guess_ps, None
        while low is None:
            if high <= -WIDEST_PS:
                raise SpiceError(f"passes at every margin down to {-WIDEST_PS:.0f} ps")
            candidate = max(high - stride, -WIDEST_PS)
            if test(candidate):
                high = candidate
                stride *= 2
            else:
                low = candidate
    else:
        low, high = guess_ps, None
        while high is None:
            if low >= WIDEST_PS:
                raise SpiceError(f"fails at every margin up to {WIDEST_PS:.0f} ps")
            candidate = min(low + stride, WIDEST_PS)
            if test(candidate):
                high = candidate
            else:
                low = candidate
                stride *= 2
    while high - low > max(RESOLUTION_PS, RESOLUTION_SHARE * abs(high)):
        middle = math.sqrt(low * high) if low > 0 else 0.5 * (low + high)
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def constraint_row(job, spec, folder, pdk_root, core):
    """One row of a constraint table: the least passing margin at each related slew, each search started from
    the one before."""
    values, runs = [], 0
    guess = FIRST_GUESS_PS
    related_slews = job.related_slews_ns or (job.slew_ns,)
    for related_ns in related_slews:
        reference = ample_delay(job, spec, related_ns, folder, pdk_root, core)
        runs += reference is not None

        # a pulse's search starts from the delay that it must keep
        if job.kind == "pulse":
            guess = reference * 1e12

        def test(margin, related_ns=related_ns, reference=reference):
            nonlocal runs
            if job.kind == "pulse" and margin <= 0:
                return False
            runs += 1
            return passes(job, constraint_trial(job, spec, margin, related_ns, folder, pdk_root, core), reference)

        value = bisect(test, guess, max(FIRST_STRIDE_PS, STRIDE_SHARE * ramp_ps(max(job.slew_ns, related_ns))))
        values.append(value * 1e-12)
        guess = value
    return {"values": values, "runs": runs}


# leakage

def leakage_run(job, spec, folder, pdk_root, core):
    """Power from every source in one stable state: a transient stores the state, and an operating point
    started from the transient's last node voltages gives the power; Q is checked in both."""
    vdd = job.corner.vdd
    levels = dict(job.state)
    timeline, at = prologue(spec, levels, job.value, vdd, spec.slews_ns[0], job.load_pf)
    stop = at + STEP_PS
    text = deck_lines(job, spec, timeline, pdk_root)
    deck = (f"{text}.tran 1p {stop:.4f}p\n.control\nset filetype=ascii\nrun\nwrite last.raw\n.endc\n.end\n")
    log = run_deck(folder, deck, pdk_root, core)
    del log
    nodes = last_voltages(Path(folder) / "last.raw")
    output = spec.output.lower()
    if output not in nodes:
        raise SpiceError(f"{folder}: no v({output}) in the transient")
    held = [f"v({node})={value:.6g}" for node, value in sorted(nodes.items())
            if not node.startswith("vin_") and node not in ("vdd", "vss", "0") and "#" not in node]
    held_lines = [f".nodeset {' '.join(held[i:i + 8])}" for i in range(0, len(held), 8)]
    still = Timeline(dict(levels), vdd)
    text = circuit(job, spec, "cell.spice", pdk_root, still.lines() + held_lines)
    terms = [f"{vdd:g} * i(vvdd)"] + [f"{level * vdd:g} * i(vin_{pin.lower()})" for pin, level in levels.items()]
    terms += [f"{level * vdd:g} * i(vtie_{pin.lower()})" for pin, level in sorted(spec.ties.items())]
    control = [f"let power = -({' + '.join(terms)})", "print power", f"print v({output})"]
    deck = "\n".join([text.rstrip("\n"), ".control", "op", *control, ".endc", ".end"]) + "\n"
    log = run_deck(folder, deck, pdk_root, core)
    values = read_prints(log, ["power", f"v({output})"])
    level = values[f"v({output})"]
    if abs(level - job.value * vdd) > DISTURB * vdd:
        raise SpiceError(f"{folder}: the operating point holds Q at {level:.3f} V, not at {job.value}")
    return {"leakage": values["power"], "runs": 2}


def last_voltages(path):
    """Node voltages at the last point of an ASCII raw file."""
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no raw file")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path}: unreadable raw file header") from None
    block = " ".join(lines[values_at:]).split()
    if len(block) != points * (count + 1) or points < 1:
        raise SpiceError(f"{path}: {len(block)} numbers where {points} points of {count} vectors were expected")
    last = block[-count:]
    found = {}
    for name, text in zip(names, last):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif "(" in name or name == "time":
            continue
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{path}: unreadable value {text!r} of {name}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{path}: {name} is not finite")
        found[name] = value
    return found


def run(job, spec, out, netlist_path, pdk_root, core=None):
    folder = prepare(job, out, netlist_path)
    runner = {"edge": edge_run, "capacitance": capacitance_run, "leakage": leakage_run,
              "recovery": constraint_row, "removal": constraint_row, "pulse": constraint_row}[job.kind]
    try:
        return runner(job, spec, folder, pdk_root, core)
    except SpiceError as error:
        raise SpiceError(f"{job.folder}: {error}") from None


# jobs and figures

def side(levels):
    return tuple(sorted(levels.items()))


def event(rule, levels, value, pin):
    """What an edge on pin does from a stable state: passive, enable (Q rises), clear (Q falls) or release."""
    rising = not levels[pin]
    final = rule.next(dict(levels, **{pin: int(rising)}), value)
    if final == value:
        return "passive"
    if pin == rule.enable:
        return "enable"
    return "clear" if not rising else "release"


def jobs(spec, corner):
    rule = Rule(spec)
    found = []
    first_slew, least_load = spec.slews_ns[0], spec.loads_pf[0]
    for levels, value in rule.stable():
        state = side(levels)
        found.append(LatchJob("leakage", spec.name, corner, "", False, state, value))
        for pin in spec.inputs:
            rising = not levels[pin]
            kind = event(rule, levels, value, pin)
            if kind in ("enable", "clear", "release"):
                found += [LatchJob("edge", spec.name, corner, pin, rising, state, value, slew, load, (), way)
                          for way in histories(spec, levels, value) for slew in spec.slews_ns
                          for load in spec.loads_pf]
            elif kind == "passive":
                found += [LatchJob("edge", spec.name, corner, pin, rising, state, value, slew, least_load)
                          for slew in spec.slews_ns]
            found.append(LatchJob("capacitance", spec.name, corner, pin, rising, state, value, first_slew,
                                  least_load))
    enable, clear = rule.enable, rule.clear
    closing = side({enable: 1, clear: 0})
    slews = tuple(spec.constraint_slews_ns)
    for slew in slews:
        found += [LatchJob(kind, spec.name, corner, clear, True, closing, 0, slew, least_load, slews)
                  for kind in ("recovery", "removal")]
    for slew in spec.pulse_slews_ns:
        found.append(LatchJob("pulse", spec.name, corner, enable, True, side(spec.hold), 0, slew, least_load))
        found.append(LatchJob("pulse", spec.name, corner, clear, False, side(spec.hold), 1, slew, least_load))
    return found


def collect(spec, corner, results):
    """Tables and figures of one latch at one corner from its runs."""
    vdd = corner.vdd
    rule = Rule(spec)
    mine = {job: result for job, result in results.items()
            if isinstance(job, LatchJob) and job.cell == spec.name and job.corner == corner}
    leakage = {(job.state, job.value): result["leakage"] for job, result in mine.items() if job.kind == "leakage"}
    if len(leakage) != len(rule.stable()):
        raise SpiceError(f"{spec.name} {corner.name}: {len(leakage)} leakage states of {len(rule.stable())}")
    figures = {"cell": spec.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
               "slews_ns": spec.slews_ns, "loads_pf": spec.loads_pf,
               "constraint_slews_ns": spec.constraint_slews_ns, "pulse_slews_ns": spec.pulse_slews_ns,
               "latch": spec.latch, "arcs": [], "pins": {},
               "constraints": [],
               "leakage_pw": {state_text(dict(state), value, spec.output): power * 1e12
                              for (state, value), power in leakage.items()}}
    mean_leak = sum(leakage.values()) / len(leakage)

    def leak_of(job):
        return leakage[job.state, job.value]

    for kind, figure, pin, output_rising in (("enable", "rising_edge", rule.enable, True),
                                             ("clear", "clear", rule.clear, False),
                                             ("release", "release", rule.clear, True)):
        starts = [(levels, value) for levels, value in rule.stable() if event(rule, levels, value, pin) == kind]
        if not starts:
            raise SpiceError(f"{spec.name}: no start state for the {kind} arc of {pin}")
        delays, slews, energies = [], [], []
        for slew in spec.slews_ns:
            row_delay, row_slew, row_energy = [], [], []
            for load in spec.loads_pf:
                found, energy = [], []
                for levels, value in starts:
                    for way in histories(spec, levels, value):
                        job = LatchJob("edge", spec.name, corner, pin, not levels[pin], side(levels), value, slew,
                                       load, (), way)
                        result = mine.get(job)
                        if result is None or "delay" not in result:
                            raise SpiceError(f"{spec.name} {corner.name}: no {kind} run of {pin} at {slew} ns, "
                                             f"{load} pF, {way}")
                        found.append(((levels, way), result["delay"], result["slew"]))
                        if way == WRITTEN:
                            energy.append(internal_energy(result, vdd, load, output_rising, leak_of(job)))
                _, delay, output_slew = measure.slowest(found)
                row_delay.append(delay * 1e9)
                row_slew.append(output_slew * 1e9)
                row_energy.append(sum(energy) / len(energy) * 1e12)
            delays.append(row_delay)
            slews.append(row_slew)
            energies.append(row_energy)
        figures["arcs"].append({"pin": pin, "kind": figure, "output_rising": output_rising,
                                "input_rising": kind != "clear",
                                "states": [state_text(levels, value, spec.output) for levels, value in starts],
                                "delay_ns": delays, "slew_ns": slews, "energy_pj": energies})

    for pin in spec.inputs:
        pin_figures = {}
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            values = [result["capacitance"] for job, result in mine.items()
                      if job.kind == "capacitance" and job.pin == pin and job.input_rising == rising]
            if not values:
                raise SpiceError(f"{spec.name} {corner.name}: no capacitance run of {pin} {edge}")
            pin_figures[f"{edge}_capacitance_pf"] = sum(values) / len(values) * 1e12
            pin_figures[f"{edge}_capacitance_range_pf"] = [min(values) * 1e12, max(values) * 1e12]
            energy = []
            for slew in spec.slews_ns:
                values = [internal_energy(result, vdd, job.load_pf, False, leak_of(job))
                          for job, result in mine.items()
                          if job.kind == "edge" and job.pin == pin and job.input_rising == rising
                          and job.slew_ns == slew and "delay" not in result]
                if not values:
                    raise SpiceError(f"{spec.name} {corner.name}: no passive run of {pin} {edge}")
                energy.append(sum(values) / len(values) * 1e12)
            pin_figures[f"{edge}_energy_pj"] = energy
        figures["pins"][pin] = pin_figures

    for kind, pin, rising, related in (("recovery", rule.clear, True, rule.enable),
                                       ("removal", rule.clear, True, rule.enable),
                                       ("pulse", rule.enable, True, rule.enable),
                                       ("pulse", rule.clear, False, rule.clear)):
        rows, runs = [], 0
        for slew in spec.pulse_slews_ns if kind == "pulse" else spec.constraint_slews_ns:
            found = [result for job, result in mine.items() if job.kind == kind and job.pin == pin
                     and job.input_rising == rising and job.slew_ns == slew]
            if len(found) != 1:
                raise SpiceError(f"{spec.name} {corner.name}: {len(found)} {kind} rows of {pin} at {slew} ns")
            rows.append([value * 1e9 for value in found[0]["values"]])
            runs += found[0]["runs"]
        values = rows if kind != "pulse" else [row[0] for row in rows]
        figures["constraints"].append({"kind": kind, "pin": pin, "input_rising": rising, "related": related,
                                       "values_ns": values, "runs": runs})
    figures["mean_leakage_pw"] = mean_leak * 1e12
    return figures
