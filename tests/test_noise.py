import math
from pathlib import Path

import numpy as np
import pytest

from kettlemixer import noise
from kettlemixer.noise import (BOLTZMANN, cycle_estimate, input_noise_factor, noise_factor, sample_period,
                               ssb_noise_figure)
from kettlemixer.records import RecordError, read_wrdata
from ngspice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]

ROOM = 300.0
NGSPICE_TEMPERATURE = 300.15  # 27 C default


# SOURCE NOISE FACTOR

def test_factor_of_source_alone():
    density = 4 * BOLTZMANN * ROOM * 100
    assert input_noise_factor(density, ROOM) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert input_noise_factor(2.5 * density, ROOM) == pytest.approx(2.5, rel=1e-12, abs=0)
    assert input_noise_factor(density, 2 * ROOM) == pytest.approx(0.5, rel=1e-12, abs=0)
    assert input_noise_factor(density / 2, ROOM, resistance=50) == pytest.approx(1.0, rel=1e-12, abs=0)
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
    assert ssb_noise_figure(1.0, unit, 3.0, ROOM).load == pytest.approx(1.0, rel=1e-12, abs=0)
    assert ssb_noise_figure(1.0, unit, 1.5, ROOM).load == pytest.approx(4.0, rel=1e-12, abs=0)
    assert ssb_noise_figure(1.0, unit, 3.0, 2 * ROOM).load == pytest.approx(0.5, rel=1e-12, abs=0)


def test_terms_add():
    load_density = 0.7 * 16.0 * BOLTZMANN * ROOM * 100
    estimate = ssb_noise_figure(1.5, load_density, 4.0, ROOM)
    assert estimate.load == pytest.approx(0.7, rel=1e-12, abs=0)
    assert estimate.factor == pytest.approx(2 + math.pi ** 2 / 8 + 0.7, rel=1e-12, abs=0)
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
    assert estimate.load == pytest.approx(measured[1] - 1, rel=1e-5, abs=0)
    assert estimate.load == pytest.approx(16 / 9, rel=1e-5, abs=0)


# FOLD FACTOR AND SWAPPED TERMS

def test_fold_factor_enters_once_for_each_sideband():
    # 2 (F_tc - 1) k: with F_tc = 3 the term is 4 at k = 1 and pi^2 / 2 at k = pi^2/8
    assert ssb_noise_figure(3.0, 0.0, 3.0, ROOM, folding=1.0).transconductor == pytest.approx(4.0, rel=1e-12, abs=0)
    assert ssb_noise_figure(3.0, 0.0, 3.0, ROOM).transconductor == pytest.approx(math.pi ** 2 / 2, rel=1e-12, abs=0)


def test_transconductor_and_load_are_not_interchangeable():
    unit = 9.0 * BOLTZMANN * ROOM * 100     # load term 1 at a gain of 3
    forward = ssb_noise_figure(1.5, 4 * unit, 3.0, ROOM, folding=1.0)
    backward = ssb_noise_figure(5.0, 1.5 * unit, 3.0, ROOM, folding=1.0)
    assert forward.factor == pytest.approx(2 + 1 + 4, rel=1e-12, abs=0)
    assert backward.factor == pytest.approx(2 + 8 + 1.5, rel=1e-12, abs=0)


def test_noise_factor_takes_the_sideband_density():
    estimate = noise_factor(2.0, 3e-17, 1e-17, folding=1.1)
    assert estimate.load == pytest.approx(3.0, rel=1e-12, abs=0)
    assert estimate.transconductor == pytest.approx(2.2, rel=1e-12, abs=0)
    assert estimate.factor == pytest.approx(7.2, rel=1e-12, abs=0)


@pytest.mark.parametrize("folding", [0.9, np.nan, np.inf])
def test_fold_factor_rejects(folding):
    with pytest.raises(ValueError):
        noise_factor(2.0, 1e-17, 1e-17, folding=folding)


# CYCLE AVERAGE

def phases(count):
    return 2 * np.pi * np.arange(count) / count


