import math

import numpy as np
import pytest

from kettlemixer import post, records


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


# CROSSINGS

def test_rising_finds_only_upward_crossings_after_a_time():
    time = np.linspace(0, 4e-9, 4001)
    square = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.8)
    edges = post.rising(time, square, 0.9, 0.2e-9)
    assert len(edges) == 4
    assert edges[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert post.rising(time, square, 0.9, 1.6e-9)[0] == pytest.approx(2.5e-9, abs=2e-12)


def test_rising_interpolates_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    ramp = np.array([0.0, 0.0, 2.0])
    assert post.rising(time, ramp, 0.5, -1) == [pytest.approx(1.25)]


# STARTUP

def startup_record(path, gain=3.0, muted=0.01, before=-8e-3, after=1e-3, release=615e-9, done=1105.3e-9, stop=1300e-9):
    time = np.arange(0, stop, 5e-12)
    rf_amplitude = 4.472e-3
    muted_until = done
    rf = rf_amplitude * np.cos(2 * np.pi * post.RF * time)
    if_amplitude = np.where(time < muted_until, muted * gain, gain) * rf_amplitude
    offset = np.where(time < done, before, after)
    ifd = offset + if_amplitude * np.cos(2 * np.pi * post.IF * time)
    clock = np.where(((time - 5e-9) % 50e-9) < 25e-9, 1.8, 0.0) * (time >= 5e-9)
    reset = np.where((time < 0.5e-9) | (time >= release), 1.8, 0.0)
    ready = np.where(time >= done, 1.8, 0.0)
    write(path / "startup", ["time", "rf", "ifd", "clk", "rst", "ready"], [time, rf, ifd, clock, reset, ready])
    (path / "balance.log").write_text(BALANCE_LOG)


BALANCE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
"""


def figures(capsys):
    return records.printed(capsys.readouterr().out)


def test_startup_figures_of_a_known_record(tmp_path, capsys):
    startup_record(tmp_path)
    post.startup(str(tmp_path))
    found = figures(capsys)
    assert found["cycles"] == 10
    assert found["offset_before_mv"] == pytest.approx(-8.0, abs=0.01)
    assert found["offset_after_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert found["mute_db"] == pytest.approx(40.0, abs=0.01)


def test_startup_swapped_offsets_keep_their_signs(tmp_path, capsys):
    startup_record(tmp_path, before=3e-3, after=-5e-3)
    post.startup(str(tmp_path))
    found = figures(capsys)
    assert found["offset_before_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["offset_after_mv"] == pytest.approx(-5.0, abs=0.01)


def test_startup_counts_a_longer_search(tmp_path, capsys):
    startup_record(tmp_path, done=1205.3e-9)
    post.startup(str(tmp_path))
    assert figures(capsys)["cycles"] == 12


def test_startup_fails_when_done_never_rises(tmp_path):
    startup_record(tmp_path, done=2e-6)
    with pytest.raises(post.BenchError, match="done never rose"):
        post.startup(str(tmp_path))


def test_startup_fails_when_the_balance_point_fell_back_to_a_transient_op(tmp_path):
    startup_record(tmp_path)
    (tmp_path / "balance.log").write_text("Transient op started\n" + BALANCE_LOG)
    with pytest.raises(post.BenchError, match="transient op"):
        post.startup(str(tmp_path))


def test_startup_fails_on_an_error_in_the_balance_log(tmp_path):
    startup_record(tmp_path)
    (tmp_path / "balance.log").write_text(BALANCE_LOG + "Error: no convergence in the operating point\n")
    with pytest.raises(post.BenchError, match="no convergence"):
        post.startup(str(tmp_path))


def test_startup_fails_on_a_missing_record(tmp_path):
    (tmp_path / "balance.log").write_text(BALANCE_LOG)
    with pytest.raises(ValueError):
        post.startup(str(tmp_path))


def test_startup_fails_on_a_missing_log(tmp_path):
    startup_record(tmp_path)
    (tmp_path / "balance.log").unlink()
    with pytest.raises(post.BenchError, match="balance operating point"):
        post.startup(str(tmp_path))


# CONVERSION

def level_steps(*gain_tracks):
    """Time, open-circuit envelope a side and a linear gain track for each list of five gains (dB)."""
    step = post.STEP_SETTLE + post.RECORD
    stop = post.FIRST_SETTLE + post.LEVELS * step + 0.1e-9
    time = np.arange(0, stop, 5e-12)
    levels = [-40, -20, -14, -10, -6]
    envelope = np.empty_like(time)
    gains = [np.empty_like(time) for _ in gain_tracks]
    for index in range(post.LEVELS):
        begin = 0 if index == 0 else post.FIRST_SETTLE + index * step
        chosen = time >= begin
        envelope[chosen] = math.sqrt(8 * post.SOURCE * 1e-3 * 10 ** (levels[index] / 10)) / 2
        for gain, track in zip(gains, gain_tracks):
            gain[chosen] = 10 ** (track[index] / 20)
    return time, envelope, gains


def conversion_record(path, gains_db):
    time, envelope, [gain] = level_steps(gains_db)
    port = envelope * np.sin(2 * np.pi * post.RF * time)
    output = gain * envelope * np.sin(2 * np.pi * post.IF * time)
    write(path / "conversion", ["time", "rf", "ifd", "level"], [time, port, output, envelope])


def test_conversion_gain_and_compression_of_a_known_record(tmp_path, capsys):
    conversion_record(tmp_path, [10.0, 9.9, 9.5, 8.5, 6.0])
    post.conversion(str(tmp_path))
    found = figures(capsys)
    assert found["cg_db"] == pytest.approx(10.0, abs=0.01)
    assert found["p1db_dbm"] == pytest.approx(-14 + 4 * 0.5 / 1.0, abs=0.05)


def test_conversion_flags_a_lower_bound(tmp_path, capsys):
    conversion_record(tmp_path, [10.0, 10.0, 10.0, 9.8, 9.5])
    post.conversion(str(tmp_path))
    output = capsys.readouterr().out
    assert "lower bound" in output
    assert "p1db_dbm = -6" in output


def test_startup_fails_when_the_muted_record_overlaps_the_first_trial(tmp_path, monkeypatch):
    startup_record(tmp_path)
    monkeypatch.setattr(post, "AFTER_RELEASE", 180e-9)
    with pytest.raises(post.BenchError, match="first trial"):
        post.startup(str(tmp_path))


# GAIN

def gain_record(path, gain_db, stop=62.3e-9):
    time = np.arange(0, stop, 10e-12)
    port = 8.9442e-3 * np.sin(2 * np.pi * post.RF * time)
    output = 8.9442e-3 * 10 ** (gain_db / 20) * np.cos(2 * np.pi * post.IF * time + 0.3) + 1.5e-3
    write(path / "gain", ["time", "rf", "ifd"], [time, port, output])


def test_gain_of_a_known_record(tmp_path, capsys):
    gain_record(tmp_path, 12.0)
    post.gain(str(tmp_path))
    assert figures(capsys)["cg_db"] == pytest.approx(12.0, abs=0.01)


def test_gain_of_a_record_that_ends_before_its_record_fails(tmp_path):
    gain_record(tmp_path, 12.0, stop=55e-9)
    with pytest.raises(ValueError, match="leaves the record"):
        post.gain(str(tmp_path))


def test_gain_of_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        post.gain(str(tmp_path))


# QUADRATURE MIXER

def conversion_iq_record(path, gains_i_db, gains_q_db, vds=0.3, dip=0.1, vds_names=8):
    time, envelope, [gain_i, gain_q] = level_steps(gains_i_db, gains_q_db)
    port = envelope * np.sin(2 * np.pi * post.RF * time)
    in_phase = gain_i * envelope * np.sin(2 * np.pi * post.IF * time)
    quadrature = gain_q * envelope * np.cos(2 * np.pi * post.IF * time)
    names = ["time", "rf", "ifi", "ifq", "level"]
    columns = [time, port, in_phase, quadrature, envelope]
    for index in range(vds_names):
        names.append(f"vds_{index}")
        columns.append(vds + index * 0.01 - dip * (index == 5) * (np.sin(2 * np.pi * post.LO * time) > 0.99))
    write(path / "conversion_iq", names, columns)


def test_conversion_iq_reads_each_path_and_the_smallest_vds(tmp_path, capsys):
    conversion_iq_record(tmp_path, [10.0, 9.9, 9.5, 8.5, 6.0], [9.0, 9.0, 8.9, 8.6, 7.9])
    post.conversion_iq(str(tmp_path))
    found = figures(capsys)
    assert found["cg_i_db"] == pytest.approx(10.0, abs=0.01)
    assert found["cg_q_db"] == pytest.approx(9.0, abs=0.01)
    assert found["p1db_i_dbm"] == pytest.approx(-14 + 4 * 0.5 / 1.0, abs=0.05)
    assert found["p1db_q_dbm"] == pytest.approx(-10 + 4 * 0.6 / 0.7, abs=0.05)
    assert found["vds_min_mv"] == pytest.approx(250, abs=0.5)


def test_conversion_iq_fails_without_every_quad_device(tmp_path):
    conversion_iq_record(tmp_path, [10.0] * 5, [10.0] * 5, vds_names=7)
    with pytest.raises(post.BenchError, match="eight"):
        post.conversion_iq(str(tmp_path))


def startup_iq_record(path, after_i=1e-3, after_q=-2e-3, release=615e-9, done=1105.3e-9, stop=1300e-9):
    time = np.arange(0, stop, 5e-12)
    rf_amplitude = 4.472e-3
    rf = rf_amplitude * np.cos(2 * np.pi * post.RF * time)
    level = np.where(time < done, 0.01, 1.0) * rf_amplitude
    in_phase = np.where(time < done, -8e-3, after_i) + 3.0 * level * np.cos(2 * np.pi * post.IF * time)
    quadrature = np.where(time < done, 5e-3, after_q) + 2.0 * level * np.sin(2 * np.pi * post.IF * time)
    clock = np.where(((time - 5e-9) % 50e-9) < 25e-9, 1.8, 0.0) * (time >= 5e-9)
    reset = np.where((time < 0.5e-9) | (time >= release), 1.8, 0.0)
    ready = np.where(time >= done, 1.8, 0.0)
    write(path / "startup_iq", ["time", "rf", "ifi", "ifq", "clk", "rst", "ready"],
          [time, rf, in_phase, quadrature, clock, reset, ready])
    (path / "balance.log").write_text(BALANCE_LOG)


def test_startup_iq_reads_both_paths(tmp_path, capsys):
    startup_iq_record(tmp_path)
    post.startup_iq(str(tmp_path))
    found = figures(capsys)
    assert found["cycles"] == 10
    assert found["offset_before_i_mv"] == pytest.approx(-8.0, abs=0.01)
    assert found["offset_before_q_mv"] == pytest.approx(5.0, abs=0.01)
    assert found["offset_after_i_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["offset_after_q_mv"] == pytest.approx(-2.0, abs=0.01)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert found["mute_i_db"] == pytest.approx(40.0, abs=0.01)
    assert found["mute_q_db"] == pytest.approx(40.0, abs=0.01)


def test_startup_iq_fails_without_the_q_record(tmp_path):
    startup_iq_record(tmp_path)
    text = (tmp_path / "startup_iq").read_text().replace(" ifq ", " ifd ")
    (tmp_path / "startup_iq").write_text(text)
    with pytest.raises(ValueError, match="ifq"):
        post.startup_iq(str(tmp_path))
