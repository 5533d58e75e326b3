import subprocess


def run_deck(folder, text, name="deck.sp"):
    """Write a deck into folder and run it in ngspice batch mode there."""
    deck = folder / name
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder
