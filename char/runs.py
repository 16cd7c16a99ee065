import dataclasses
import math
import shutil
from pathlib import Path

from char import measure
from char.logic import when_text
from char.spice import SpiceError, corner_lines, read_prints, run_deck, simulate

START_PS = 20.0
SLEW_SPAN = measure.SLEW_HIGH - measure.SLEW_LOW
RELEASE_SHARE = 0.1
LEAST_CURRENT = 1e-6
TRIES = 4

# largest time step, 1 ps up to 10 fF and a tenth of a ps per fF above
STEP_PS = 1.0
STEP_PS_PER_FF = 0.1


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Job:
    """One ngspice run: an edge on pin from a side state, at one slew and load."""
    kind: str
    cell: str
    corner: Corner
    pin: str
    input_rising: bool
    state: tuple
    slew_ns: float = 0.0
    load_pf: float = 0.0
    output_rising: bool = False
    preset: float | None = None

    @property
    def folder(self):
        edge = "rise" if self.input_rising else "fall"
        state = when_text(dict(self.state)).replace("!", "n").replace("&", "_") or "none"
        return (Path(self.corner.name) / self.cell / f"{self.kind}_{self.pin}_{edge}_{state}"
                / f"s{self.slew_ns:g}_c{self.load_pf:g}")


def ramp_ps(slew_ns):
    return slew_ns * 1e3 / SLEW_SPAN


def step_ps(load_pf):
    return max(STEP_PS, STEP_PS_PER_FF * load_pf * 1e3)


def first_window_ps(job):
    return 300.0 + 30.0 * job.load_pf * 1e3


def source(pin, level, vdd, rising=None, slew_ns=0.0):
    node = pin.lower()
    if rising is None:
        return f"vin_{node} {node} 0 {level * vdd:g}"
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    end = START_PS + ramp_ps(slew_ns)
    return f"vin_{node} {node} 0 pwl(0 {first:g} {START_PS:g}p {first:g} {end:.4f}p {last:g})"


def tie_lines(spec, vdd):
    return [f"vtie_{pin.lower()} {spec.node(pin)} 0 {level * vdd:g}" for pin, level in sorted(spec.ties.items())]


def circuit(job, spec, netlist, pdk_root, lines, header=None):
    """A deck's circuit: the corner's models, or the header lines that stand in for them, the cell and lines."""
    corner = job.corner
    nodes = " ".join(spec.node(port) for port in spec.ports)
    return "\n".join([
        f"* {job.cell} {job.kind} {job.pin} {'rise' if job.input_rising else 'fall'} at {corner.name}",
        *(corner_lines(corner, pdk_root) if header is None else header),
        f".include {netlist}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"xdut {nodes} {job.cell}",
        *tie_lines(spec, corner.vdd),
        *lines,
    ]) + "\n"


def input_lines(job, spec):
    vdd = job.corner.vdd
    lines = [source(job.pin, 0, vdd, job.input_rising, job.slew_ns)]
    lines += [source(pin, level, vdd) for pin, level in job.state]
    return lines


def prepare(job, out, netlist_path):
    folder = out / job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist_path, folder / "cell.spice")
    return folder


def run(job, spec, out, netlist_path, pdk_root, core=None):
    folder = prepare(job, out, netlist_path)
    runner = {"table": run_table, "disable": run_disable, "passive": run_passive,
              "capacitance": run_capacitance}[job.kind]
    try:
        return runner(job, spec, folder, pdk_root, core)
    except SpiceError as error:
        raise SpiceError(f"{job.folder}: {error}") from None


def loaded_circuit(job, spec, pdk_root):
    """The edge into a capacitive load on the output, which starts at the preset level when one is given."""
    output = spec.output.lower()
    lines = input_lines(job, spec) + [f"cload {output} 0 {job.load_pf * 1e3:g}f"]
    if job.preset is not None:
        lines.append(f".ic v({output})={job.preset * job.corner.vdd:g}")
    text = circuit(job, spec, "cell.spice", pdk_root, lines)
    return text, (f"v({job.pin.lower()})", f"v({output})", "i(vvdd)")


def run_table(job, spec, folder, pdk_root, core):
    vdd = job.corner.vdd
    text, names = loaded_circuit(job, spec, pdk_root)
    window = first_window_ps(job)
    for tries in range(1, TRIES + 1):
        stop = START_PS + ramp_ps(job.slew_ns) + window
        wave = simulate(folder, text, stop, pdk_root, names, step_ps(job.load_pf), core)
        times, out = wave["time"], wave[names[1]]
        if measure.settled(out, vdd, job.output_rising):
            break
        window *= 2
    else:
        raise SpiceError(f"the output has not settled {stop - START_PS:.0f} ps after the edge starts, "
                         f"in {TRIES} runs")
    delay, slew = measure.delay_and_slew(times, wave[names[0]], out, vdd, job.input_rising,
                                         job.output_rising, START_PS * 1e-12)
    supply = -measure.integral(times, wave["i(vvdd)"])
    return {"delay": delay, "slew": slew, "charge": supply, "start": out[0], "end": out[-1],
            "window": times[-1], "runs": tries}


