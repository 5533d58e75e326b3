import math

import numpy as np
import pytest

from kettlemixer.noise import BOLTZMANN, input_noise_factor, ssb_noise_figure
from kettlemixer.records import read_wrdata
from ngspice_run import run_deck

ROOM = 300.0
NGSPICE_TEMPERATURE = 300.15  # 27 C default


# SOURCE NOISE FACTOR

def test_factor_of_source_alone():
    density = 4 * BOLTZMANN * ROOM * 100
    assert input_noise_factor(density, ROOM) == pytest.approx(1.0, rel=1e-12)
    assert input_noise_factor(2.5 * density, ROOM) == pytest.approx(2.5, rel=1e-12)
    assert input_noise_factor(density, 2 * ROOM) == pytest.approx(0.5, rel=1e-12)
    assert input_noise_factor(density / 2, ROOM, resistance=50) == pytest.approx(1.0, rel=1e-12)
    np.testing.assert_allclose(input_noise_factor([density, 3 * density], ROOM), [1.0, 3.0], rtol=1e-12)


@pytest.mark.parametrize("density, temperature", [(-1e-18, ROOM), (np.nan, ROOM), (1e-18, 0.0), (1e-18, np.nan)])
def test_factor_rejects(density, temperature):
    with pytest.raises(ValueError):
        input_noise_factor(density, temperature)


# SSB ESTIMATE

def test_noiseless_mixer_is_3_db():
    estimate = ssb_noise_figure(1.0, 0.0, 3.0, ROOM)
    assert estimate.source == 2.0
    assert estimate.transconductor == 0.0
    assert estimate.load == 0.0
    assert estimate.figure_db == pytest.approx(3.0103, abs=1e-4)


def test_transconductor_folding():
    # 2 (F_tc - 1) pi^2/8 = pi^2/4 for F_tc = 2
    estimate = ssb_noise_figure(2.0, 0.0, 3.0, ROOM)
    assert estimate.transconductor == pytest.approx(2.4674011, abs=1e-7)
    assert estimate.factor == pytest.approx(4.4674011, abs=1e-7)
    assert estimate.figure_db == pytest.approx(6.5005, abs=1e-4)


def test_load_referred_to_port():
    # a matched source gives k T R per Hz at the port, R = 100 ohm
    unit = 9.0 * BOLTZMANN * ROOM * 100
    assert ssb_noise_figure(1.0, unit, 3.0, ROOM).load == pytest.approx(1.0, rel=1e-12)
    assert ssb_noise_figure(1.0, unit, 1.5, ROOM).load == pytest.approx(4.0, rel=1e-12)
    assert ssb_noise_figure(1.0, unit, 3.0, 2 * ROOM).load == pytest.approx(0.5, rel=1e-12)


def test_terms_add():
    load_density = 0.7 * 16.0 * BOLTZMANN * ROOM * 100
    estimate = ssb_noise_figure(1.5, load_density, 4.0, ROOM)
    assert estimate.load == pytest.approx(0.7, rel=1e-12)
    assert estimate.factor == pytest.approx(2 + math.pi ** 2 / 8 + 0.7, rel=1e-12)
    assert estimate.figure_db == pytest.approx(10 * math.log10(estimate.factor), abs=1e-12)


@pytest.mark.parametrize("factor, load, gain, temperature", [
    (0.9, 0.0, 3.0, ROOM),
    (np.nan, 0.0, 3.0, ROOM),
    (2.0, -1e-18, 3.0, ROOM),
    (2.0, np.nan, 3.0, ROOM),
    (2.0, 1e-18, 0.0, ROOM),
    (2.0, 1e-18, -3.0, ROOM),
    (2.0, 1e-18, 3.0, 0.0),
])
def test_estimate_rejects(factor, load, gain, temperature):
    with pytest.raises(ValueError):
        ssb_noise_figure(factor, load, gain, temperature)


# NGSPICE NOISE

DECK = """noise referral
vs s 0 dc 0 ac 1
rs s p 100
rl p 0 100
v3 s3 0 dc 0 ac 1
rs3 s3 p3 100
rl3 p3 0 100 noisy=0
e3 x3 0 p3 0 3
ro3 x3 out3 400
v4 s4 0 dc 0 ac 1
rs4 s4 p4 100 noisy=0
rl4 p4 0 100 noisy=0
e4 x4 0 p4 0 3
ro4 x4 out4 400
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p) vs lin 3 800meg 1g
wrdata {dir}/resistive.dat noise1.inoise_spectrum
noise v(out3) v3 lin 3 800meg 1g
wrdata {dir}/gain.dat noise3.inoise_spectrum
noise v(out4) v4 lin 3 800meg 1g
wrdata {dir}/load.dat noise5.onoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    return run_deck(folder, DECK.format(dir=folder), "noise.sp")


def density(path, name):
    # ngspice writes noise spectra in V/sqrt(Hz)
    return read_wrdata(path)[name] ** 2


def test_resistive_divider_is_3_db(spice):
    factor = input_noise_factor(density(spice / "resistive.dat", "noise1.inoise_spectrum"), NGSPICE_TEMPERATURE)
    np.testing.assert_allclose(factor, 2.0, rtol=1e-5)


def test_load_term_matches_ngspice(spice):
    # Stage with a noiseless matched port, gain 3 from port to output and a 400 ohm output resistor
    measured = input_noise_factor(density(spice / "gain.dat", "noise3.inoise_spectrum"), NGSPICE_TEMPERATURE)
    load = density(spice / "load.dat", "noise5.onoise_spectrum")
    estimate = ssb_noise_figure(1.0, float(load[1]), 3.0, NGSPICE_TEMPERATURE)
    assert estimate.load == pytest.approx(measured[1] - 1, rel=1e-5)
    assert estimate.load == pytest.approx(16 / 9, rel=1e-5)
