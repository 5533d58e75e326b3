import shutil
import subprocess
from pathlib import Path

import pytest

from kettlemixer import decks


def run_deck(folder, text, name="deck.sp"):
    """Write a deck into folder and run it in ngspice batch mode there."""
    deck = folder / name
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


# THE SAR THROUGH D_COSIM

ROOT = Path(__file__).resolve().parents[1]
COSIM_IMAGE = ROOT / "build" / "rtl" / "trim_sar_cosim.vvp"
# ngspice exits 0 even when d_cosim cannot load its image, so its log is read too.
COSIM_LOG_FAILURES = ("error", "unable to open", "mismatched", "shim failed", "abort")


def tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def run_cosim_deck(folder, case):
    """Build the SAR's Icarus image, then run a deck from tests/cases that loads it, with
    project includes inlined and $ROOT filled in as signoff does. Fails the test on a missing tool, a failed build or run, or a log
    line that reports a problem. Returns the deck's text and the ngspice log."""
    for tool in ("make", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the co-simulation cannot run")
    if not case.is_file():
        pytest.fail(f"deck {case} is missing")
    build = subprocess.run(["make", "-f", "rtl/rtl.mk", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"make rtl failed ({build.returncode}):\n{tail(build.stdout + build.stderr)}")
    if not COSIM_IMAGE.is_file():
        pytest.fail(f"make rtl succeeded but {COSIM_IMAGE} is missing")

    text = case.read_text()
    (folder / case.name).write_text("\n".join(decks.expand(case)) + "\n")
    run = subprocess.run(["ngspice", "-b", case.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0:
        pytest.fail(f"ngspice failed ({run.returncode}):\n{tail(log)}")
    flagged = [line for line in log.splitlines() if any(word in line.lower() for word in COSIM_LOG_FAILURES)]
    if flagged:
        pytest.fail("ngspice reported problems:\n" + "\n".join(flagged))
    return text, log
