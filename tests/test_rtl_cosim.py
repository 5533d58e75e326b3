import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_run import run_cosim_deck, tail

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
RESULTS = "cosim_smoke.dat"

CLOCK_PERIOD = 50e-9
BUDGET_CYCLES = 16
DESIGN_CYCLES = 10  # synchroniser 2, reset exit 1, settle 1, bits 6
MIDSCALE = 32
SETTLE_AFTER_EDGE = 2e-9  # output delay plus bridge edge, with margin

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(text):
    return {name: spice_number(value)
            for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M)}


def deck_stop_time(text):
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", text, re.M)
    if not match:
        pytest.fail("the smoke deck has no tran command")
    return spice_number(match.group(1))


# WAVEFORM ACCESS

class Waves:
    def __init__(self, columns, parameters, stop):
        self.columns = columns
        self.time = columns["time"]
        self.threshold = parameters["vdd"] / 2
        self.step = parameters["trim_step"]
        self.stop = stop

    def trace(self, node):
        key = f"v({node})"
        if key not in self.columns:
            pytest.fail(f"{RESULTS} has no column {key}")
        return self.columns[key]

    def value(self, node, times):
        return np.interp(times, self.time, self.trace(node))

    def high(self, node, times):
        return self.value(node, times) > self.threshold

    def edges(self, node, rising=True):
        level = self.trace(node) > self.threshold
        index = np.flatnonzero(level[1:] & ~level[:-1] if rising else ~level[1:] & level[:-1]) + 1
        values = self.trace(node)
        before, after = values[index - 1], values[index]
        fraction = (self.threshold - before) / (after - before)
        return self.time[index - 1] + fraction * (self.time[index] - self.time[index - 1])

    def code(self, times):
        times = np.atleast_1d(times)
        total = np.zeros(times.shape, dtype=int)
        for bit in range(6):
            total += self.high(f"t{bit}_b", times).astype(int) << bit
        return total

    def samples(self, start, end):
        mask = (self.time >= start) & (self.time <= end)
        return self.time[mask]


def reference_search(offset, step):
    code = 0
    trials = []
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        residual = offset - step * (trial - 31.5)
        if abs(residual) < step / 4:
            pytest.fail(f"offset {offset * 1e3:.2f} mV lies within a quarter step "
                        f"of a decision at code {trial}, so the expected result is ambiguous")
        trials.append(trial)
        if residual > 0:
            code = trial
    return trials, code


def phases(waves):
    releases = waves.edges("reset", rising=True)
    assertions = waves.edges("reset", rising=False)
    result = []
    for release in releases:
        later = assertions[assertions > release]
        end = later[0] if later.size else waves.stop
        result.append((release, end))
    return result


def completed(waves):
    result = [(start, end) for start, end in phases(waves)
              if end - start > BUDGET_CYCLES * CLOCK_PERIOD]
    if len(result) < 2:
        pytest.fail(f"the record holds {len(result)} releases that leave room for a whole search, "
                    "two or more are needed")
    return result


