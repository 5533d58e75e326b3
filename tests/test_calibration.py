import math
from pathlib import Path

import numpy as np
import pytest

from kettlemixer import calibration, mismatch, post, records

CASES = Path(__file__).parent / "cases"
LOOP = {"gc": 12e-3, "r_if": 900.0, "c_if": 1.5e-12, "v_cm": 1.0, "mute_db": 44.0, "ripple": 0.2e-3}
BINARY = [1.4e-3 * 2 ** bit for bit in range(6)]


def instance(offset=0.0, weights=BINARY, comparator=0.0):
    return mismatch.Instance(offset, list(weights), comparator, 1.2)


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path


# SPREADS

def test_spreads_of_two_instances():
    found = calibration.spreads([instance(3e-3, comparator=-1e-3), instance(-1e-3, comparator=2e-3)])
    assert found.offset_mean == pytest.approx(1e-3)
    assert found.offset_sigma == pytest.approx(math.sqrt(8) * 1e-3)
    assert found.comparator_mean == pytest.approx(0.5e-3)
    assert found.comparator_sigma == pytest.approx(math.sqrt(4.5) * 1e-3)
    assert found.step_mean == pytest.approx(1.4e-3)
    assert found.step_sigma == 0
    assert found.shape == pytest.approx([2 ** bit for bit in range(6)])
    assert found.weight_means == pytest.approx(BINARY)
    assert found.unit_sigma == 0


def test_a_common_scale_goes_to_the_step_and_not_to_the_units():
    # One instance 3% above the other in every group: the steps are 1.4 mV and 1.442 mV, so their
    # sample sigma is 0.042 mV / sqrt(2), and with each step divided out the units agree exactly.
    found = calibration.spreads([instance(weights=BINARY), instance(weights=[1.03 * w for w in BINARY])])
    assert found.step_mean == pytest.approx(1.015 * 1.4e-3)
    assert found.step_sigma == pytest.approx(0.03 * 1.4e-3 / math.sqrt(2))
    assert found.shape == pytest.approx([2 ** bit for bit in range(6)])
    assert found.unit_sigma == pytest.approx(0, abs=1e-12)


def test_unit_spread_on_a_known_scale():
    # Bit 0 moves by +/- 1% of a step and bit 1 by -/+ 1%, so the span and the step stay the same
    # in both instances. Each estimate of the unit variance is its group's sample variance
    # (2 d^2 for +/- d) over 2^j: 2e-4 for bit 0 and 1e-4 for bit 1, so the pooled unit sigma is
    # sqrt(3e-4 / 6) steps.
    high = [1.4e-3 * 1.01, 1.4e-3 * 1.99] + BINARY[2:]
    low = [1.4e-3 * 0.99, 1.4e-3 * 2.01] + BINARY[2:]
    found = calibration.spreads([instance(weights=high), instance(weights=low)])
    assert found.step_sigma == pytest.approx(0, abs=1e-12)
    assert found.step_mean == pytest.approx(1.4e-3)
    assert found.unit_sigma == pytest.approx(math.sqrt((2e-4 + 1e-4) / 6))


def test_scale_and_unit_spread_together_in_either_order():
    # The same two instances in both orders give the same split.
    scaled = [1.05 * w for w in BINARY]
    uneven = [w * (1 + 0.02 * (-1) ** bit) for bit, w in enumerate(BINARY)]
    first = calibration.spreads([instance(weights=scaled), instance(weights=uneven)])
    second = calibration.spreads([instance(weights=uneven), instance(weights=scaled)])
    assert first.step_sigma == pytest.approx(second.step_sigma)
    assert first.unit_sigma == pytest.approx(second.unit_sigma)
    assert first.step_sigma > 0 and first.unit_sigma > 0


def test_a_single_instance_gives_no_spread():
    with pytest.raises(calibration.CalibrationError, match="no spread"):
        calibration.spreads([instance()])


# DRAWS

def spreads(unit_sigma=0.02, step_sigma=0.05e-3):
    return calibration.Spreads(offset_mean=-2e-3, offset_sigma=4e-3, comparator_mean=0.3e-3, comparator_sigma=1.1e-3,
                               step_mean=1.4e-3, step_sigma=step_sigma, shape=[2 ** bit for bit in range(6)],
                               unit_sigma=unit_sigma)


