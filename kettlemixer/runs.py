"""Decks that the calibration bench writes itself, run through the project's deck runner."""

from pathlib import Path

from kettlemixer import decks

# ngspice exits 0 and prints no error line when d_cosim cannot load its image or when an
# operating point falls back to a transient op, so the log is searched for these as well.
WARNINGS = ("unable to open", "mismatched", "shim failed", "can not be reused", "transient op started")
TITLE = "Circuit: "                # the deck's own title, echoed


def check_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise decks.DeckError(f"cannot read {path} ({error.strerror})") from None
    lines = [line.strip() for line in text.splitlines() if not line.startswith(TITLE)]
    flagged = [line for line in lines if any(word in line.lower() for word in WARNINGS)]
    if flagged:
        raise decks.DeckError(f"{Path(path).name}: {flagged[0]}")


def run(folder, name, text):
    """Write NAME.sp into folder and run it there, failing on an error or a warning of the log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = decks.run(deck)
    check_log(log)
    return log
