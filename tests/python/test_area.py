import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "check"))
import area  # noqa: E402

CASES = ROOT / "tests" / "cases" / "area"


def test_area_is_width_times_height_by_hand():
    width, height = area.lef_size(CASES / "lef" / "demo_1.lef")
    assert (width, height) == (5.28, 3.78)
    results = area.judge(CASES / "lef" / "demo_1.lef", CASES / "limits.toml", "demo_1")
    # 11 sites of 0.48 um by the 3.78 um row
    assert results[0][1] == pytest.approx(11 * 0.48 * 3.78, abs=1e-9)


def test_exactly_at_the_bound_passes_and_stretch_only_prints(capsys):
    assert area.main(["--limits", str(CASES / "limits.toml"), "--lef-dir", str(CASES / "lef"), "demo_1"]) == 0
    out = capsys.readouterr().out
    assert "area_demo demo_1 19.9584 um2 (at most 19.9584) met" in out
    assert "area_demo_kit demo_1 19.9584 um2 (at most 18.144) missed, stretch" in out


def test_one_grid_step_past_the_bound_fails(tmp_path, capsys):
    limits = (CASES / "limits.toml").read_text().replace("demo_1", "demo_2")
    (tmp_path / "limits.toml").write_text(limits)
    assert area.main(["--limits", str(tmp_path / "limits.toml"), "--lef-dir", str(CASES / "lef"), "demo_2"]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("lef_dir, limits, cell", [
    ("lef", "limits.toml", "demo_9"),
    ("garbled", "limits.toml", "demo_1"),
    ("lef", "missing.toml", "demo_1"),
    ("lef", "limits.toml", "demo_2"),
])
def test_missing_or_garbled_input_fails(lef_dir, limits, cell, capsys):
    assert area.main(["--limits", str(CASES / limits), "--lef-dir", str(CASES / lef_dir), cell]) == 1
    out = capsys.readouterr().out
    assert "area:" in out or "FAIL" in out