# BUILD AND RUN

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    work = tmp_path_factory.mktemp("cosim_smoke")
    text, log = run_cosim_deck(work, DECK)

    results = work / RESULTS
    if not results.is_file():
        pytest.fail(f"ngspice wrote no {RESULTS}:\n{tail(log)}")
    with results.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(results, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        pytest.fail(f"{RESULTS} is empty or malformed")

    stop = deck_stop_time(text)
    if data[-1, 0] < stop * (1 - 1e-6):
        pytest.fail(f"transient stopped at {data[-1, 0]:.4g} s, before {stop:.4g} s")

    columns = {name: data[:, index] for index, name in enumerate(names)}
    parameters = deck_parameters(text)
    for name in ("vdd", "trim_step"):
        if name not in parameters:
            pytest.fail(f"the smoke deck has no .param {name}")
    return Waves(columns, parameters, stop)


# CHECKS

def test_clock_is_20_mhz(waves):
    period = np.diff(waves.edges("clock"))
    assert period.size > 50, "too few clock edges in the record"
    assert np.allclose(period, CLOCK_PERIOD, rtol=1e-3), "clock is not 20 MHz"


def test_scenario_covers_both_signs_and_an_abort(waves):
    done = completed(waves)
    offsets = [float(waves.value("v0", start)) for start, _ in done]
    assert any(offset > 0 for offset in offsets), "no positive offset was trimmed"
    assert any(offset < 0 for offset in offsets), "no negative offset was trimmed"
    assert len(phases(waves)) > len(done), "no search is cut short by reset"


def test_reset_holds_midscale_and_mute(waves):
    assertions = waves.edges("reset", rising=False)
    releases = waves.edges("reset", rising=True)
    assert assertions.size == releases.size and assertions.size > 0
    for start, end in zip(assertions, releases):
        times = waves.samples(start + SETTLE_AFTER_EDGE, end)
        assert times.size > 0
        codes = waves.code(times)
        assert np.all(codes == MIDSCALE), \
            f"trim leaves {MIDSCALE} during the reset at {start * 1e9:.1f} ns: {sorted(set(codes.tolist()))}"
        assert np.all(waves.high("mute_b", times)), f"mute drops during the reset at {start * 1e9:.1f} ns"
        assert not np.any(waves.high("done_b", times)), f"done is high during the reset at {start * 1e9:.1f} ns"
        assert not np.any(waves.high("cclk_b", times)), \
            f"comp_clk runs during the reset at {start * 1e9:.1f} ns"


def test_done_within_budget_and_mute_follows(waves):
    clock_edges = waves.edges("clock")
    done_rises = waves.edges("done_b", rising=True)
    mute_falls = waves.edges("mute_b", rising=False)
    for start, end in completed(waves):
        rise = done_rises[(done_rises > start) & (done_rises < end)]
        assert rise.size == 1, f"done rose {rise.size} times after the release at {start * 1e9:.1f} ns"
        cycles = int(np.count_nonzero((clock_edges > start) & (clock_edges < rise[0])))
        print(f"release {start * 1e9:.1f} ns: done after {cycles} clock edges")
        assert cycles <= BUDGET_CYCLES, f"done took {cycles} cycles, budget {BUDGET_CYCLES}"
        assert cycles == DESIGN_CYCLES, f"done took {cycles} cycles, design {DESIGN_CYCLES}"

        fall = mute_falls[(mute_falls > start) & (mute_falls < end)]
        assert fall.size == 1, f"mute fell {fall.size} times after the release at {start * 1e9:.1f} ns"
        assert abs(fall[0] - rise[0]) < 0.2e-9, "mute does not fall together with done"

        held = waves.samples(rise[0] + SETTLE_AFTER_EDGE, end)
        assert np.all(waves.high("done_b", held)) and not np.any(waves.high("mute_b", held))


def test_search_sequence_and_final_code(waves):
    comp_clock_rises = waves.edges("cclk_b", rising=True)
    done_rises = waves.edges("done_b", rising=True)
    for start, end in completed(waves):
        offset = float(waves.value("v0", start))
        trials, final = reference_search(offset, waves.step)

        window = (comp_clock_rises > start) & (comp_clock_rises < end)
        evaluated = waves.code(comp_clock_rises[window]).tolist()
        assert evaluated == trials, \
            f"offset {offset * 1e3:+.1f} mV: trial codes {evaluated}, expected {trials}"

        rise = done_rises[(done_rises > start) & (done_rises < end)][0]
        settled = waves.samples(rise + SETTLE_AFTER_EDGE, end)
        codes = set(waves.code(settled).tolist())
        print(f"offset {offset * 1e3:+.1f} mV: final code {sorted(codes)}, expected {final}")
        assert codes == {final}, f"offset {offset * 1e3:+.1f} mV: final code {codes}, expected {final}"


def test_comp_clk_only_during_search(waves):
    rises = waves.edges("cclk_b", rising=True)
    assert rises.size > 0, "comp_clk never toggled"
    assert not np.any(waves.high("clock", rises + 1e-9)), "comp_clk is high while clk is high"

    done_rises = waves.edges("done_b", rising=True)
    searching = np.zeros(rises.shape, dtype=bool)
    for start, end in phases(waves):
        finish = done_rises[(done_rises > start) & (done_rises < end)]
        stop = finish[0] if finish.size else end
        searching |= (rises > start) & (rises < stop)
        if finish.size:
            count = np.count_nonzero((rises > start) & (rises < stop))
            assert count == 6, f"comp_clk pulsed {count} times in the search after {start * 1e9:.1f} ns"
            after = waves.samples(stop + SETTLE_AFTER_EDGE, end)
            assert not np.any(waves.high("cclk_b", after)), \
                f"comp_clk is not low after done at {stop * 1e9:.1f} ns"
    assert np.all(searching), \
        f"comp_clk pulses outside a search at {rises[~searching] * 1e9} ns"
