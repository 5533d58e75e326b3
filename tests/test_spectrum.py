
import numpy as np
import pytest

from kettlemixer.records import read_wrdata
from kettlemixer.spectrum import dbm, resample, tone
from ngspice_run import run_deck

IF_PERIOD = 1 / 45e6


def uneven_time(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(2e-12, 15e-12, size=int(stop / 2e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# TONES

def test_mixer_tones_on_uneven_grid():
    time = uneven_time(50e-9)
    values = (0.3 + cosine(time, 0.2, 900e6, 0.7) + cosine(time, 0.05, 855e6, -1.1)
              + cosine(time, 0.01, 45e6, 2.0))
    start = 50e-9 - IF_PERIOD

    rf = tone(time, values, 900e6, start, IF_PERIOD)
    lo = tone(time, values, 855e6, start, IF_PERIOD)
    intermediate = tone(time, values, 45e6, start, IF_PERIOD)

    assert abs(rf.amplitude - 0.2 * np.exp(0.7j)) < 1e-3
    assert abs(lo.amplitude - 0.05 * np.exp(-1.1j)) < 1e-3
    assert abs(intermediate.amplitude - 0.01 * np.exp(2.0j)) < 1e-4
    assert rf.dc == pytest.approx(0.3, abs=1e-4)
    assert lo.dc == rf.dc


def test_sign_flips_phase():
    time = uneven_time(30e-9)
    positive = tone(time, cosine(time, 0.2, 900e6, 0.4), 900e6, 5e-9, IF_PERIOD).amplitude
    negative = tone(time, -cosine(time, 0.2, 900e6, 0.4), 900e6, 5e-9, IF_PERIOD).amplitude
    assert abs(positive) == pytest.approx(0.2, rel=1e-3)
    assert abs(negative) == pytest.approx(0.2, rel=1e-3)
    assert abs(np.angle(negative / positive)) == pytest.approx(np.pi, abs=1e-3)


def test_sine_is_minus_j():
    time = uneven_time(30e-9)
    values = 0.5 * np.sin(2 * np.pi * 45e6 * time)
    result = tone(time, values, 45e6, 3e-9, IF_PERIOD)
    assert abs(result.amplitude - (-0.5j)) < 1e-4
    assert abs(result.dc) < 1e-5


def test_close_tones_in_long_record():
    time = uneven_time(260e-9)
    values = cosine(time, 0.1, 900e6) + cosine(time, 0.03, 905e6, 1.0) + cosine(time, 0.6, 855e6)
    start = 50e-9
    first = tone(time, values, 900e6, start, 200e-9)
    second = tone(time, values, 905e6, start, 200e-9)
    assert abs(first.amplitude - 0.1) < 2e-4
    assert abs(second.amplitude - 0.03 * np.exp(1.0j)) < 2e-4


@pytest.mark.parametrize("start, amplitude", [(5e-9, 0.1), (30e-9, 0.3), (35e-9, 0.3)])
def test_window_follows_start(start, amplitude):
    time = uneven_time(60e-9)
    envelope = np.where(time < 30e-9, 0.1, 0.3)
    result = tone(time, envelope * cosine(time, 1.0, 900e6), 900e6, start, IF_PERIOD)
    assert abs(result.amplitude) == pytest.approx(amplitude, rel=2e-3)


def test_resample_grid():
    grid, samples = resample([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 0.5, 2.0, points=4)
    np.testing.assert_allclose(grid, [0.5, 1.0, 1.5, 2.0])
    np.testing.assert_allclose(samples, [1.0, 2.0, 1.5, 1.0])


def test_ngspice_sine_source(tmp_path):
    deck = (
        "sine source tone\n"
        "v1 a 0 sin(0.2 0.5 900meg)\n"
        "r1 a 0 1k\n"
        ".control\nset num_threads=1\ntran 2p 30n\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"wrdata {tmp_path}/sine.dat v(a)\n"
        ".endc\n.end\n")
    run_deck(tmp_path, deck, "sine.sp")
    records = read_wrdata(tmp_path / "sine.dat")
    result = tone(records["time"], records["v(a)"], 900e6, 30e-9 - IF_PERIOD, IF_PERIOD)
    assert abs(result.amplitude - (-0.5j)) < 1e-3
    assert result.dc == pytest.approx(0.2, abs=1e-4)


# POWER

def test_dbm():
    assert dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm(np.sqrt(0.1), 50.0) == pytest.approx(0.0, abs=1e-9)
    assert dbm(-0.2j, 100.0) == pytest.approx(10 * np.log10(0.04 / 200 / 1e-3), abs=1e-9)
    assert dbm(0.0, 50.0) == -np.inf


@pytest.mark.parametrize("amplitude, resistance", [(1.0, 0.0), (1.0, -50.0), (np.nan, 50.0), (1.0, np.nan)])
def test_dbm_rejects(amplitude, resistance):
    with pytest.raises(ValueError):
        dbm(amplitude, resistance)


# BAD INPUT

@pytest.fixture
def record():
    time = uneven_time(30e-9)
    return time, cosine(time, 0.2, 900e6)


def test_incoherent_frequency(record):
    with pytest.raises(ValueError, match="whole number"):
        tone(*record, 900.1e6, 5e-9, IF_PERIOD)


@pytest.mark.parametrize("start", [-1e-9, 30e-9 - IF_PERIOD + 1e-10])
def test_window_outside_record(record, start):
    with pytest.raises(ValueError, match="leaves the record"):
        tone(*record, 900e6, start, IF_PERIOD)


def test_above_nyquist(record):
    with pytest.raises(ValueError, match="half the sample rate"):
        tone(*record, 900e6, 5e-9, IF_PERIOD, points=32)


def test_nan_sample(record):
    time, values = record
    values = values.copy()
    values[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tone(time, values, 900e6, 5e-9, IF_PERIOD)


def test_time_not_monotonic(record):
    time, values = record
    time = time.copy()
    time[[200, 201]] = time[[201, 200]]
    with pytest.raises(ValueError, match="monotonic"):
        tone(time, values, 900e6, 5e-9, IF_PERIOD)


def test_length_mismatch(record):
    time, values = record
    with pytest.raises(ValueError, match="equal length"):
        tone(time, values[:-1], 900e6, 5e-9, IF_PERIOD)


def test_complex_record(record):
    time, values = record
    with pytest.raises(ValueError, match="real"):
        tone(time, values + 0j, 900e6, 5e-9, IF_PERIOD)


@pytest.mark.parametrize("frequency", [0.0, -900e6])
def test_frequency_not_positive(record, frequency):
    with pytest.raises(ValueError, match="positive"):
        tone(*record, frequency, 5e-9, IF_PERIOD)