def test_sine_transfer_folds_nothing():
    transfers = 400.0 * np.cos(phases(16)) * np.exp(0.3j)
    estimate = cycle_estimate(transfers, np.zeros(16), 0.0, 0.0, 2.0, 1e-22)
    assert estimate.gain == pytest.approx(200.0, rel=1e-12, abs=0)
    assert estimate.folding == pytest.approx(1.0, rel=1e-12, abs=0)
    assert estimate.cycle.transconductor == pytest.approx(2.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("count", [16, 32])
def test_square_transfer_folds_as_sampled(count):
    # |H_1| = 2 R / (N sin(pi / N)) for N samples of a square wave, so k = N^2 sin^2(pi / N) / 8
    transfers = np.where(np.arange(count) < count // 2, 500.0, -500.0)
    estimate = cycle_estimate(transfers, np.zeros(count), 0.0, 0.0, 1.0, 1e-22)
    assert estimate.gain == pytest.approx(1000.0 / (count * math.sin(math.pi / count)), rel=1e-12, abs=0)
    assert estimate.folding == pytest.approx(count ** 2 * math.sin(math.pi / count) ** 2 / 8, rel=1e-12, abs=0)
    assert estimate.folding < math.pi ** 2 / 8


def test_quad_is_averaged_and_the_ceiling_holds_balance():
    transfers = 400.0 * np.cos(phases(16))
    quad = np.where(np.arange(16) % 4 == 0, 8e-17, 0.0)      # mean 2e-17
    sideband = 200.0 ** 2 * 1e-21                             # 4e-17
    estimate = cycle_estimate(transfers, quad, 1.2e-16, 2e-17, 1.5, 1e-21)
    assert estimate.quad == pytest.approx(2e-17, rel=1e-12, abs=0)
    assert estimate.cycle.load == pytest.approx(4e-17 / sideband, rel=1e-12, abs=0)
    assert estimate.ceiling.load == pytest.approx(1.4e-16 / sideband, rel=1e-12, abs=0)
    assert estimate.cycle.factor == pytest.approx(2 + 1 + 1, rel=1e-12, abs=0)
    assert estimate.ceiling.factor == pytest.approx(2 + 1 + 3.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("transfers, quad", [
    (np.ones(15), np.zeros(15)),
    (np.ones(16), np.zeros(15)),
    (np.full(16, np.nan), np.zeros(16)),
    (np.cos(phases(16)), np.full(16, -1e-18)),
    (np.ones(16), np.zeros(16)),            # no fundamental
])
def test_cycle_rejects(transfers, quad):
    with pytest.raises(ValueError):
        cycle_estimate(transfers, quad, 0.0, 0.0, 1.5, 1e-21)


def test_period_sampled_at_equal_instants():
    time = np.linspace(0, 3e-9, 3001)
    wave = np.sin(2 * np.pi * 855e6 * time)
    instants, values = sample_period(time, wave, 1e-9, 16)
    assert np.diff(instants) == pytest.approx(np.full(15, 1 / 855e6 / 16), rel=1e-9, abs=0)
    np.testing.assert_allclose(values, np.sin(2 * np.pi * 855e6 * instants), atol=1e-5)
    with pytest.raises(ValueError):
        sample_period(time, wave, 2.5e-9, 16)


# QUAD SORT

CASES = Path(__file__).resolve().parent / "cases"
THERMAL = 4 * BOLTZMANN * NGSPICE_TEMPERATURE
NODE = 1 / 3e-3       # ohm at the IF pin: source 1k, load, two fingers and the DAC at 2k each


@pytest.fixture(scope="module", params=["source", "drain"])
def sort_case(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"sort_{request.param}")
    case = CASES / f"noise_sort_{request.param}.sp"
    run_deck(folder, case.read_text(), case.name)
    return folder, noise.flatten(noise.read_netlist(folder / case.name))


def test_sort_finds_the_fingers_by_model_and_if_terminal(sort_case):
    _, devices = sort_case
    quad = noise.quad_devices(devices)
    assert sorted(device.path for device in quad) == ["xdut.xquad.xm1", "xdut.xquad.xm2"]
    assert sum(device.width for device in quad) == pytest.approx(256.0)


def test_sort_splits_the_densities(sort_case):
    folder, devices = sort_case
    split = noise.split(noise.read_raw(folder / "sort.raw"), devices, 45e6)
    assert split.total == pytest.approx(THERMAL * NODE, rel=1e-6, abs=0)
    assert split.quad == pytest.approx(split.total / 3, rel=1e-6, abs=0)
    assert split.source == pytest.approx(split.total / 3, rel=1e-6, abs=0)
    assert split.other == pytest.approx(2 * split.total / 3, rel=1e-6, abs=0)


def test_missing_finger_fails_the_width_check(tmp_path):
    text = (CASES / "noise_sort_source.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("xm2 ")]
    assert len(lines) == len(text.splitlines()) - 1
    (tmp_path / "case.sp").write_text("\n".join(lines) + "\n")
    devices = noise.flatten(noise.read_netlist(tmp_path / "case.sp"))
    with pytest.raises(noise.NoiseError, match="128"):
        noise.quad_devices(devices)


def device(model, nets):
    return noise.Device("xdut.x1", model, nets, 64.0, "core", nets)


@pytest.mark.parametrize("model, nets, expected", [
    (noise.QUAD_MODEL, ("if_p", "lo", "drain_p", "0"), True),
    (noise.QUAD_MODEL, ("drain_n", "lo", "if_n", "0"), True),
    (noise.QUAD_MODEL, ("drain_n", "if_n", "tap", "0"), False),     # IF on the gate only
    (noise.QUAD_MODEL, ("0", "0", "0", "0"), False),                # dummy
    ("sky130_fd_pr__nfet_01v8", ("if_n", "bar", "group", "0"), False),
])
def test_quad_needs_the_model_and_an_if_diffusion(model, nets, expected):
    assert noise.is_quad(device(model, nets)) is expected


def test_sort_fails_on_a_missing_or_unknown_vector(sort_case):
    folder, devices = sort_case
    vectors = noise.read_raw(folder / "sort.raw")
    for name in [name for name in vectors if ".xm1." in name]:
        del vectors[name]
    with pytest.raises(noise.NoiseError):
        noise.split(vectors, devices, 45e6)

    vectors = noise.read_raw(folder / "sort.raw")
    vectors["onoise_r.xdut.xghost.rchannel"] = vectors["onoise_rrfp"]
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.split(vectors, devices, 45e6)

    with pytest.raises(noise.NoiseError, match="points at 900"):
        noise.split(noise.read_raw(folder / "sort.raw"), devices, 900e6)


# An ngspice ASCII record cut off after the first of its three values.
TRUNCATED_RAW = """Title: garbled
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 1
Variables:
	0	frequency	frequency
	1	onoise_rrfp	voltage-density
	2	onoise_spectrum	voltage-density
Values:
 0	4.500000000000000e+07
	2.1e-09
"""


def test_garbled_or_missing_raw_fails(tmp_path):
    (tmp_path / "truncated.raw").write_text(TRUNCATED_RAW)
    with pytest.raises(RecordError, match="value fields"):
        noise.read_raw(tmp_path / "truncated.raw")
    with pytest.raises(RecordError, match="cannot read"):
        noise.read_raw(tmp_path / "absent.raw")


# SCHEMATIC CORE WITH HELD GATES

def test_held_quad_moves_both_bias_resistors(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* extracted\n.subckt mixer_core a b\nX0 a b sky130_fd_pr__res_high_po_0p69 l=1\n.ends\n"
                     ".subckt comparator a b\nr1 a b 1k\n.ends\n")
    plain = noise.schematic_core(cells)
    assert "X0 a b" not in plain and ".subckt comparator a b" in plain
    assert (ROOT / "spice" / "switching_quad.spice").read_text() in plain

    held = noise.schematic_core(cells, {"cell": "switching_quad", "gates": ["lon", "lop"]})
    lines = held.splitlines()
    assert "vheld_lop held_lop 0 dc 0" in lines and "vheld_lon held_lon 0 dc 0" in lines
    resistors = [line for line in lines if line.startswith(("xrbp ", "xrbn "))]
    assert sorted(line.split()[1:3] for line in resistors) == [
        ["held_lon", "lon"], ["held_lop", "lop"], ["vb_rf", "gate_n"], ["vb_rf", "gate_p"]]
    with pytest.raises(RuntimeError, match="bias resistors"):
        noise.schematic_core(cells, {"cell": "switching_quad", "gates": ["lop", "drain_p"]})


# NETLIST AND NOISE NAMES

@pytest.mark.parametrize("text, value", [("8", 8.0), ("1.83277k", 1832.77), ("2meg", 2e6), ("0.45u", 0.45e-6),
                                         ("-3e-2", -0.03), ("64.0", 64.0)])
def test_spice_numbers(text, value):
    assert noise.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_expression_width_is_not_a_number():
    assert math.isnan(noise.spice_number("{2 * w}"))


def test_included_cell_with_continuations(tmp_path):
    folder = tmp_path / "Cells"
    folder.mkdir()
    (folder / "quad.spice").write_text(".SUBCKT Half out common lo vss\nXM1 common lo OUT vss\n"
                                       "+ sky130_fd_pr__nfet_01v8_lvt W=256\n+ L=0.45 ; all four devices\n.ENDS\n")
    (tmp_path / "deck.sp").write_text(f"title\n.include {folder}/quad.spice\nxdut if_n mid lo 0 half\n.end\n")
    devices = noise.flatten(noise.read_netlist(tmp_path / "deck.sp"))
    assert devices == [noise.Device("xdut.xm1", noise.QUAD_MODEL, ("mid", "lo", "if_n", "0"), 256.0, "half",
                                    ("common", "lo", "out", "vss"))]
    assert noise.quad_devices(devices) == devices


def test_device_totals_from_ngspice_names():
    # BSIM4 totals are onoise.m.<path> and resistors onoise_r.<path>; parts carry a suffix
    vectors = {
        "frequency": np.array([45e6]), "inoise_spectrum": np.array([1.0]), "onoise_spectrum": np.array([5.0]),
        "onoise.m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0]),
        "onoise.m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.9]),
        "onoise.m.xdut.xcore.x34.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([0.7]),
        "onoise_r.xdut.xcore.x107.x0.rhead": np.array([2.0]),
        "onoise_r.xdut.xcore.x107.x0.rhead_thermal": np.array([2.0]),
        "onoise_rrfp": np.array([np.sqrt(3.0)]),
        "onoise_rrfp_1overf": np.array([0.0]),
    }
    densities = noise.device_densities(vectors)
    assert sorted(densities) == ["rrfp", "xdut.xcore.x107.x0.rhead", "xdut.xcore.x34.msky130_fd_pr__nfet_01v8_lvt"]
    assert densities["xdut.xcore.x34.msky130_fd_pr__nfet_01v8_lvt"][0] == pytest.approx(9.0, rel=1e-12, abs=0)
    assert densities["rrfp"][0] == pytest.approx(3.0, rel=1e-12, abs=0)
