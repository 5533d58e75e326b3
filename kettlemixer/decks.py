"""Decks of the command benches, written into the run folder and run in ngspice."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURES = ("error", "fatal", "aborted", "simulation interrupted", "doanalyses:", "timestep too small")


class DeckError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set, so the bench is not running under signoff")
    return value


def compose(template, folder, includes=(), params=None, name=None):
    """Write template into folder with includes after its title line and parameters replaced.

    $ROOT and $PDK_ROOT are replaced as signoff does for its own decks, and each
    entry of params replaces a line '.param NAME = ...' of the template, which must exist.
    """
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", environment("PDK_ROOT"))
    lines = body.splitlines()
    for key, value in (params or {}).items():
        matches = [index for index, line in enumerate(lines) if line.split()[:2] == [".param", key]]
        if len(matches) != 1:
            raise DeckError(f"{template}: expected one '.param {key}' line, found {len(matches)}")
        lines[matches[0]] = f".param {key} = {value!r}"
    head = [title] + [f".include {path}" for path in includes]
    deck = Path(folder) / (name or Path(template).name)
    deck.write_text("\n".join(head + lines) + "\n")
    return deck


def run(deck):
    """Run a deck in batch mode in its folder; its log sits beside it, and any error raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise DeckError(f"{deck.name}: ngspice ended with status {status}, see {log}")
    for line in text.splitlines():
        if line.strip().lower().startswith(FAILURES):
            raise DeckError(f"{deck.name}: {line.strip()}")
    return log
