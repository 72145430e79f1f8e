# ---------------------------------------------------------------------------
# run.py: run a review deck and read its figures
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
BEGIN = "begin figures"
END = "end figures"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# ngspice keeps going after most of these, so they are looked for in the log
FAILURE_MARKS = ("error", "timestep too small", "fatal", "aborted", "no convergence")


class FigureError(Exception):
    pass


# ---------------------------------------------------------------------------
# parsing
# ---------------------------------------------------------------------------

def parse_figures(text):
    lines = [line.strip() for line in text.splitlines()]

    for line in lines:
        lowered = line.lower()
        for mark in FAILURE_MARKS:
            if mark in lowered:
                raise FigureError(f"ngspice reported a failure: {line}")

    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise FigureError("output has no single figures block")
    first = lines.index(BEGIN) + 1
    last = lines.index(END)
    if last <= first:
        raise FigureError("figures block is empty or out of order")

    figures = {}
    for line in lines[first:last]:
        match = FIGURE.match(line)
        if match is None:
            raise FigureError(f"unparsed line in figures block: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise FigureError(f"figure {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is not finite: {text_value!r}")
        if name in figures:
            raise FigureError(f"figure {name} is printed twice")
        figures[name] = value
    return figures


def within(value, quoted, tolerance=0.10):
    if quoted == 0:
        raise ValueError("a quoted figure of zero has no relative tolerance")
    return abs(value - quoted) <= tolerance * abs(quoted)


# ---------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------

def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise FigureError(f"kit spiceinit not found: {path}")
    return path


def run_deck(deck, folder=None):
    deck = Path(deck)
    if not deck.is_file():
        raise FigureError(f"deck not found: {deck}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FigureError("ngspice is not on PATH")

    # Each run gets its own folder, with the kit's spiceinit beside the deck.
    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix=f"review-{deck.stem}-", dir="/tmp"))
    else:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", deck.name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode}, log in {folder}")
    return parse_figures(log)


def main(arguments):
    if not arguments:
        print("usage: run.py DECK.sp [DECK.sp ...]", file=sys.stderr)
        return 2
    status = 0
    for deck in arguments:
        try:
            figures = run_deck(deck)
        except FigureError as error:
            print(f"{deck}: FAIL {error}")
            status = 1
            continue
        for name, value in figures.items():
            print(f"{Path(deck).stem}.{name} = {value:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
