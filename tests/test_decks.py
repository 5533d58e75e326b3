from pathlib import Path

import pytest

from kettlemixer import decks


def write(path, text):
    path.write_text(text)
    return path


def test_compose_fills_params_and_set_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    template = write(tmp_path / "deck.sp", "title\n.param vdd = 1.8\n.include $PDK_ROOT/cells.spice\n"
                                           ".control\nset stop = 1u\ntran 1n $stop\n.endc\n")
    header = write(tmp_path / "header.spice", ".option seed=1\n")
    deck = decks.compose(template, tmp_path, [header], {"vdd": 1.62, "stop": 2e-06}, name="out.sp")
    lines = deck.read_text().splitlines()
    assert lines[:2] == ["title", f".include {header}"]
    assert ".param vdd = 1.62" in lines and "set stop = 2e-06" in lines
    assert ".include /nokit/cells.spice" in lines


def test_compose_fails_on_a_missing_or_repeated_param(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    template = write(tmp_path / "deck.sp", "title\n.param vdd = 1.8\n.param vdd = 1.8\n")
    with pytest.raises(decks.DeckError, match="found 2"):
        decks.compose(template, tmp_path, params={"vdd": 1.62}, name="out.sp")
    with pytest.raises(decks.DeckError, match="found 0"):
        decks.compose(template, tmp_path, params={"stop": 1.0}, name="out.sp")


def test_compose_drops_the_cells_that_an_include_supplies(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    cells = write(tmp_path / "cells.spice", ".subckt Core a b\nr1 a b 1\n.ends core\n")
    template = write(tmp_path / "deck.sp", "title\n.subckt core a b\nr9 a b 9\n.ends core\n"
                                           ".subckt load a\nr2 a 0 2\n.ends load\nx1 1 2 core\n")
    text = decks.compose(template, tmp_path, [cells], name="out.sp").read_text()
    assert "r9" not in text and ".subckt load a" in text and "x1 1 2 core" in text


def test_a_dropped_cell_without_ends_fails():
    with pytest.raises(decks.DeckError, match="no .ends"):
        decks.drop([".subckt core a b", "r1 a b 1"], {"core"})
