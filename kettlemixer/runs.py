"""Decks that the calibration bench writes itself, run through the project's deck runner."""

from concurrent.futures import ThreadPoolExecutor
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


def run(deck):
    """Run a composed deck in its folder, failing on an error or a warning of the log."""
    log = decks.run(deck)
    check_log(log)
    return log


WORKERS = 4                        # ngspice processes side by side, one thread each


def share(count, task, folder, workers=WORKERS):
    """task(index, folder) for every index below count, over a fixed number of workers.

    Each worker runs its share of the indices one after another in a folder of its own,
    and the results come back in index order. The first error stops the bench.
    """
    folders = [Path(folder) / f"worker_{worker}" for worker in range(workers)]
    for path in folders:
        path.mkdir(parents=True, exist_ok=True)

    def work(worker):
        return [(index, task(index, folders[worker])) for index in range(worker, count, workers)]

    with ThreadPoolExecutor(workers) as pool:
        shares = list(pool.map(work, range(workers)))
    return [result for _, result in sorted((item for part in shares for item in part), key=lambda item: item[0])]
