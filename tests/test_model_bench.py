import importlib.util
import shutil
from pathlib import Path

import pytest

from analysis.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

LEVEL = """* upper level
.include leaf.sp
.subckt upper a b
Xleaf a b leaf
.ends upper
"""
LEAF = """* leaf cell
.subckt leaf a b
R1 a b 1k
.ends leaf
"""


def test_deck_lines_keep_levels_and_drop_leaves(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.sp").write_text(LEAF)
    (tmp_path / "cells" / "upper.sp").write_text(LEVEL)
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include cells/upper.sp\nV1 a 0 1\nXu a 0 upper\n.end\n")
    lines = list(model_bench.deck_lines(deck, {"leaf"}))
    assert "title line" not in lines
    assert ".subckt upper a b" in lines and "Xleaf a b leaf" in lines
    assert ".subckt leaf a b" not in lines and "R1 a b 1k" not in lines
    assert ".end" not in lines and "V1 a 0 1" in lines


@pytest.fixture
def decks(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is missing")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAF)
    return model_bench.Decks(tmp_path / "run", header, netlist)


def write_deck(tmp_path, control):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 {vdd}\nXl a b leaf\nR2 b 0 3k\n.control\nop\n" + control + "\n.endc\n.end\n")
    return deck


def test_deck_runs_through_the_netlist(tmp_path, decks):
    values, folder = decks.run("divider", write_deck(tmp_path, "let mid = v(b)\nprint mid"), ["mid"])
    assert values["mid"] == pytest.approx(1.35, rel=1e-6)
    assert (folder / "divider.log").is_file()


def test_deck_without_its_figure_fails(tmp_path, decks):
    with pytest.raises(RecordError):
        decks.run("divider", write_deck(tmp_path, "let mid = v(b)\nprint mid"), ["top"])


def test_deck_with_an_error_fails(tmp_path, decks):
    with pytest.raises(RecordError):
        decks.run("divider", write_deck(tmp_path, "let mid = v(nowhere)\nprint mid"), [])


def test_failed_measure_fails(tmp_path, decks):
    control = "tran 1n 10n\nmeas tran never when v(b)=5 rise=1\nlet mid = v(b)\nprint mid"
    with pytest.raises(RecordError):
        decks.run("divider", write_deck(tmp_path, control), ["mid"])


def test_netlist_without_cells_fails(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(RecordError):
        model_bench.Decks(tmp_path, tmp_path / "header.spice", empty)
