import math
import os
import re
import subprocess
from pathlib import Path

NGSPICE = "ngspice"
TIMEOUT_S = 600

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumkgt])?[a-z]*", re.I)
LOG_ERROR = re.compile(
    r"^\s*(?:error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to (?:open|find)|could not find|cannot open|undefined parameter|too (?:few|many) parameters|"
    r"is not a valid|unknown (?:model|subckt|device)|singular matrix|measure .*failed",
    re.I,
)


class SpiceError(Exception):
    pass


# netlists

def is_number(text):
    return NUMBER.fullmatch(text) is not None


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def check_netlist(path, cell, ports, ordered=False):
    """Return the text of a one-subcircuit netlist as signoff extract writes it, or raise."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no netlist of {cell}; run signoff extract signoff/udpixel.toml {cell}")
    text = path.read_text(errors="replace")
    inside = False
    seen = False
    devices = 0
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if seen or inside:
                raise SpiceError(f"{where}: a second .subckt")
            found = [word.upper() for word in words[2:]]
            if ordered and (words[1:2] != [cell] or found != list(ports)):
                raise SpiceError(f"{where}: expected '.subckt {cell} {' '.join(ports)}', read '{line}'")
            if words[1:2] != [cell] or sorted(found) != sorted(ports):
                raise SpiceError(f"{where}: expected '.subckt {cell}' with ports {' '.join(ports)}, read '{line}'")
            inside = seen = True
        elif head == ".ends":
            if not inside or words[1:] not in ([], [cell]):
                raise SpiceError(f"{where}: '{line}' closes no .subckt of {cell}")
            inside = False
        elif not inside:
            raise SpiceError(f"{where}: '{line}' stands outside the .subckt")
        elif head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            settings = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(positional) < 3 or words[1:len(positional) + 1] != positional \
                    or any(not key or not is_number(value) for key, value in settings):
                raise SpiceError(f"{where}: unreadable device line '{line}'")
            devices += 1
        elif head[0] in "cr":
            if len(words) < 4 or not is_number(words[3]) or any("=" not in word for word in words[4:]):
                raise SpiceError(f"{where}: unreadable element line '{line}'")
        else:
            raise SpiceError(f"{where}: unexpected line '{line}'")
    if not seen:
        raise SpiceError(f"{path}: no .subckt {cell}")
    if inside:
        raise SpiceError(f"{path}: .subckt {cell} has no .ends")
    if devices == 0:
        raise SpiceError(f"{path}: .subckt {cell} holds no device")
    return text


def subckt_ports(text, cell):
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1:2] == [cell]:
            return [word.upper() for word in words[2:]]
    raise SpiceError(f"no .subckt {cell}")


# kit models

def kit_folder(pdk_root):
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"no ihp-sg13g2 ngspice set-up under {pdk_root}")
    return folder


def model_lines(process, pdk_root):
    folder = kit_folder(pdk_root) / "models"
    diode = process if process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def corner_lines(corner, pdk_root):
    """Kit models, temperature and the vdd parameter of a corner, for the top of a deck."""
    return [*model_lines(corner.process, pdk_root), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


# runs

def log_errors(text):
    return [line.strip()[:200] for line in text.split("\n") if LOG_ERROR.search(line)]


def run_deck(folder, deck, pdk_root, core=None):
    """Run one single-threaded ngspice on deck.sp in folder, pinned to core when given; return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = (kit_folder(pdk_root) / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(f"{setup}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    # the kit's .spiceinit finds its OSDI models through PDK_ROOT and PDK, which may name another kit here
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    pin = (lambda: os.sched_setaffinity(0, {core})) if core is not None else None
    try:
        done = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT_S, preexec_fn=pin)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran over {TIMEOUT_S} s") from None
    except OSError as error:
        raise SpiceError(f"{folder}: ngspice did not start ({error})") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)

    problems = log_errors(log)
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    if problems:
        raise SpiceError(f"{folder}: ngspice failed: {'; '.join(problems[:3])}")
    return log


def simulate(folder, circuit, stop_ps, pdk_root, names, step_ps=1.0, core=None):
    """Transient of circuit up to stop_ps with a largest step of step_ps; return the named vectors."""
    deck = (f"{circuit}.tran {step_ps:g}p {stop_ps:.4f}p 0 {step_ps:g}p\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt {' '.join(names)}\n.endc\n.end\n")
    (Path(folder) / "wave.txt").unlink(missing_ok=True)
    run_deck(folder, deck, pdk_root, core)
    wave = read_waveform(Path(folder) / "wave.txt")
    for name in names:
        if name not in wave:
            raise SpiceError(f"{folder}: no {name} in the waveform")
    return wave


def read_waveform(path):
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no waveform")
    rows = [row.split() for row in path.read_text().split("\n") if row.strip()]
    if not rows or rows[0][:1] != ["time"]:
        raise SpiceError(f"{path}: no header line starting with time")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise SpiceError(f"{path}:{number}: unreadable row")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{path}: time does not run forward over two points or more")
    return columns


def read_prints(log, names):
    """Values that ngspice's print wrote as 'name = number', one for each name, or raise."""
    values = {}
    for line in log.split("\n"):
        match = re.fullmatch(r"\s*([\w.()#:]+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unreadable value in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SpiceError(f"{match.group(1)} is not finite")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return values
