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


def expand(path):
    """Lines of a deck file, with every .include of a project file inlined and $ROOT filled in.

    signoff inlines a deck's includes in the same way, so a block of lines that several decks
    share (the SAR through d_cosim) sits in one file and may itself name $ROOT.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines += expand(ROOT / words[1][len("$ROOT/"):])
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def defined(path):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def drop(lines, names):
    """lines without the subcircuits named in names, as signoff drops a deck's copies of its cells."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if not skipping and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        elif skipping and words[:1] and words[0].lower() == ".ends":
            skipping = False
        elif not skipping:
            kept.append(line)
    if skipping:
        raise DeckError("a dropped subcircuit has no .ends")
    return kept


def compose(template, folder, includes=(), params=None, name=None):
    """Write template into folder with includes after its title line and values filled in.

    Project includes are inlined as expand() does and $PDK_ROOT is replaced, and every
    subcircuit that an include defines is dropped from the template's own lines, as signoff
    does for its own decks. Each entry of params replaces exactly one line of the template
    that sets it, '.param NAME = ...' in the netlist or 'set NAME = ...' in the control section.
    """
    title, *lines = expand(template)
    supplied = set().union(*(defined(path) for path in includes))
    lines = drop(lines, supplied)
    lines = [line.replace("$PDK_ROOT", environment("PDK_ROOT")) for line in lines]
    for key, value in (params or {}).items():
        text = repr(value) if isinstance(value, float) else str(value)
        matches = [index for index, line in enumerate(lines)
                   if line.split()[:2] in ([".param", key], ["set", key])]
        if len(matches) != 1:
            raise DeckError(f"{template}: expected one '.param {key}' or 'set {key}' line, found {len(matches)}")
        lines[matches[0]] = f"{lines[matches[0]].split()[0]} {key} = {text}"
    head = [title] + [f".include {path}" for path in includes]
    deck = Path(folder) / (name or Path(template).name)
    deck.write_text("\n".join(head + lines) + "\n")
    return deck


def card(name, values):
    """A .model card of the Verilog-A mixer, one parameter a line."""
    lines = [f".model {name} mixer"] + [f"+ {key}={value:.9g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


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
