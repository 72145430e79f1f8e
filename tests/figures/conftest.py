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
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number such as 1.12u or 0.8."""
    text = text.lower()
    if text[-1:] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def header_values(header):
    """vdd and vddio of a bench header's .param lines and its .temp, as numbers.

    A .param line may hold one or more name=value pairs. A value missing,
    given twice or not a number fails the test.
    """
    values = {}
    for line in Path(header).read_text().splitlines():
        words = line.split(None, 1)
        if not words:
            continue
        if words[0].lower() == ".param":
            pairs = PARAM.findall(words[1] if len(words) > 1 else "")
            if not pairs:
                pytest.fail(f"{header}: no name=value in {line!r}")
        elif words[0].lower() == ".temp":
            pairs = [("temp", words[1] if len(words) > 1 else "")]
        else:
            continue
        for name, text in pairs:
            name = name.lower()
            if name in values:
                pytest.fail(f"{header}: {name} is given twice")
            try:
                values[name] = number(text)
            except ValueError:
                pytest.fail(f"{header}: {name} = {text!r} is no number")
    missing = [name for name in ("vdd", "vddio", "temp") if name not in values]
    if missing:
        pytest.fail(f"{header} sets no " + ", ".join(missing))
    return values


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
        values = header_values(self.header)
        self.vdd, self.vddio, self.temp = values["vdd"], values["vddio"], values["temp"]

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
