from pathlib import Path

import numpy as np
import pytest

from kettlemixer.records import RecordError, printed, read_wrdata, require
from ngspice_run import run_deck

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

DECK = """wrdata reader probe
v1 a 0 dc 0 sin(0.1 1 45meg) ac 1
r1 a b 1k
c1 b 0 1p
r2 a 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 50n
wrdata {dir}/tran.dat v(a) v(b) i(v1)
wrdata {dir}/spaced.dat v(a) - v(b)
wrdata {dir}/twice.dat v(a) v(a)
unset wr_singlescale
wrdata {dir}/multiscale.dat v(a) v(b)
set wr_singlescale
ac lin 5 100meg 500meg
wrdata {dir}/ac.dat v(b) mag(v(b)) i(v1)
noise v(b) v1 lin 5 100meg 500meg
setplot noise1
wrdata {dir}/noise.dat onoise_spectrum inoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    return run_deck(folder, DECK.format(dir=folder), "probe.sp")


# NGSPICE OUTPUT

def test_tran_columns(spice):
    records = read_wrdata(spice / "tran.dat")
    assert records.scale == "time"
    assert list(records) == ["time", "v(a)", "v(b)", "i(v1)"]
    time = records["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(50e-9)
    assert np.all(np.diff(time) > 0)
    for name in records:
        assert records[name].dtype == float

    expected = 0.1 + np.sin(2 * np.pi * 45e6 * time)
    assert np.max(np.abs(records["v(a)"] - expected)) < 1e-6
    # source current flows into its plus terminal: r2 draws v(a)/2k out of it
    assert np.mean(records["i(v1)"] * records["v(a)"]) < 0
    assert records["v(b)"][0] == pytest.approx(0.1, abs=1e-6)


def test_ac_complex(spice):
    records = read_wrdata(spice / "ac.dat")
    assert records.scale == "frequency"
    frequency = records["frequency"]
    assert frequency.dtype == float
    np.testing.assert_allclose(frequency, [100e6, 200e6, 300e6, 400e6, 500e6])

    response = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert records["v(b)"].dtype == complex
    np.testing.assert_allclose(records["v(b)"], response, rtol=1e-6)
    assert np.all(records["v(b)"].imag < 0)

    assert records["mag(v(b))"].dtype == float
    np.testing.assert_allclose(records["mag(v(b))"], np.abs(response), rtol=1e-6)

    current = -(1 / 2e3 + 1 / (1e3 + 1 / (2j * np.pi * frequency * 1e-12)))
    np.testing.assert_allclose(records["i(v1)"], current, rtol=1e-6)


def test_noise_densities(spice):
    records = read_wrdata(spice / "noise.dat")
    assert list(records) == ["frequency", "onoise_spectrum", "inoise_spectrum"]
    thermal = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    np.testing.assert_allclose(records["inoise_spectrum"], thermal, rtol=1e-4)
    response = np.abs(1 / (1 + 2j * np.pi * records["frequency"] * 1e-9))
    np.testing.assert_allclose(records["onoise_spectrum"], thermal * response, rtol=1e-4)


def test_name_with_spaces_fails(spice):
    with pytest.raises(RecordError, match="spaces"):
        read_wrdata(spice / "spaced.dat")


def test_vector_named_twice_fails(spice):
    with pytest.raises(RecordError, match="v\\(a\\)"):
        read_wrdata(spice / "twice.dat")


def test_without_single_scale_fails(spice):
    with pytest.raises(RecordError, match="wr_singlescale"):
        read_wrdata(spice / "multiscale.dat")


# LOOKUP

def test_missing_vector_fails(spice):
    path = spice / "tran.dat"
    records = read_wrdata(path)
    with pytest.raises(RecordError, match="v\\(rf_p\\)") as error:
        records["v(rf_p)"]
    assert str(path) in str(error.value)
    with pytest.raises(RecordError, match="v\\(lo_p\\)"):
        require(records, "v(a)", "v(lo_p)")


def test_require_order(spice):
    records = read_wrdata(spice / "tran.dat")
    second, first = require(records, "v(b)", "v(a)")
    assert second is records["v(b)"] and first is records["v(a)"]


# GARBLED FILES

def test_missing_file(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(RecordError, match="absent.dat"):
        read_wrdata(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n\n")
    with pytest.raises(RecordError, match="empty"):
        read_wrdata(path)


def test_header_only(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(" time            v(a)\n")
    with pytest.raises(RecordError, match="no data rows"):
        read_wrdata(path)


@pytest.mark.parametrize("name, message", [
    ("wrdata_no_header.dat", "no header"),
    ("wrdata_ragged.dat", ":4: 2 fields"),
    ("wrdata_garbled.dat", "non-numeric field '4.9#000000e-01'"),
    ("wrdata_nan.dat", ":3: non-finite"),
])
def test_garbled_cases(name, message):
    path = CASES / name
    with pytest.raises(RecordError, match=message) as error:
        read_wrdata(path)
    assert isinstance(error.value, ValueError)
    assert str(path) in str(error.value)


def test_printed_figures_are_read_by_name():
    found = printed("note: a line without a figure\ncg_db = 11.5\n  p1db_dbm = -14.25\n")
    assert found == {"cg_db": 11.5, "p1db_dbm": -14.25}


def test_a_garbled_printed_figure_fails():
    with pytest.raises(ValueError):
        printed("cg_db = eleven\n")
