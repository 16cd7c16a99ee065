import concurrent.futures
import os
import queue
import statistics

from char import latch, measure, runs
from char.logic import assignments, when_text
from char.runs import Job
from char.spice import SpiceError, check_netlist, subckt_ports


def side(state):
    return tuple(sorted(state.items()))


def enable_preset(arc):
    """An enabled output starts at the other rail; other arcs start from the operating point."""
    return (0 if arc.output_rising else 1) if arc.kind == "enable" else None


def table_jobs(spec, corner):
    jobs = []
    for arc in spec.logic.arcs():
        for state in arc.states:
            if arc.kind == "disable":
                jobs += [Job("disable", spec.name, corner, arc.pin, arc.input_rising, side(state), slew,
                             output_rising=arc.output_rising) for slew in spec.slews_ns]
                continue
            jobs += [Job("table", spec.name, corner, arc.pin, arc.input_rising, side(state), slew, load,
                         arc.output_rising, enable_preset(arc))
                     for slew in spec.slews_ns for load in spec.loads_pf]
    return jobs


def passive_states(spec, pin, rising):
    """Side states in which an edge on pin moves no output, with the level Z starts at when it is enabled."""
    logic = spec.logic
    found = []
    for state in assignments(logic.others(pin)):
        before, after = dict(state, **{pin: int(not rising)}), dict(state, **{pin: int(rising)})
        on_before, on_after = logic.enabled(before), logic.enabled(after)
        if on_before and on_after and logic.value(before) != logic.value(after):
            continue
        preset = logic.value(after) if on_after and not on_before else None
        found.append((state, preset))
    return found


def passive_jobs(spec, corner):
    jobs = []
    for pin in spec.inputs:
        for rising in (True, False):
            for state, preset in passive_states(spec, pin, rising):
                jobs += [Job("passive", spec.name, corner, pin, rising, side(state), slew, spec.loads_pf[0],
                             preset=preset) for slew in spec.slews_ns]
    return jobs


def capacitance_jobs(spec, corner):
    logic = spec.logic
    jobs = []
    for pin in spec.inputs:
        for state in assignments(logic.others(pin)):
            jobs += [Job("capacitance", spec.name, corner, pin, rising, side(state), spec.slews_ns[0],
                         spec.loads_pf[0]) for rising in (True, False)]
    if spec.three_state:
        for state in assignments(spec.inputs):
            if not logic.enabled(state):
                jobs += [Job("capacitance", spec.name, corner, spec.output, rising, side(state),
                             spec.slews_ns[0]) for rising in (True, False)]
    return jobs


def all_jobs(spec, corner):
    return table_jobs(spec, corner) + passive_jobs(spec, corner) + capacitance_jobs(spec, corner)


