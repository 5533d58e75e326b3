import math

import numpy as np
import pytest

from kettlemixer import intermod, loop, model


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


# PORT LEVELS

def test_port_amplitude_of_minus_40_dbm():
    # 4.4721 mV open circuit a side is -40 dBm, and half the open-circuit 8.944 mV reaches the terminals
    assert model.port_amplitude(-40) == pytest.approx(4.4721e-3, rel=1e-4)
    assert model.port_amplitude(-20) == pytest.approx(10 * model.port_amplitude(-40), rel=1e-9)


# TRANSCONDUCTANCE

def test_transconductance_of_a_known_record(tmp_path):
    time = np.linspace(0, 42.3e-9, 20001)
    port = 5e-3 * np.sin(2 * np.pi * 900e6 * time)
    current = 38e-6 * np.cos(2 * np.pi * 45e6 * time + 0.3) + 1e-3
    write(tmp_path / "transconductance", ["time", "rf", "current"], [time, port, current])
    assert model.transconductance(tmp_path) == pytest.approx(38e-6 / 5e-3, rel=1e-3)


def test_transconductance_needs_its_record(tmp_path):
    with pytest.raises(ValueError):
        model.transconductance(tmp_path)
    (tmp_path / "transconductance").write_text(" time rf\n 0 garbled\n")
    with pytest.raises(ValueError):
        model.transconductance(tmp_path)


# THIRD ORDER

def flat(frequency):
    return 500.0


def test_third_order_inverts_the_textbook_im3():
    amplitude = model.port_amplitude(-32)
    c3 = 0.8
    fundamental = 20 * math.log10(amplitude)
    im3 = 20 * math.log10(0.75 * c3 * amplitude ** 3)
    result = intermod.Intermod(-32, fundamental, im3, im3 - 40)
    assert model.third_order(result, flat, model.FIT_TONES) == pytest.approx(c3, rel=1e-9)


def test_third_order_takes_out_the_if_pole():
    # The weaker fundamental (60 MHz) is read through half the impedance of the stronger
    # product (30 MHz), which would double c3 without the correction.
    def pole(frequency):
        return 500.0 if frequency < 50e6 else 250.0

    amplitude = model.port_amplitude(-32)
    fundamental = 20 * math.log10(amplitude * 250)
    im3 = 20 * math.log10(0.75 * amplitude ** 3 * 500)
    result = intermod.Intermod(-32, fundamental, im3, im3 - 40)
    assert model.third_order(result, pole, model.FIT_TONES) == pytest.approx(1.0, rel=1e-9)


def test_model_iip3_of_the_fitted_coefficient():
    # i = gc (v - c3 v^3) has its intercept where v^2 = 4 / (3 c3) at the matched terminals
    c3 = 0.5
    amplitude = math.sqrt(4 / (3 * c3))
    available = (2 * amplitude) ** 2 / (8 * 100) / 1e-3
    assert 10 * math.log10(available) == pytest.approx(11.249, abs=1e-3)


# IF IMPEDANCE

def test_own_impedance_removes_the_next_stage():
    frequency = 67.5e6
    own = 1 / (1 / 800 + 2j * math.pi * frequency * 0.3e-12)
    loaded = 1 / (1 / own + 1 / 2e3 + 2j * math.pi * frequency * 1e-12)
    resistance, capacitance = loop.own_impedance(loaded, frequency)
    assert resistance == pytest.approx(800, rel=1e-9)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-9, abs=0)


def test_own_impedance_refuses_an_impossible_admittance():
    with pytest.raises(ValueError):
        loop.own_impedance(3e3 + 0j, 67.5e6)
    with pytest.raises(ValueError):
        loop.own_impedance(1 / (1 / 800 + 1 / 2e3), 67.5e6)


def test_loop_records_give_the_planted_figures(tmp_path):
    time = np.arange(0, 125e-9, 5e-12)
    muted = np.where(time < 70e-9, 1.8, 0.0)
    own = 1 / (1 / 800 + 2j * math.pi * loop.INJECTION * 0.3e-12)
    loaded = 1 / (1 / own + 1 / 2e3 + 2j * math.pi * loop.INJECTION * 1e-12)
    injected = abs(loaded) * loop.INJECTED * np.sin(2 * np.pi * loop.INJECTION * time + np.angle(loaded))
    tone = np.where(time < 70e-9, 1e-4, 2e-2) * np.cos(2 * np.pi * 45e6 * time)
    ifd = 1e-3 + injected + tone
    port = 5e-3 * np.sin(2 * np.pi * 900e6 * time)
    common = np.full_like(time, 1.2)
    comparator = 3e-5 * np.cos(2 * np.pi * 855e6 * time)
    write(tmp_path / "loop", ["time", "rf", "ifd", "common", "cmp", "muted"],
          [time, port, ifd, common, comparator, muted])
    found = loop.parameters(tmp_path)
    assert found.r_if == pytest.approx(800, rel=1e-3)
    assert found.c_if == pytest.approx(0.3e-12, rel=1e-2, abs=0)
    assert found.mute_db == pytest.approx(46.02, abs=0.01)
    assert found.ripple == pytest.approx(3e-5, rel=1e-3)
    assert found.offset == pytest.approx(1e-3, rel=1e-3)
    assert found.gain_db == pytest.approx(20 * math.log10(2e-2 / 5e-3), abs=0.01)


def test_loop_refuses_a_mute_that_never_falls(tmp_path):
    time = np.arange(0, 125e-9, 5e-12)
    ones = np.ones_like(time)
    write(tmp_path / "loop", ["time", "rf", "ifd", "common", "cmp", "muted"],
          [time, ones, ones, ones, ones, 1.8 * ones])
    with pytest.raises(ValueError):
        loop.parameters(tmp_path)
