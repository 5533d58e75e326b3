import cmath
import math

import numpy as np
import pytest

from kettlemixer import image, records

PORT = 4.4721e-3           # differential tone at a matched port, -40 dBm
GAIN = 4.0


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def cosine(time, phasor, frequency):
    return abs(phasor) * np.cos(2 * np.pi * frequency * time + cmath.phase(phasor))


def mixer_records(path, imbalance_db=0.0, error_deg=0.0, q_leads=True, stop=262.4e-9, offset=(0.02, -0.01), drift=0.0):
    """Records of both runs of a mixer whose Q path has a gain ratio and phase error.

    The Q phasor is a e^(j(90 + t)) times I's at 900 MHz and a e^(-j(90 + t)) at 810 MHz,
    mirrored when I leads. The tones start at arbitrary phases in each run.
    """
    time = np.arange(0, int(round((stop - 215e-9) / 10e-12)) + 1) * 10e-12 + 215e-9
    ratio = 10 ** (imbalance_db / 20)
    turn = math.radians(90 + error_deg) * (1 if q_leads else -1)
    for frequency, name, phase, sign in ((900e6, "image_900", 0.4, 1), (810e6, "image_810", -1.3, -1)):
        port = PORT * cmath.exp(1j * phase)
        output_i = GAIN * port * cmath.exp(0.7j)
        output_q = output_i * ratio * cmath.exp(1j * sign * turn)
        columns = [time, cosine(time, port, frequency),
                   offset[0] + cosine(time, output_i, image.IF),
                   offset[1] + drift * (time - 215e-9) + cosine(time, output_q, image.IF)]
        write(path / name, ["time", "rf", "ifi", "ifq"], columns)


def figures(path, capsys):
    image.report(str(path))
    return records.printed(capsys.readouterr().out)


# KNOWN CASES

def test_half_a_decibel_and_two_degrees(tmp_path, capsys):
    mixer_records(tmp_path, 0.5, 2.0)
    found = figures(tmp_path, capsys)
    assert found["image_rejection_db"] == pytest.approx(29.46, abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(0.5, abs=1e-3)
    assert found["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)


def test_formula_of_the_same_case():
    assert image.predicted_rejection_db(0.5, 2.0) == pytest.approx(29.46, abs=0.01)


def test_exact_quadrature_rejects_deeply(tmp_path, capsys):
    mixer_records(tmp_path)
    found = figures(tmp_path, capsys)
    assert found["image_rejection_db"] > 80
    assert abs(found["gain_imbalance_db"]) < 1e-4
    assert abs(found["phase_error_deg"]) < 1e-3


# SIGNS

def test_i_leading_and_q_leading_give_opposite_phase_errors(tmp_path, capsys):
    leading = tmp_path / "q_leads"
    lagging = tmp_path / "i_leads"
    leading.mkdir()
    lagging.mkdir()
    mixer_records(leading, 0.0, 2.0, q_leads=True)
    mixer_records(lagging, 0.0, 2.0, q_leads=False)
    first = figures(leading, capsys)
    second = figures(lagging, capsys)
    assert first["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert second["phase_error_deg"] == pytest.approx(-2.0, abs=1e-3)
    assert first["image_rejection_db"] > 30
    assert second["image_rejection_db"] == pytest.approx(-first["image_rejection_db"], abs=1e-3)


def test_swapped_quadrature_reads_the_image(tmp_path, capsys):
    mixer_records(tmp_path, 0.5, 2.0, q_leads=False)
    found = figures(tmp_path, capsys)
    assert found["image_rejection_db"] == pytest.approx(-29.46, abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(0.5, abs=1e-3)


def test_sign_follows_the_wanted_run(tmp_path, capsys):
    mixer_records(tmp_path, q_leads=False)
    figures(tmp_path, capsys)
    wanted = image.measure(image.read_run(str(tmp_path), "image_900"), image.WANTED, image.IMAGE)
    assert image.quadrature_sign(wanted.i, wanted.q) == -1


@pytest.mark.parametrize("q_leads", [True, False])
def test_unequal_paths_in_both_orders(tmp_path, capsys, q_leads):
    larger_q = tmp_path / "larger_q"
    larger_i = tmp_path / "larger_i"
    larger_q.mkdir()
    larger_i.mkdir()
    mixer_records(larger_q, 0.3, 1.0, q_leads)
    mixer_records(larger_i, -0.3, 1.0, q_leads)
    first = figures(larger_q, capsys)
    second = figures(larger_i, capsys)
    assert first["gain_imbalance_db"] == pytest.approx(0.3, abs=1e-3)
    assert second["gain_imbalance_db"] == pytest.approx(-0.3, abs=1e-3)
    assert first["image_rejection_db"] == pytest.approx(second["image_rejection_db"], abs=1e-3)


# FAILURES

def run_post(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    status = image.main([])
    return status, capsys.readouterr()


def test_good_records_pass_through_main(tmp_path, monkeypatch, capsys):
    mixer_records(tmp_path, 0.5, 2.0)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "image_rejection_db = 29.459" in output.out


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    mixer_records(tmp_path)
    (tmp_path / "image_810").unlink()
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "image_810" in output.err
    assert " = " not in output.out


def test_empty_record_fails(tmp_path, monkeypatch, capsys):
    mixer_records(tmp_path)
    (tmp_path / "image_900").write_text("")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "empty" in output.err


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    mixer_records(tmp_path)
    lines = (tmp_path / "image_810").read_text().splitlines()
    lines[2000] = lines[2000][:30] + "x" + lines[2000][31:]
    (tmp_path / "image_810").write_text("\n".join(lines) + "\n")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "image_810:2001" in output.err


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    mixer_records(tmp_path, stop=255e-9)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "not coherent" in output.err


def test_coarse_record_fails(tmp_path, monkeypatch, capsys):
    mixer_records(tmp_path)
    lines = (tmp_path / "image_900").read_text().splitlines()
    (tmp_path / "image_900").write_text("\n".join(lines[:1] + lines[1::5]) + "\n")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "step" in output.err


def test_drifting_output_fails(tmp_path, capsys):
    mixer_records(tmp_path, drift=20e-6 / 1e-9)
    with pytest.raises(image.BenchError, match="not settled"):
        image.report(str(tmp_path))


def test_quiet_q_path_cannot_fix_the_sign(tmp_path, capsys):
    mixer_records(tmp_path, imbalance_db=-80.0)
    with pytest.raises(image.BenchError, match="sign"):
        image.report(str(tmp_path))


def test_same_tone_in_both_runs_fails(tmp_path, capsys):
    mixer_records(tmp_path)
    (tmp_path / "image_810").write_text((tmp_path / "image_900").read_text())
    with pytest.raises(image.BenchError, match="810 MHz tone"):
        image.report(str(tmp_path))
