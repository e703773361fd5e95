"""The simulation cache's key (benches/spicerun.py deck_key): what changes a deck's result changes its key, and a
change to a cell the deck does not reach does not."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spicerun as sr  # noqa: E402

CELLS = """.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
.subckt cap a vss
c1 a vss 4p
.ends
"""


def deck(tmp, cells_text, header_text="* tt\n.temp 27\n"):
    (tmp / "cells.spice").write_text(cells_text)
    (tmp / "header.spice").write_text(header_text)
    return (f"* test deck\n.include {tmp / 'header.spice'}\n.include {tmp / 'cells.spice'}\n"
            "xb in out vdd 0 buf\n.control\ntran 1p 1n\nwrdata t.dat v(out)\n.endc\n.end\n")


def test_same_deck_same_key(tmp_path):
    assert sr.deck_key(deck(tmp_path, CELLS)) == sr.deck_key(deck(tmp_path, CELLS))


def test_unused_cell_keeps_key(tmp_path):
    k0 = sr.deck_key(deck(tmp_path, CELLS))
    assert sr.deck_key(deck(tmp_path, CELLS.replace("4p", "8p"))) == k0


def test_used_cell_changes_key(tmp_path):
    k0 = sr.deck_key(deck(tmp_path, CELLS))
    # inv is reached through buf
    assert sr.deck_key(deck(tmp_path, CELLS.replace("w=1u", "w=2u"))) != k0


def test_header_and_deck_change_key(tmp_path):
    k0 = sr.deck_key(deck(tmp_path, CELLS))
    assert sr.deck_key(deck(tmp_path, CELLS, "* ss\n.temp 125\n")) != k0
    assert sr.deck_key(deck(tmp_path, CELLS).replace("1n", "2n")) != k0


def test_seed_changes_key(tmp_path, monkeypatch):
    k0 = sr.deck_key(deck(tmp_path, CELLS))
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert sr.deck_key(deck(tmp_path, CELLS)) != k0


def test_comment_outside_cells_keeps_key(tmp_path):
    # signoff writes the bench's name in a comment at the top of the cell netlist it hands over
    k0 = sr.deck_key(deck(tmp_path, "* The cells of bench model\n" + CELLS))
    assert sr.deck_key(deck(tmp_path, "* The cells of bench loop\n" + CELLS)) == k0


def test_copy_in_another_folder_keeps_key(tmp_path):
    # a fault's copy of the project names its files under another root: the key follows their content, so its decks
    # that the patch does not reach find the clean run's results (the Makefile's signoff target shares the cache)
    a, b = tmp_path / "clean", tmp_path / "copy"
    a.mkdir()
    b.mkdir()
    assert sr.deck_key(deck(a, CELLS)) == sr.deck_key(deck(b, CELLS))
    assert sr.deck_key(deck(b, CELLS.replace("w=1u", "w=3u"))) != sr.deck_key(deck(a, CELLS))


def test_cell_inline_or_from_netlist_same_key(tmp_path):
    # the vcdl bench writes a kit cell into its deck where its cell netlist lacks it; the loop bench's netlist holds
    # it (spelt with `.ends NAME`): the same simulation, the same key
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir()
    b.mkdir()
    inv = CELLS.split(".subckt buf")[0]
    rest = ".subckt buf" + CELLS.split(".subckt buf")[1]
    in_netlist = deck(a, CELLS.replace(".ends\n", ".ends inv\n", 1))
    inline = deck(b, rest).replace("xb in out", inv.upper() + "xb in out")
    assert sr.deck_key(in_netlist) == sr.deck_key(inline)
    assert sr.deck_key(inline.replace("W=1U", "W=2U")) != sr.deck_key(in_netlist)