class Pool:
    """At most one ngspice run a core, each pinned to its core."""

    def __init__(self, workers):
        cores = sorted(os.sched_getaffinity(0))
        self.workers = max(1, min(workers, len(cores)))
        self.cores = queue.Queue()
        for core in cores[:self.workers]:
            self.cores.put(core)

    def pinned(self, function, *args):
        core = self.cores.get()
        try:
            return function(*args, core=core)
        finally:
            self.cores.put(core)

    def map(self, function, jobs):
        results, failures = {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as executor:
            futures = {executor.submit(self.pinned, function, job): job for job in jobs}
            for future in concurrent.futures.as_completed(futures):
                try:
                    results[futures[future]] = future.result()
                except SpiceError as error:
                    failures.append(str(error))
        return results, sorted(failures)


def characterise(specs, corners, netlists, out, pdk_root, pool):
    """Characterise every cell at every corner; return {(cell, corner): figures} and the run count."""
    paths = {}
    for spec in specs:
        path = netlists / f"{spec.name}.spice"
        text = check_netlist(path, spec.name, spec.ports)
        spec.ports = subckt_ports(text, spec.name)
        paths[spec.name] = path

    leakages, failures = {}, []
    by_name = {spec.name: spec for spec in specs}
    leak_jobs = [(spec.name, corner) for spec in specs for corner in corners if not spec.latch]

    def leak(item, core=None):
        spec, corner = by_name[item[0]], item[1]
        states = list(assignments(spec.inputs))
        return runs.leakage(spec.name, spec, corner, states, out, paths[spec.name], pdk_root, core)

    found, failed = pool.map(leak, leak_jobs)
    failures += failed
    for (name, corner), values in found.items():
        spec = by_name[name]
        leakages[spec.name, corner.name] = {side(state): value
                                            for state, value in zip(assignments(spec.inputs), values)}

    jobs = [job for spec in specs for corner in corners
            for job in (latch.jobs(spec, corner) if spec.latch else all_jobs(spec, corner))]

    def one(job, core=None):
        module = latch if isinstance(job, latch.LatchJob) else runs
        return module.run(job, by_name[job.cell], out, paths[job.cell], pdk_root, core)

    results, failed = pool.map(one, jobs)
    failures += failed
    if failures:
        raise SpiceError(f"{len(failures)} of {len(jobs) + len(leak_jobs)} runs failed:\n  "
                         + "\n  ".join(failures[:10]))

    figures = {}
    for spec in specs:
        for corner in corners:
            if spec.latch:
                figures[spec.name, corner.name] = latch.collect(spec, corner, results)
            else:
                figures[spec.name, corner.name] = collect(spec, corner, results, leakages[spec.name, corner.name])
    count = len(leak_jobs) + sum(result.get("runs", 1) for result in results.values())
    return figures, count


def state_leakage(leakage, spec, job, before):
    state = dict(job.state, **{job.pin: int(job.input_rising != before)})
    return leakage[side(state)]


def collect(spec, corner, results, leakage):
    """Tables and figures of one cell at one corner from its runs."""
    vdd = corner.vdd
    mine = {job: result for job, result in results.items() if job.cell == spec.name and job.corner == corner}
    figures = {"cell": spec.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
               "slews_ns": spec.slews_ns, "loads_pf": spec.loads_pf, "arcs": [], "pins": {},
               "leakage_pw": {when_text(dict(state)): value * 1e12 for state, value in leakage.items()}}

    for arc in spec.logic.arcs():
        entry = {"pin": arc.pin, "kind": arc.kind, "output_rising": arc.output_rising,
                 "input_rising": arc.input_rising,
                 "states": [when_text(state) for state in arc.states]}
        if arc.kind == "disable":
            delays, slews = [], []
            for slew in spec.slews_ns:
                found = [(state, mine[job]["delay"], mine[job]["slew"]) for job in mine for state in arc.states
                         if job.kind == "disable" and job.pin == arc.pin and job.output_rising == arc.output_rising
                         and job.state == side(state) and job.slew_ns == slew]
                _, delay, release = measure.slowest(found)
                delays.append(delay * 1e9)
                slews.append(release * 1e9)
            entry.update(delay_ns=delays, slew_ns=slews)
        else:
            delays, slews, energies = [], [], []
            for slew in spec.slews_ns:
                row_delay, row_slew, row_energy = [], [], []
                for load in spec.loads_pf:
                    found, energy = [], []
                    for state in arc.states:
                        job = Job("table", spec.name, corner, arc.pin, arc.input_rising, side(state), slew, load,
                                  arc.output_rising, enable_preset(arc))
                        result = mine[job]
                        found.append((state, result["delay"], result["slew"]))
                        leak = statistics.mean((state_leakage(leakage, spec, job, True),
                                                state_leakage(leakage, spec, job, False)))
                        energy.append(runs.internal_energy(result, vdd, load, arc.output_rising, leak))
                    _, delay, output_slew = measure.slowest(found)
                    row_delay.append(delay * 1e9)
                    row_slew.append(output_slew * 1e9)
                    row_energy.append(statistics.mean(energy) * 1e12)
                delays.append(row_delay)
                slews.append(row_slew)
                energies.append(row_energy)
            entry.update(delay_ns=delays, slew_ns=slews, energy_pj=energies)
        figures["arcs"].append(entry)

    for pin in spec.inputs + ([spec.output] if spec.three_state else []):
        pin_figures = {}
        for rising in (True, False):
            values = [result["capacitance"] for job, result in mine.items()
                      if job.kind == "capacitance" and job.pin == pin and job.input_rising == rising]
            if not values:
                raise SpiceError(f"{spec.name} {corner.name}: no capacitance run of {pin}")
            edge = "rise" if rising else "fall"
            pin_figures[f"{edge}_capacitance_pf"] = statistics.mean(values) * 1e12
            pin_figures[f"{edge}_capacitance_range_pf"] = [min(values) * 1e12, max(values) * 1e12]
            if pin in spec.inputs:
                energy = []
                for slew in spec.slews_ns:
                    values = []
                    for job, result in mine.items():
                        if job.kind == "passive" and job.pin == pin and job.input_rising == rising \
                                and job.slew_ns == slew:
                            leak = statistics.mean((state_leakage(leakage, spec, job, True),
                                                    state_leakage(leakage, spec, job, False)))
                            values.append(runs.internal_energy(result, vdd, job.load_pf, False, leak))
                    if not values:
                        raise SpiceError(f"{spec.name} {corner.name}: no passive run of {pin} {edge}")
                    energy.append(statistics.mean(values) * 1e12)
                pin_figures[f"{edge}_energy_pj"] = energy
        figures["pins"][pin] = pin_figures
    return figures
