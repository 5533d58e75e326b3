from pathlib import Path

import pytest

from kettlemixer import trim

CASES = Path(__file__).parent / "cases"

# Codes in the order the trim deck solves them
CODES = [32, 33, 34, 36, 40, 48, 0, 32]


def levels(offset, weights, codes=CODES):
    """Differential IF at each code for an ideal superposition of the groups."""
    found = []
    for code in codes:
        shift = sum(weight * (((code >> bit) & 1) - ((32 >> bit) & 1)) for bit, weight in enumerate(weights))
        found.append(offset - shift)
    return found


def write(folder, codes, values, scale="codes"):
    with open(folder / "trim", "w") as handle:
        handle.write(f" {scale:<15} ifd\n")
        for code, value in zip(codes, values):
            handle.write(f" {code: .8e} {value: .8e}\n")
    return str(folder)


IDEAL = [1e-3 * 2 ** bit for bit in range(6)]


# KNOWN ANSWERS

def test_ideal_binary_dac(tmp_path):
    found = trim.figures(write(tmp_path, CODES, levels(4e-3, IDEAL)))
    assert found["offset_mv"] == pytest.approx(4.0)
    assert found["lsb_mv"] == pytest.approx(1.0)
    assert found["carry_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["headroom_mv"] == pytest.approx(27.0)


def test_levels_follow_the_code_sense():
    # Raising the code lowers v(if_p) - v(if_n): code 0 is highest, 48 below 32
    values = dict(zip(CODES, levels(0.0, IDEAL)))
    assert values[0] == pytest.approx(32e-3)
    assert values[48] == pytest.approx(-16e-3)


def test_step_of_a_two_millivolt_dac(tmp_path):
    found = trim.figures(write(tmp_path, CODES, levels(0.0, [2 * weight for weight in IDEAL])))
    assert found["lsb_mv"] == pytest.approx(2.0)
    assert found["headroom_mv"] == pytest.approx(62.0)


def test_mid_scale_carry(tmp_path):
    # Bit 5 at 33 steps of the others: the 31 to 32 carry is 2 steps, and 64 / 63 the mean step
    weights = IDEAL[:5] + [33e-3]
    found = trim.figures(write(tmp_path, CODES, levels(0.0, weights)))
    step = 64e-3 / 63
    assert found["lsb_mv"] == pytest.approx(1e3 * step)
    assert found["carry_error_lsb"] == pytest.approx((33e-3 - 31e-3) / step - 1)


# WORST OF SEVERAL, BOTH ORDERS

def test_worst_carry_is_the_largest_magnitude_in_either_order():
    assert trim.worst([0.1, -0.4, 0.3]) == -0.4
    assert trim.worst([0.4, -0.1, -0.3]) == 0.4
    assert trim.worst([-0.3, 0.1, 0.4]) == 0.4


def test_carry_error_reports_a_short_or_a_long_carry_as_positive(tmp_path):
    short = trim.figures(write(tmp_path, CODES, levels(0.0, IDEAL[:5] + [31.5e-3])))
    assert short["carry_error_lsb"] == pytest.approx(1 - 0.5 / (62.5 / 63))
    long = trim.figures(write(tmp_path, CODES, levels(0.0, IDEAL[:5] + [32.6e-3])))
    assert long["carry_error_lsb"] == pytest.approx(1.6 / (63.6 / 63) - 1)


def test_carry_error_finds_the_worst_carry_low_or_high(tmp_path):
    # A long bit 0 shortens the carry into bit 1, and a long bit 5 lengthens its own carry
    low = trim.figures(write(tmp_path, CODES, levels(0.0, [1.3e-3] + IDEAL[1:5] + [32.2e-3])))
    assert low["carry_error_lsb"] == pytest.approx(1 - 0.7 / (63.5 / 63))
    high = trim.figures(write(tmp_path, CODES, levels(0.0, [1.05e-3] + IDEAL[1:5] + [32.7e-3])))
    assert high["carry_error_lsb"] == pytest.approx(1.65 / (63.75 / 63) - 1)


def test_headroom_takes_the_nearer_end_on_either_side(tmp_path):
    # Code 0 lifts the balance offset by 32 mV and code 63 lowers it by 31 mV, so offsets
    # from -32 mV to +31 mV can be cancelled.
    high = trim.figures(write(tmp_path, CODES, levels(25e-3, IDEAL)))
    assert high["headroom_mv"] == pytest.approx(6.0)
    low = trim.figures(write(tmp_path, CODES, levels(-27e-3, IDEAL)))
    assert low["headroom_mv"] == pytest.approx(5.0)


def test_offset_outside_the_range_gives_negative_headroom(tmp_path):
    found = trim.figures(write(tmp_path, CODES, levels(-40e-3, IDEAL)))
    assert found["headroom_mv"] == pytest.approx(-8.0)


# BAD INPUT

def test_swapped_sense_fails(tmp_path):
    swapped = [-value for value in levels(0.0, IDEAL)]
    with pytest.raises(trim.TrimError, match="raised"):
        trim.figures(write(tmp_path, CODES, swapped))


def test_missing_code_fails(tmp_path):
    codes = [code for code in CODES if code != 36]
    with pytest.raises(trim.TrimError, match="36"):
        trim.figures(write(tmp_path, codes, levels(0.0, IDEAL, codes)))


def test_changed_draw_fails(tmp_path):
    values = levels(0.0, IDEAL)
    values[-1] += 0.1e-3
    with pytest.raises(trim.TrimError, match="draw changed"):
        trim.figures(write(tmp_path, CODES, values))


def test_single_solution_at_balance_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="only once"):
        trim.figures(write(tmp_path, CODES[:-1], levels(0.0, IDEAL)[:-1]))


