"""The d_cosim top's output prelude: every SAR output steps through z, high and
low before the SAR's own values, so that d_cosim's record of the outputs holds
real values before the search, and the decks' gate keeps the prelude off the
pins (doc/notes/startup_repeatability.rst)."""

import re
from pathlib import Path

import pytest

from kettlemixer import calibration
from ngspice_run import run_cosim_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_prelude.sp"
STARTUP = ROOT / "benches" / "startup.sp"
BLOCK = ROOT / "benches" / "sar_cosim.spice"
SMOKE = ROOT / "tests" / "cases" / "cosim_smoke.sp"
BITS = ("t5", "t4", "t3", "t2", "t1", "t0", "mute", "done", "cclk")
OUTPUTS = tuple(bit + "_c" for bit in BITS)   # d_cosim's outputs
GATED = tuple(bit + "_d" for bit in BITS)     # after the gate, into the bridges
PRELUDE_END = 1e-9        # the prelude leaves d_cosim at about 0.3 ns, the gate opens at 1 ns
SEARCH_END = 700e-9       # the deck's stop time
# The lines that gate the SAR's outputs, in the SAR block that every deck running it includes.
GATE_PREFIXES = ("venable ", "aenable ", "ag", ".model gate ")


def read_vcd(path):
    """Events of a VCD as {name: [(time in s, value)]}."""
    codes, events, scale, now = {}, {}, None, 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            number = "".join(ch for ch in words[1] if ch.isdigit())
            unit = words[1][len(number):] or words[2]
            scale = int(number) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit]
        elif words[0] == "$var":
            codes[words[3]] = words[4]
            events[words[4]] = []
        elif line.startswith("#"):
            if scale is None:
                pytest.fail("the VCD has no $timescale before its first time")
            now = int(line[1:]) * scale
        elif line[0] in "01xXzZ" and line[1:] in codes:
            events[codes[line[1:]]].append((now, line[0].lower()))
    return events


@pytest.fixture(scope="module")
def events(tmp_path_factory):
    work = tmp_path_factory.mktemp("cosim_prelude")
    run_cosim_deck(work, DECK)
    vcd = work / "cosim_prelude.vcd"
    if not vcd.is_file():
        pytest.fail("ngspice wrote no cosim_prelude.vcd")
    found = read_vcd(vcd)
    missing = [name for name in OUTPUTS + GATED if name not in found]
    if missing:
        pytest.fail(f"the VCD lacks {', '.join(missing)}")
    return found


@pytest.mark.parametrize("name", OUTPUTS)
def test_output_steps_high_then_low_first(events, name):
    # d_cosim may drop the first report, the z, but never the high and low after it
    values = [value for time, value in events[name] if 0 < time < PRELUDE_END]
    while values and values[0] == "z":
        values.pop(0)
    assert values[:2] == ["1", "0"], f"{name} starts with {values[:2]} before 1 ns after any z, not a high then a low"


@pytest.mark.parametrize("name", GATED)
def test_gate_holds_the_prelude_off(events, name):
    early = [(time, value) for time, value in events[name] if 0 < time < PRELUDE_END]
    assert not early, f"{name} changes before the gate opens: {early}"


def test_every_output_moves_after_the_prelude(events):
    # The stimulus runs a search, so each output changes again after the prelude
    # and the record that d_cosim compares against is in use.
    still = [name for name in OUTPUTS + GATED
             if not any(PRELUDE_END < time < SEARCH_END for time, _ in events[name])]
    assert not still, f"{', '.join(still)} never change after the prelude"


def gate_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith(GATE_PREFIXES)]


def test_every_deck_that_runs_the_sar_includes_its_one_block():
    gate = gate_lines(BLOCK.read_text())
    assert len(gate) == 12, f"the SAR block has {len(gate)} gate lines, 12 expected"
    for deck in (STARTUP, calibration.DRAW, DECK, SMOKE):
        text = deck.read_text()
        assert text.count(".include $ROOT/benches/sar_cosim.spice") == 1, f"{deck.name} does not include the SAR block"
        assert not gate_lines(text) and "d_cosim simulation" not in text, f"{deck.name} writes SAR lines of its own"


def test_draw_deck_releases_reset_with_the_startup_deck():
    release = re.compile(r"^vreset reset 0 pwl\(.*\)$", re.M)
    assert release.findall(calibration.DRAW.read_text()) == release.findall(STARTUP.read_text())


def test_calibration_releases_reset_with_the_startup_deck():
    release = re.search(r"^vreset reset 0 pwl\(.* 0 ([0-9.]+)n 0 ([0-9.]+)n \{vdd\}\)", STARTUP.read_text(), re.M)
    assert release, "the start-up deck has no vreset line of the expected form"
    assert float(release.group(1)) * 1e-9 == pytest.approx(calibration.RELEASE)
