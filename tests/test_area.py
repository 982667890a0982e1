import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("area", Path(__file__).resolve().parent.parent / "scripts" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)


def write_cells(folder):
    (folder / "leaf.sp").write_text(
        "* leaf\n.subckt leaf a b vss\n"
        "XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2\n"
        "XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5\n.ends leaf\n")
    (folder / "top.sp").write_text(
        "* top\n.subckt top a b vss\nX1 a b vss leaf\nX2 b a vss leaf\n"
        "XM3 a a vss vss sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58\n.ends top\n")


def test_areas_add_through_the_hierarchy(tmp_path):
    write_cells(tmp_path)
    counts = area.area(area.read_cells(tmp_path), "top", {"mim_um2": 0.0, "gate_um2": 0.0, "devices": 0})
    assert counts["mim_um2"] == pytest.approx(100)
    assert counts["gate_um2"] == pytest.approx(5)
    assert counts["devices"] == 3


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "top.sp").write_text("* top\n.subckt top a vss\nX1 a vss missing\n.ends top\n")
    with pytest.raises(SystemExit, match="missing"):
        area.area(area.read_cells(tmp_path), "top", {"mim_um2": 0.0, "gate_um2": 0.0, "devices": 0})
