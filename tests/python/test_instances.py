import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "check"))

import instances  # noqa: E402

CASES = ROOT / "tests" / "cases" / "instances"
SOURCE = CASES / "source.v"
KIT_LIB = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY = [KIT_LIB, ROOT / "lib" / "udpixel_typ_1p20V_25C.lib"]
FILL = ["sg13g2_fill_1", "sg13g2_fill_2"]


def edited(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text
    path = tmp_path / "final.v"
    path.write_text(text.replace(old, new))
    return path


def run(final, source=SOURCE, top="pair", capsys=None):
    argv = [str(source), str(final), "--top", top, "--physical", *FILL]
    for path in LIBERTY:
        argv += ["--liberty", str(path)]
    code = instances.main(argv)
    return code, capsys.readouterr().out if capsys else ""


def test_equal_netlists_pass(capsys):
    code, out = run(SOURCE, capsys=capsys)
    assert code == 0
    assert "3 in" in out and out.strip().endswith("equal")


def test_escaped_name_read_without_backslash():
    found = instances.instances(SOURCE, "pair", LIBERTY)
    assert found == {"first": "sg13g2_inv_1", "store[0]": "sg13g2_dfrbp_1", "drive": "udpix_ebufn_2"}


def test_fill_cell_added_passes(tmp_path, capsys):
    final = edited(tmp_path, "endmodule", "  sg13g2_fill_2 FILLER_0 ();\nendmodule")
    assert run(final, capsys=capsys)[0] == 0


def test_one_buffer_added_fails(tmp_path, capsys):
    final = edited(tmp_path, "endmodule", "  sg13g2_buf_1 rebuffer_1 (.A(a_n), .X());\nendmodule")
    code, out = run(final, capsys=capsys)
    assert code == 1
    assert "added rebuffer_1 (sg13g2_buf_1)" in out


def test_one_instance_removed_fails(tmp_path, capsys):
    final = edited(tmp_path, "  sg13g2_inv_1 first (.A(A), .Y(a_n));\n", "")
    code, out = run(final, capsys=capsys)
    assert code == 1
    assert "missing first (sg13g2_inv_1)" in out


def test_master_swapped_fails(tmp_path, capsys):
    final = edited(tmp_path, "sg13g2_dfrbp_1 \\store", "sg13g2_dfrbp_2 \\store")
    code, out = run(final, capsys=capsys)
    assert code == 1
    assert "changed store[0] (sg13g2_dfrbp_1 to sg13g2_dfrbp_2)" in out


def test_fill_master_does_not_hide_a_swap(tmp_path, capsys):
    final = edited(tmp_path, "sg13g2_inv_1 first", "sg13g2_fill_1 first")
    final.write_text(re.sub(r"sg13g2_fill_1 first \(.*\);", "sg13g2_fill_1 first ();", final.read_text()))
    code, out = run(final, capsys=capsys)
    assert code == 1
    assert "missing first (sg13g2_inv_1)" in out


def test_instance_missing_from_source_fails(tmp_path, capsys):
    source = edited(tmp_path, "  sg13g2_inv_1 first (.A(A), .Y(a_n));\n", "")
    code, out = run(SOURCE, source=source, capsys=capsys)
    assert code == 1
    assert "added first (sg13g2_inv_1)" in out


def test_missing_netlist_fails(tmp_path, capsys):
    code, out = run(tmp_path / "absent.v", capsys=capsys)
    assert code == 1
    assert "no such netlist" in out


def test_garbled_netlist_fails(capsys):
    code, out = run(CASES / "garbled.v", capsys=capsys)
    assert code == 1
    assert "yosys failed" in out


def test_unknown_master_fails(capsys):
    code, out = run(CASES / "unknown_master.v", capsys=capsys)
    assert code == 1
    assert "yosys failed" in out


def test_wrong_top_fails(capsys):
    code, out = run(SOURCE, top="counter", capsys=capsys)
    assert code == 1
    assert "yosys failed" in out


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(instances.InstanceError, match="no such Liberty file"):
        instances.instances(SOURCE, "pair", [tmp_path / "absent.lib"])


def test_empty_source_fails(tmp_path, capsys):
    empty = tmp_path / "empty.v"
    empty.write_text("module pair (A);\n  input A;\nendmodule\n")
    code, out = run(SOURCE, source=empty, capsys=capsys)
    assert code == 1
    assert "holds no instance" in out