def run_disable(job, spec, folder, pdk_root, core):
    """The driver leaves the level named by output_rising (rise: 0 to Z) while Z is held at the other rail.

    The delay ends when the current into the held Z has fallen to a tenth of its value before the edge, and the
    transition is the time in which it falls from 80% to 20% of that value.
    """
    vdd = job.corner.vdd
    output = spec.output.lower()
    held = vdd if job.output_rising else 0.0
    lines = input_lines(job, spec) + [f"vhold {output} 0 {held:g}"]
    text = circuit(job, spec, "cell.spice", pdk_root, lines)
    names = (f"v({job.pin.lower()})", "i(vhold)")
    window = 500.0
    for tries in range(1, TRIES + 1):
        stop = START_PS + ramp_ps(job.slew_ns) + window
        wave = simulate(folder, text, stop, pdk_root, names, STEP_PS, core)
        times = wave["time"]

        # ngspice counts the current of vhold from the output into the source, positive while driven high
        current = [value if not job.output_rising else -value for value in wave["i(vhold)"]]
        if current[0] < LEAST_CURRENT:
            raise SpiceError(f"the output is not driven before the edge ({current[0] * 1e6:.3f} uA)")
        try:
            end = measure.crossing(times, current, RELEASE_SHARE * current[0], False, START_PS * 1e-12)
            break
        except measure.MeasureError:
            window *= 2
    else:
        raise SpiceError(f"the output current has not fallen to {RELEASE_SHARE:.0%} in {TRIES} runs")
    half = measure.crossing(times, wave[names[0]], 0.5 * vdd, job.input_rising, START_PS * 1e-12)
    high = measure.crossing(times, current, measure.SLEW_HIGH * current[0], False, START_PS * 1e-12)
    low = measure.crossing(times, current, measure.SLEW_LOW * current[0], False, high)
    return {"delay": end - half, "slew": low - high, "runs": tries}


def run_passive(job, spec, folder, pdk_root, core):
    vdd = job.corner.vdd
    text, names = loaded_circuit(job, spec, pdk_root)
    stop = START_PS + ramp_ps(job.slew_ns) + 1000.0
    wave = simulate(folder, text, stop, pdk_root, names, STEP_PS, core)
    times, out = wave["time"], wave[names[1]]

    # a disabled output floats and drifts with leakage, so only a driven one is checked
    swing = max(out) - min(out)
    if spec.logic.enabled(dict(job.state, **{job.pin: int(job.input_rising)})) and swing > 0.1 * vdd:
        raise SpiceError(f"the output moved {swing:.3f} V in a run that must leave it still")
    return {"charge": -measure.integral(times, wave["i(vvdd)"]), "start": out[0], "end": out[-1],
            "window": times[-1]}


def run_capacitance(job, spec, folder, pdk_root, core):
    """Charge drawn through the pin over one ramp; the output pin is driven by its own ramp here."""
    vdd = job.corner.vdd
    node = job.pin.lower()
    lines = input_lines(job, spec)
    if job.pin != spec.output:
        lines.append(f"cload {spec.output.lower()} 0 {job.load_pf * 1e3:g}f")
    text = circuit(job, spec, "cell.spice", pdk_root, lines)
    names = (f"v({node})", f"i(vin_{node})")
    stop = START_PS + ramp_ps(job.slew_ns) + 500.0
    wave = simulate(folder, text, stop, pdk_root, names, STEP_PS, core)
    charge = measure.integral(wave["time"], wave[names[1]])
    return {"capacitance": abs(charge) / vdd}


def leakage(cell, spec, corner, states, out, netlist_path, pdk_root, core=None):
    """Power from every source, output open, in each input state; one operating point run."""
    folder = out / corner.name / cell / "leakage"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist_path, folder / "cell.spice")
    vdd = corner.vdd
    lines = [f"* {cell} leakage at {corner.name}", *corner_lines(corner, pdk_root), ".include cell.spice"]
    control = []
    nodes = " ".join(spec.node(port) for port in spec.ports)
    for index, state in enumerate(states):
        lines += [f".subckt state{index}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
                  f"xdut {nodes} {cell}", *tie_lines(spec, vdd)]
        lines += [f"vin_{pin.lower()} {pin.lower()} 0 {level * vdd:g}" for pin, level in state.items()]
        lines += [".ends", f"x{index} state{index}"]
        terms = [f"{vdd:g} * i(v.x{index}.vvdd)"]
        terms += [f"{level * vdd:g} * i(v.x{index}.vin_{pin.lower()})" for pin, level in state.items()]
        control += [f"let power{index} = -({' + '.join(terms)})", f"print power{index}"]
    deck = "\n".join(lines + [".control", "op", *control, ".endc", ".end"]) + "\n"
    try:
        log = run_deck(folder, deck, pdk_root, core)
        values = read_prints(log, [f"power{index}" for index in range(len(states))])
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from None
    return [values[f"power{index}"] for index in range(len(states))]


def internal_energy(result, vdd, load_pf, output_rising, leakage_w):
    """Energy from VDD less the charge left on a rising load and less leakage over the window."""
    energy = vdd * result["charge"] - leakage_w * result["window"]
    if output_rising:
        energy -= vdd * load_pf * 1e-12 * (result["end"] - result["start"])
    return energy


def finite(value, what):
    if not math.isfinite(value):
        raise SpiceError(f"{what} is not finite")
    return value
