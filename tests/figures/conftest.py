# ---------------------------------------------------------------------------
# conftest.py: figures of the last sign-off run and its bench folders
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from padring.spice.runner import run

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "padring" / "spec"
CORNERS = ("tt", "ss")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class Bench:
    """One bench's run of the sign-off at one corner: its folder and figures."""

    def __init__(self, name, corner):
        self.folder = SPEC / name / corner
        log = self.folder / "command.log"
        if not log.is_file():
            pytest.fail(f"{log} not found: run the sign-off before these tests")
        self.figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))
        for name_ in ("header.spice", "cells.spice"):
            if not (self.folder / name_).is_file():
                pytest.fail(f"{self.folder / name_} not found")
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        values = dict(line.split()[1].split("=", 1) for line in self.header.read_text().splitlines()
                      if line.startswith(".param "))
        self.vdd = float(values["vdd"])
        self.vddio = float(values["vddio"])

    def figure(self, name):
        if name not in self.figures:
            pytest.fail(f"{self.folder}: no figure {name}")
        return self.figures[name]

    def simulate(self, body, folder, name):
        """A second simulation with this run's models and netlist."""
        deck = f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body}"
        return run(deck, folder, name)


@pytest.fixture(params=CORNERS)
def corner(request):
    return request.param


@pytest.fixture
def bench_run():
    return Bench


def devices(netlist, kind):
    """Extracted devices of one kind: name, terminals and parameters."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5] == kind:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found.append((words[0], words[1:5], params))
    return found
