"""Lines of the generated bench decks, and ngspice runs of them on made-up vectors."""
import re
import subprocess
from pathlib import Path


def block(deck, start="* figures begin", stop="* figures end"):
    """The lines of a deck between two marker lines, the markers left out."""
    deck = Path(deck)
    assert deck.is_file(), f"no deck {deck}; run make benches"
    match = re.search(rf"(?ms)^{re.escape(start)}\n(.*?)^{re.escape(stop)}", deck.read_text())
    assert match, f"no lines from {start!r} to {stop!r} in {deck.name}"
    return match[1].rstrip("\n").splitlines()


def ngspice(folder, text, name="deck.sp", timeout=120):
    """One batch run of a deck in its own folder; its printed output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done.stdout + done.stderr