def test_draws_follow_the_spreads():
    drawn = calibration.draws(spreads(), calibration.generator(1, "tt"), count=20000)
    offsets = np.array([draw.offset for draw in drawn])
    comparators = np.array([draw.comparator for draw in drawn])
    weights = np.array([draw.weights for draw in drawn])
    steps = weights.sum(axis=1) / 63
    assert offsets.mean() == pytest.approx(-2e-3, abs=0.1e-3)
    assert offsets.std() == pytest.approx(4e-3, rel=0.03)
    assert comparators.mean() == pytest.approx(0.3e-3, abs=0.03e-3)
    assert comparators.std() == pytest.approx(1.1e-3, rel=0.03)
    assert weights.mean(axis=0) == pytest.approx(BINARY, rel=0.01)



def test_draws_spread_units_and_step_apart():
    # With no common scale, every group spreads by sqrt(2^j) unit sigmas of the mean step.
    units = np.array([draw.weights for draw in calibration.draws(spreads(step_sigma=0), calibration.generator(3, "tt"),
                                                                 count=20000)])
    for bit in range(6):
        assert units[:, bit].std() == pytest.approx(math.sqrt(2 ** bit) * 0.02 * 1.4e-3, rel=0.03)

    # With no unit spread, every group moves with the step, so each draw's weights stay binary.
    scaled = np.array([draw.weights for draw in calibration.draws(spreads(unit_sigma=0), calibration.generator(3, "tt"),
                                                                  count=20000)])
    steps = scaled.sum(axis=1) / 63
    assert steps.std() == pytest.approx(0.05e-3, rel=0.03)
    assert scaled / steps[:, None] == pytest.approx(np.tile([2.0 ** bit for bit in range(6)], (20000, 1)))


def test_draws_repeat_for_a_seed_and_differ_between_corners():
    first = calibration.draws(spreads(), calibration.generator(2, "tt"), count=5)
    again = calibration.draws(spreads(), calibration.generator(2, "tt"), count=5)
    other = calibration.draws(spreads(), calibration.generator(2, "ff_hot"), count=5)
    assert [draw.offset for draw in first] == [draw.offset for draw in again]
    assert [draw.offset for draw in first] != [draw.offset for draw in other]


def test_step_is_the_span_over_63():
    draw = calibration.Draw(0.0, 0.0, BINARY)
    assert draw.step == pytest.approx(1.4e-3)


def test_a_non_positive_weight_fails():
    with pytest.raises(calibration.CalibrationError, match="not positive"):
        calibration.draws(spreads(unit_sigma=0.7), calibration.generator(1, "tt"), count=200)


# MODEL CARD

def test_card_turns_volts_into_currents_through_the_loaded_if():
    # 900 ohm in parallel with 2 kohm is 620.69 ohm
    card = calibration.model_card(calibration.Draw(6.2069e-3, -0.5e-3, BINARY), LOOP)
    assert card["i_offset"] == pytest.approx(10e-6, rel=1e-4)
    assert card["w0"] == pytest.approx(1.4e-3 / 620.6897, rel=1e-4)
    assert card["w5"] == pytest.approx(32 * 1.4e-3 / 620.6897, rel=1e-4)
    assert card["v_os"] == -0.5e-3
    assert card["c3"] == 0


def test_card_keeps_the_sign_of_the_offset():
    assert calibration.model_card(calibration.Draw(-3e-3, 0.0, BINARY), LOOP)["i_offset"] < 0