def test_wrong_scale_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="scale"):
        trim.figures(write(tmp_path, CODES, levels(0.0, IDEAL), scale="time"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        trim.figures(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    (tmp_path / "trim").write_text((CASES / "trim_garbled.dat").read_text())
    with pytest.raises(ValueError, match="non-numeric"):
        trim.figures(str(tmp_path))


def test_main_exits_non_zero_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main([]) == 1
    assert "error" in capsys.readouterr().err


# QUADRATURE MIXER

def write_iq(folder, codes, in_phase, quadrature, names=("ifi", "ifq")):
    with open(folder / "trim_iq", "w") as handle:
        handle.write(f" {'codes':<15} {names[0]:<15} {names[1]}\n")
        for code, first, second in zip(codes, in_phase, quadrature):
            handle.write(f" {code: .8e} {first: .8e} {second: .8e}\n")
    return str(folder)


def test_each_path_is_read_on_its_own(tmp_path):
    wide = [1.2 * weight for weight in IDEAL]
    found = trim.figures(write_iq(tmp_path, CODES, levels(4e-3, IDEAL), levels(-2e-3, wide)), "mixer_iq")
    assert found["offset_i_mv"] == pytest.approx(4.0)
    assert found["offset_q_mv"] == pytest.approx(-2.0)
    assert found["lsb_i_mv"] == pytest.approx(1.0)
    assert found["lsb_q_mv"] == pytest.approx(1.2)
    assert found["headroom_i_mv"] == pytest.approx(27.0)
    assert found["headroom_q_mv"] == pytest.approx(36.4)


def test_quadrature_record_without_the_q_path_fails(tmp_path):
    folder = write_iq(tmp_path, CODES, levels(0.0, IDEAL), levels(0.0, IDEAL), names=("ifi", "ifd"))
    with pytest.raises(ValueError, match="ifq"):
        trim.figures(folder, "mixer_iq")


def test_unknown_top_is_refused(capsys):
    assert trim.main(["nokit"]) == 2
    assert "usage" in capsys.readouterr().err
