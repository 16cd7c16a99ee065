import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char import library  # noqa: E402
from char.spice import corner_lines, read_waveform, run_deck  # noqa: E402

SCHEMATIC = ROOT / "cells" / "udpix_tffr_1.spice"

# CLK rises every 4 ns from 2 ns. RESET_B is released while CLK is low at 1 ns, pulled low
# with Q high while CLK is low (12.95 to 14.55 ns, released while CLK is high) and again with
# Q high while CLK is high (19.0 to 19.6 ns); Q has 0.5 ns to fall after each
RESETS_NS = ((0.0, 1.0), (12.95, 14.55), (19.0, 19.6))
EXPECTED_Q = {1.9: 0, 3.9: 1, 7.9: 0, 11.9: 1, 12.8: 1, 17.9: 0, 18.9: 1, 21.9: 0, 23.9: 1, 27.9: 0}


def reset_source(vdd):
    points = [(0.0, 0.0)]
    for low, high in RESETS_NS:
        if low > 0:
            points += [(low, vdd), (low + 0.05, 0.0)]
        points += [(high, 0.0), (high + 0.05, vdd)]
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def simulate(folder, corner):
    vdd = corner.vdd
    deck = "\n".join([
        "* udpix_tffr_1 schematic: toggles and resets",
        *corner_lines(corner, os.environ["PDK_ROOT"]),
        f".include {SCHEMATIC}",
        f"vdd VDD 0 {vdd:g}", "vss VSS 0 0",
        f"vclk CLK 0 pulse(0 {vdd:g} 2n 50p 50p 1.95n 4n)",
        f"vrb RESET_B 0 pwl({reset_source(vdd)})",
        "xdut Q Q_N CLK RESET_B VDD VSS udpix_tffr_1",
        "cq Q 0 5f", "cqn Q_N 0 5f",
        ".tran 5p 29n 0 5p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt v(q) v(q_n)", ".endc", ".end", ""])
    run_deck(folder, deck, os.environ["PDK_ROOT"])
    wave = read_waveform(Path(folder) / "wave.txt")
    return wave["time"], wave["v(q)"], wave["v(q_n)"]


def at(times, values, t_ns):
    k = min(range(len(times)), key=lambda i: abs(times[i] - t_ns * 1e-9))
    return values[k]


@pytest.mark.parametrize("corner", list(library.CORNERS.values()), ids=list(library.CORNERS))
def test_toggles_once_an_edge_and_reset_wins_in_either_phase(tmp_path, corner):
    times, q, q_n = simulate(tmp_path, corner)
    vdd = corner.vdd
    for t_ns, level in EXPECTED_Q.items():
        assert (at(times, q, t_ns) > vdd / 2) == bool(level), f"Q at {t_ns} ns"
        assert (at(times, q_n, t_ns) > vdd / 2) != bool(level), f"Q_N at {t_ns} ns"
    for low, high in RESETS_NS:
        held = [k for k, t in enumerate(times) if (low + 0.5) * 1e-9 <= t <= high * 1e-9]
        assert held
        assert max(q[k] for k in held) < 0.1 * vdd
        assert min(q_n[k] for k in held) > 0.9 * vdd
