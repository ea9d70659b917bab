# ------------------------------------------------------------------------
# test_spice.py  deck assembly for the command benches
# ------------------------------------------------------------------------

import pytest

from haapole.spice import inline, subcircuits


def tree(folder):
    (folder / "sub").mkdir()
    (folder / "top.spice").write_text(".include sub/mid.spice\n.subckt top a b\nxm a b mid\n.ends top\n")
    (folder / "sub" / "mid.spice").write_text(".include leaf.spice\n.subckt mid a b\nxl a b leaf\n.ends mid\n")
    (folder / "sub" / "leaf.spice").write_text(".subckt leaf a b\n+ params: w=1\nr1 a b 1k\n.ends leaf\n")
    return folder / "top.spice"


def test_includes_are_written_out_relative_to_their_file(tmp_path):
    lines = inline(tree(tmp_path), set())
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt leaf a b", ".subckt mid a b", ".subckt top a b"]


def test_signed_off_cells_are_dropped_whole(tmp_path):
    lines = inline(tree(tmp_path), {"leaf"})
    assert not any("leaf a b" in line or "params:" in line or line.startswith("r1") for line in lines)
    assert ".subckt mid a b" in lines and "xl a b leaf" in lines


def test_subcircuit_names(tmp_path):
    assert subcircuits(tree(tmp_path).parent / "sub" / "mid.spice") == {"mid"}


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include nowhere.spice\n")
    with pytest.raises(FileNotFoundError):
        inline(tmp_path / "top.spice", set())
