# ---------------------------------------------------------------------------
# review.py: run a design review deck and read its figures
# ---------------------------------------------------------------------------

import re
import sys
import tempfile
from pathlib import Path

from ..spice.runner import SpiceError, check_output, printed, run

DECKS = Path(__file__).resolve().parents[2] / "benches" / "review"
BEGIN = "begin figures"
END = "end figures"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class FigureError(Exception):
    pass


# ---------------------------------------------------------------------------
# parsing
# ---------------------------------------------------------------------------

def parse_figures(text):
    try:
        check_output(text)
    except SpiceError as error:
        raise FigureError(str(error)) from None
    lines = [line.strip() for line in text.splitlines()]

    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise FigureError("output has no single figures block")
    first = lines.index(BEGIN) + 1
    last = lines.index(END)
    if last <= first:
        raise FigureError("figures block is empty or out of order")

    block = lines[first:last]
    names = []
    for line in block:
        match = FIGURE.match(line)
        if match is None:
            raise FigureError(f"unparsed line in figures block: {line!r}")
        names.append(match.group(1))
    try:
        return printed("\n".join(block), names)
    except SpiceError as error:
        raise FigureError(str(error)) from None


def within(value, quoted, tolerance=0.10):
    if quoted == 0:
        raise ValueError("a quoted figure of zero has no relative tolerance")
    return abs(value - quoted) <= tolerance * abs(quoted)


# ---------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------

def run_deck(deck, folder=None):
    deck = Path(deck)
    if not deck.is_file():
        raise FigureError(f"deck not found: {deck}")
    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix=f"review-{deck.stem}-"))
    try:
        output = run(deck.read_text(), folder, deck.stem)
    except SpiceError as error:
        raise FigureError(str(error)) from None
    return parse_figures(output)


def main(arguments):
    if not arguments:
        print("usage: python -m padring.bench.review DECK.sp [DECK.sp ...]", file=sys.stderr)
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
