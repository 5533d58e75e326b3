from pathlib import Path

import pytest

from kettlemixer import decks, runs

CASES = Path(__file__).parent / "cases"


def test_a_cosim_image_that_did_not_load_fails():
    with pytest.raises(decks.DeckError, match="Unable to open"):
        runs.check_log(CASES / "draw_image_missing.log")


def test_a_transient_op_fails(tmp_path):
    log = tmp_path / "instances.log"
    log.write_text("Circuit: balance offset of 16 mismatched mixers\nTransient op started\nNo. of Data Rows : 1\n")
    with pytest.raises(decks.DeckError, match="Transient op started"):
        runs.check_log(log)


def test_the_title_line_is_not_read_as_a_warning(tmp_path):
    log = tmp_path / "instances.log"
    log.write_text("Circuit: balance offset of 16 mismatched mixers\nNo. of Data Rows : 1\n")
    runs.check_log(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="cannot read"):
        runs.check_log(tmp_path / "draw_000.log")
