from pathlib import Path

import pytest

from veetra import own_res
from veetra.own_res import OwnResError

ROOT = Path(__file__).resolve().parent.parent


def test_deck_keeps_its_title_and_finds_its_includes(tmp_path):
    text = own_res.deck_text(ROOT / "benches" / "currents.sp", tmp_path / "header.spice",
                             tmp_path / "cells.spice", "low")
    lines = text.splitlines()
    assert lines[0] == "* Veetra block currents at the operating point, 45 uA into iref, estimates at low R"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert f".include {ROOT / 'spice' / 'lna.spice'}" in lines


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nowhere.spice\n.end\n")
    with pytest.raises(OwnResError, match="nowhere.spice: no such file"):
        own_res.deck_text(deck, tmp_path / "h", tmp_path / "n", "low")
    deck.write_text(".end\n")
    with pytest.raises(OwnResError, match="title"):
        own_res.deck_text(deck, tmp_path / "h", tmp_path / "n", "low")


def test_figures_from_the_log():
    log = "Doing analysis\nstage_ma = 2.826814e+00\n  bias_ma = 9.67e-02\nNote: done\n"
    assert own_res.figures(log) == {"stage_ma": 2.826814, "bias_ma": 0.0967}
    with pytest.raises(OwnResError, match="no figures"):
        own_res.figures("Note: done\n")
    with pytest.raises(OwnResError, match="unparsed"):
        own_res.figures("stage_ma = 2.8x\n")


@pytest.mark.parametrize("text, res", [("high", "high"), ("low", "low"), ("typ", "typical")])
def test_res_corner_names(monkeypatch, text, res):
    monkeypatch.setenv("SIGNOFF_RES", text)
    assert own_res.corner_res() == res


def test_unknown_res_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RES", "nominal")
    with pytest.raises(OwnResError, match="'nominal'"):
        own_res.corner_res()
    monkeypatch.delenv("SIGNOFF_RES")
    with pytest.raises(OwnResError, match="''"):
        own_res.corner_res()
