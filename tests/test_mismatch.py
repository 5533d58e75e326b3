import re
from pathlib import Path

import numpy as np
import pytest

from kettlemixer import decks, mismatch, records

CASES = Path(__file__).parent / "cases"
BINARY = [1.4e-3 * 2 ** bit for bit in range(6)]


def levels(offset, weights):
    """Differential IF at each code of the deck for an ideal superposition of the groups."""
    return [offset - sum(weight * (((code >> bit) & 1) - ((32 >> bit) & 1)) for bit, weight in enumerate(weights))
            for code in mismatch.CODES]


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def offsets():
    return [(k - 7.5) * 1e-3 for k in range(mismatch.INSTANCES)]


def comparators():
    return [(-1) ** k * 0.1e-3 * k for k in range(mismatch.INSTANCES)]


def records_folder(folder, change=None):
    """Both records of the deck for instances of known offset, weights and comparator offset."""
    count = mismatch.INSTANCES
    table = {"start": np.array(offsets()), "slope": np.full(count, 620.0), "common": np.full(count, 1.24),
             "found": np.array(comparators()), "pins": np.array(comparators()) + 1e-6, "undecided": np.zeros(count)}
    trim = {f"ifd_{k}": np.array(levels(offsets()[k], [weight * (1 + 0.01 * k) for weight in BINARY]))
            for k in range(count)}
    if change:
        change(table, trim)
    write(folder / "instances_trim", ["codes", *trim], [np.array(mismatch.CODES, dtype=float), *trim.values()])
    write(folder / "instances_comparator", ["instance", *table], [np.arange(count, dtype=float), *table.values()])
    return folder


# KNOWN ANSWER

def test_instances_read_back(tmp_path):
    found = mismatch.read(records_folder(tmp_path))
    assert len(found) == 16
    assert [instance.offset for instance in found] == pytest.approx(offsets(), abs=1e-9)
    assert found[3].weights == pytest.approx([weight * 1.03 for weight in BINARY])
    assert [instance.comparator for instance in found] == pytest.approx([value + 1e-6 for value in comparators()])
    assert found[0].common == pytest.approx(1.24)


# BAD RECORDS

def test_a_failed_operating_point_fails(tmp_path):
    def unsolved(table, trim):
        trim["ifd_5"][3] = mismatch.UNSOLVED
    with pytest.raises(mismatch.MismatchError, match="ifd_5"):
        mismatch.read(records_folder(tmp_path, unsolved))


def test_an_undecided_trial_fails(tmp_path):
    def undecided(table, trim):
        table["undecided"][9] = 1
    with pytest.raises(mismatch.MismatchError, match="instance 9"):
        mismatch.read(records_folder(tmp_path, undecided))


def test_a_changed_draw_between_the_phases_fails(tmp_path):
    def moved(table, trim):
        table["start"][2] += 50e-6
    with pytest.raises(mismatch.MismatchError, match="draw changed"):
        mismatch.read(records_folder(tmp_path, moved))


def test_a_changed_draw_inside_the_codes_fails(tmp_path):
    def moved(table, trim):
        trim["ifd_4"][-1] += 50e-6
    with pytest.raises(ValueError, match="draw changed"):
        mismatch.read(records_folder(tmp_path, moved))


def test_pins_away_from_the_flip_point_fail(tmp_path):
    def away(table, trim):
        table["pins"][11] += 2 * mismatch.EDGE
    with pytest.raises(mismatch.MismatchError, match="instance 11"):
        mismatch.read(records_folder(tmp_path, away))


def test_an_offset_at_the_end_of_the_search_fails(tmp_path):
    def railed(table, trim):
        table["found"][0] = mismatch.SPAN - mismatch.EDGE / 2
        table["pins"][0] = table["found"][0]
    with pytest.raises(mismatch.MismatchError, match="outside"):
        mismatch.read(records_folder(tmp_path, railed))


