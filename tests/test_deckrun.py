# ============================================================================
# test_deckrun.py  Bench decks run as sign-off commands
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("deck_run", ROOT / "benches" / "deck_run.py")
deck_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deck_run)

DECK = """* probe deck
xbias vbias vcc 0 zt_bias_1
xdut a an y yn vbias vcc 0 zt_buf_1
.end
"""
NETLIST = ".subckt zt_buf_1 A AN Y YN VBIAS VCC VEE\n.ends\n"


def test_other_cells_come_from_the_folder(tmp_path):
    (tmp_path / "zt_bias_1.spice").write_text(".subckt zt_bias_1 VBIAS VCC VEE\n.ends\n")
    text = deck_run.compose(DECK, "* header", NETLIST, tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* probe deck" and lines[1] == "* header"
    assert text.count(".subckt zt_buf_1") == 1 and text.count(".subckt zt_bias_1") == 1
    assert lines.index(".subckt zt_bias_1 VBIAS VCC VEE") < lines.index("xbias vbias vcc 0 zt_bias_1")


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(deck_run.DeckRunError, match="needs zt_bias_1"):
        deck_run.compose(DECK, "* header", NETLIST, tmp_path)


def test_a_deck_without_title_fails(tmp_path):
    with pytest.raises(deck_run.DeckRunError, match="title"):
        deck_run.compose(DECK.split("\n", 1)[1], "* header", NETLIST, tmp_path)


def test_outside_the_sign_off_command_it_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert deck_run.main(["benches/headroom.sp", "benches/headroom_post.py"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