def test_draw_deck_holds_the_card_and_one_model_instance(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    card = calibration.model_card(calibration.Draw(1e-3, 0.2e-3, BINARY), LOOP)
    deck = calibration.draw_deck(tmp_path, "draw_007", card, 1.62)
    text = deck.read_text()
    assert deck.name == "draw_007.sp"
    assert text.splitlines()[0] and not text.startswith("*")
    assert text.splitlines()[1] == f".include {tmp_path / 'draw_007.card'}"
    assert text.count("\nnmixer ") == 1
    assert f"+ i_offset={card['i_offset']:.9g}" in (tmp_path / "draw_007.card").read_text()
    assert "\n.param vdd = 1.62\n" in text
    assert f"\nset stop = {calibration.STOP!r}\n" in text
    assert f"\nset start = {calibration.SAVED_FROM!r}\n" in text
    assert f"wrdata {calibration.RECORD_NAME} " in text
    assert "$ROOT" not in text and "\nasar " in text
    assert "sky130" not in text


# DRAW RECORDS

def draw_record(path, before=-6e-3, after=0.8e-3, done=1105.6e-9, stop=1200e-9, start=560e-9):
    time = np.arange(start, stop, 20e-12)
    clock = np.where(((time - 5e-9) % 50e-9) < 25e-9, 1.8, 0.0)
    reset = np.where(time >= 615e-9, 1.8, 0.0)
    ready = np.where(time >= done, 1.8, 0.0)
    ripple = 2e-3 * np.cos(2 * np.pi * 45e6 * time) + 0.2e-3 * np.cos(2 * np.pi * 855e6 * time)
    ifd = np.where(time < done, before, after) + ripple
    return write(path, ["time", "ifd", "clk", "rst", "ready"], [time, ifd, clock, reset, ready])


def test_outcome_of_a_ten_cycle_search(tmp_path):
    result = calibration.outcome(draw_record(tmp_path / "draw"))
    assert result.cycles == 10
    assert result.before == pytest.approx(-6e-3, abs=1e-6)
    assert result.residual == pytest.approx(0.8e-3, abs=1e-6)
    assert result.done == pytest.approx(1105.6e-9, abs=0.1e-9)


def test_outcome_counts_a_longer_search(tmp_path):
    result = calibration.outcome(draw_record(tmp_path / "draw", done=1255.6e-9, stop=1320e-9))
    assert result.cycles == 13


def test_outcome_without_done_fails(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="done never rose"):
        calibration.outcome(draw_record(tmp_path / "draw", done=2e-6))


def test_outcome_needs_a_settled_record_after_done(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="ends before"):
        calibration.outcome(draw_record(tmp_path / "draw", done=1160e-9, stop=1190e-9))


def test_outcome_of_a_missing_vector_fails(tmp_path):
    time = np.arange(560e-9, 1200e-9, 1e-10)
    path = write(tmp_path / "draw", ["time", "ifd", "clk", "rst"], [time, time * 0, time * 0, time * 0])
    with pytest.raises(records.RecordError, match="ready"):
        calibration.outcome(path)


def test_outcome_of_a_garbled_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="non-numeric"):
        calibration.outcome(CASES / "draw_garbled.dat")


def test_outcome_of_a_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        calibration.outcome(tmp_path / "draw")


# FIGURES

def outcomes(residuals, cycles=None, befores=None):
    cycles = cycles or [10] * len(residuals)
    befores = befores or [0.0] * len(residuals)
    return [calibration.Outcome(before, residual, count, 1.1e-6)
            for before, residual, count in zip(befores, residuals, cycles)]


def test_worst_residual_is_the_largest_magnitude_in_either_order():
    drawn = [calibration.Draw(0.0, 0.0, BINARY)] * 3
    assert calibration.summarise(drawn, outcomes([1e-3, -4e-3, 3e-3])).residual == pytest.approx(4e-3)
    assert calibration.summarise(drawn, outcomes([4e-3, -1e-3, -3e-3])).residual == pytest.approx(4e-3)
    assert calibration.summarise(drawn, outcomes([-3e-3, 1e-3, 4e-3])).residual == pytest.approx(4e-3)


def test_longest_search_and_worst_offset_before_in_either_order():
    drawn = [calibration.Draw(0.0, 0.0, BINARY)] * 2
    first = calibration.summarise(drawn, outcomes([0, 0], cycles=[10, 12], befores=[-9e-3, 5e-3]))
    second = calibration.summarise(drawn, outcomes([0, 0], cycles=[12, 10], befores=[5e-3, -9e-3]))
    for summary in (first, second):
        assert summary.cycles == 12
        assert summary.before == pytest.approx(9e-3)


def test_mean_step_over_the_draws():
    drawn = [calibration.Draw(0.0, 0.0, BINARY), calibration.Draw(0.0, 0.0, [2 * weight for weight in BINARY])]
    assert calibration.summarise(drawn, outcomes([0, 0])).step == pytest.approx(2.1e-3)


def test_missing_outcomes_fail():
    with pytest.raises(calibration.CalibrationError):
        calibration.summarise([calibration.Draw(0.0, 0.0, BINARY)] * 2, outcomes([1e-3]))


def test_main_exits_non_zero_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert calibration.main() == 1
    assert "not set" in capsys.readouterr().err


def test_record_of_the_draw_covers_a_full_budget_search():
    # The 16th rising edge after the release at 515 ns, then the settling and one record
    sixteenth = 555e-9 + 15 * 50e-9
    assert calibration.STOP == pytest.approx(sixteenth + calibration.SETTLE + post.RECORD)
    assert calibration.SAVED_FROM < calibration.MUTED_START