def test_a_missing_instance_fails(tmp_path):
    records_folder(tmp_path)
    lines = (tmp_path / "instances_comparator").read_text().splitlines()
    (tmp_path / "instances_comparator").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(mismatch.MismatchError, match="15 instances"):
        mismatch.read(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    records_folder(tmp_path)
    (tmp_path / "instances_comparator").write_text((CASES / "instances_comparator_garbled.dat").read_text())
    with pytest.raises(records.RecordError, match="non-numeric"):
        mismatch.read(tmp_path)


def test_a_missing_record_fails(tmp_path):
    records_folder(tmp_path)
    (tmp_path / "instances_trim").unlink()
    with pytest.raises(records.RecordError, match="cannot read"):
        mismatch.read(tmp_path)


# DECKS

def test_instance_deck_holds_one_mixer_without_multipliers(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    includes = [tmp_path / "header.spice", tmp_path / "cells.spice"]
    for path in includes:
        path.write_text("* stand-in\n")
    deck = decks.compose(mismatch.INSTANCE, tmp_path, includes, {"unsolved": mismatch.UNSOLVED}, name="deck.sp")
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[1:3] == [f".include {path}" for path in includes]
    assert len(re.findall(r"^xdut .* mixer$", text, re.M)) == 1
    assert not re.search(r"\bm\s*=", text)
    assert "mixer_core.spice" not in text and ".subckt mixer " in text
    assert "\nset unsolved = 99.0\n" in text
    codes = [int(code) for code in re.findall(r"^let codes\[\d\] = (\d+)$", text, re.M)]
    assert codes == list(mismatch.CODES)


def test_comparator_deck_repeats_the_comparator(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    includes = [tmp_path / "header.spice", tmp_path / "cells.spice"]
    for path in includes:
        path.write_text("* stand-in\n")
    deck = decks.compose(mismatch.COMPARATORS, tmp_path, includes,
                         {"common": 1.2, "side": 400.0, "trials": mismatch.TRIALS, "span": mismatch.SPAN,
                          "unsolved": mismatch.UNSOLVED}, name="deck.sp")
    text = deck.read_text()
    instances = re.findall(r"^x(\d+) common clock_in vdd probe$", text, re.M)
    assert sorted(map(int, instances)) == list(range(mismatch.INSTANCES))
    assert f"\nset instances = {mismatch.INSTANCES}\n" in text
    assert len(re.findall(r"^save x\d+\.if_p x\d+\.if_n x\d+\.comp$", text, re.M)) == mismatch.INSTANCES
    assert ".param side = 400.0" in text and ".param common = 1.2" in text
    assert f"\nset trials = {mismatch.TRIALS}\n" in text
    assert not re.search(r"\bm\s*=", text)


# SEEDS

HEADER = "* tt sample 2\n.param MC_MM_SWITCH=1\n.option seed=2 \n.temp 27\n"


def test_first_instance_keeps_the_sample_seed():
    assert ".option seed=2" in mismatch.seeded(HEADER, 0)


def test_later_instances_move_the_seed_on():
    assert ".option seed=3002" in mismatch.seeded(HEADER, 3)
    assert mismatch.seeded(HEADER, 3).count("seed=") == 1
    assert "MC_MM_SWITCH=1" in mismatch.seeded(HEADER, 3)


def test_a_header_without_one_seed_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded("* no seed\n.temp 27\n", 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded(HEADER + ".option seed=5\n", 1)


# WRITTEN RECORDS

def test_written_records_read_back(tmp_path):
    codes = np.array(mismatch.CODES, dtype=float)
    count = mismatch.INSTANCES
    levels = [np.array(levels_of(k)) for k in range(count)]
    table = {"start": np.array(offsets()), "slope": np.full(count, 620.0), "common": np.full(count, 1.24),
             "found": np.array(comparators()), "pins": np.array(comparators()), "undecided": np.zeros(count)}
    mismatch.write_records(tmp_path, codes, levels, table)
    found = mismatch.read(tmp_path)
    assert [instance.offset for instance in found] == pytest.approx(offsets(), abs=1e-9)
    assert [instance.comparator for instance in found] == pytest.approx(comparators())


def levels_of(k):
    return levels(offsets()[k], [weight * (1 + 0.01 * k) for weight in BINARY])
