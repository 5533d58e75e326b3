
import numpy as np
import pytest

from kettlemixer.records import read_wrdata
from kettlemixer.sparams import at_frequency, input_impedance, reflection_at, s11, s11_db
from ngspice_run import run_deck


def port_voltage(source, zin, reference=100.0):
    return source * zin / (zin + reference)


# REFLECTION

def test_half_reference():
    reflection = s11(port_voltage(1.0, 50.0), 1.0)
    assert reflection == pytest.approx(-1 / 3, abs=1e-12)
    assert s11_db(reflection) == pytest.approx(-9.542425, abs=1e-6)


def test_matched_null():
    reflection = s11(port_voltage(1.0, 100.0), 1.0)
    assert abs(reflection) < 1e-12
    assert s11_db(reflection) < -200


def test_double_reference_opposite_sign():
    low = s11(port_voltage(1.0, 50.0), 1.0)
    high = s11(port_voltage(1.0, 200.0), 1.0)
    assert high == pytest.approx(1 / 3, abs=1e-12)
    assert s11_db(high) == pytest.approx(s11_db(low), abs=1e-9)


def test_source_amplitude_divides_out():
    reflection = s11(port_voltage(2.0 - 0.5j, 50.0), 2.0 - 0.5j)
    assert reflection == pytest.approx(-1 / 3, abs=1e-12)


def test_inductive_port():
    zin = 100 + 50j
    reflection = s11(port_voltage(1.0, zin), 1.0)
    assert reflection == pytest.approx(50j / (200 + 50j), abs=1e-12)
    assert reflection.imag > 0
    assert input_impedance(reflection) == pytest.approx(zin, abs=1e-9)


@pytest.mark.parametrize("zin", [50.0, 200.0, 30 - 80j, 150 + 20j])
def test_impedance_round_trip(zin):
    assert input_impedance(s11(port_voltage(1.0, zin), 1.0)) == pytest.approx(zin, abs=1e-9)


def test_other_reference():
    reflection = s11(port_voltage(1.0, 50.0, reference=50.0), 1.0)
    assert abs(reflection) < 1e-12
    assert input_impedance(reflection, reference=50.0) == pytest.approx(50.0, abs=1e-9)


def test_arrays():
    zin = np.array([50.0, 100.0, 200.0])
    reflection = s11(port_voltage(1.0, zin), 1.0)
    np.testing.assert_allclose(reflection, [-1 / 3, 0.0, 1 / 3], atol=1e-12)


# SWEEP LOOKUP

FREQUENCY = np.array([800e6, 850e6, 900e6, 950e6, 1000e6])
VALUES = np.array([1 + 2j, 2 - 1j, 4 + 0j, 3 + 3j, -1 - 1j])


@pytest.mark.parametrize("target, expected", [
    (800e6, 1 + 2j),
    (810e6, 1.2 + 1.4j),
    (940e6, 3.2 + 2.4j),
    (1000e6, -1 - 1j),
])
def test_interpolation(target, expected):
    assert at_frequency(FREQUENCY, VALUES, target) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("target", [799e6, 1001e6])
def test_outside_sweep(target):
    with pytest.raises(ValueError, match="outside the sweep"):
        at_frequency(FREQUENCY, VALUES, target)


def test_falling_sweep():
    with pytest.raises(ValueError, match="rise strictly"):
        at_frequency(FREQUENCY[::-1], VALUES[::-1], 900e6)


def test_nan_in_sweep():
    values = VALUES.copy()
    values[3] = complex(np.nan, 0)
    with pytest.raises(ValueError, match="NaN"):
        at_frequency(FREQUENCY, values, 900e6)


def test_zero_source():
    with pytest.raises(ValueError, match="zero"):
        s11(0.5, 0.0)


def test_open_port():
    with pytest.raises(ValueError, match="open"):
        input_impedance(1.0)


# NGSPICE AC

def test_ngspice_port(tmp_path):
    deck = (
        "port reflection\n"
        "vs s 0 dc 0 ac 1\n"
        "rs s p 100\n"
        "rl p x 100\n"
        "ll x 0 10n\n"
        ".control\nset num_threads=1\nac lin 5 800meg 1g\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"wrdata {tmp_path}/port.dat v(p)\n"
        ".endc\n.end\n")
    run_deck(tmp_path, deck, "port.sp")

    records = read_wrdata(tmp_path / "port.dat")
    zin = 100 + 2j * np.pi * 900e6 * 10e-9
    result = reflection_at(records["frequency"], records["v(p)"], 1.0, 900e6)
    assert result.zin == pytest.approx(zin, rel=1e-6)
    assert result.s11 == pytest.approx((zin - 100) / (zin + 100), abs=1e-6)
    assert result.s11_db == pytest.approx(20 * np.log10(abs((zin - 100) / (zin + 100))), abs=1e-4)
