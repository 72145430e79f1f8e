# ---------------------------------------------------------------------------
# test_ring_example.py: OpenROAD ring section example and its figures
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "examples" / "ring" / "ring.tcl"
SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
BONDPAD = "bondpad_70x70"
LIBRARY_PAD = "rhio_inout_16ma"

NET = re.compile(r"ring net (\S+) cells (\d+) seeded (\d+) joined (\d+)")
PAD = re.compile(r"ring pad (\S+) (\S+) bonds (\d+)")
BONDPADS = re.compile(r"ring bondpads (\d+)")
END = "ring end"
COMPONENT = re.compile(r"\s*- (\S+) (\S+) \+ .*FIXED")

SAMPLE = """\
[INFO PAD-0116] Creating terminal for data0 on TopMetal2
ring net iovdd cells 70 seeded 2 joined 68
ring net iovss cells 70 seeded 2 joined 68
ring net vdd cells 70 seeded 2 joined 68
ring net vss cells 70 seeded 2 joined 68
ring pad pad_data0 rhio_inout_16ma bonds 1
ring pad pad_iovdd sg13g2_IOPadIOVdd bonds 1
ring bondpads 2
ring end
"""


# ---------------------------------------------------------------------------
# Figure parser
# ---------------------------------------------------------------------------

def parse_figures(text):
    nets, pads, bondpads, ended = {}, {}, None, False
    for line in text.splitlines():
        if not line.startswith("ring"):
            continue
        if ended:
            raise ValueError(f"figure after the end line: {line!r}")
        if line == END:
            ended = True
        elif match := NET.fullmatch(line):
            if match[1] in nets:
                raise ValueError(f"net given twice: {line!r}")
            nets[match[1]] = {"cells": int(match[2]), "seeded": int(match[3]),
                              "joined": int(match[4])}
        elif match := PAD.fullmatch(line):
            if match[1] in pads:
                raise ValueError(f"pad given twice: {line!r}")
            pads[match[1]] = {"master": match[2], "bonds": int(match[3])}
        elif match := BONDPADS.fullmatch(line):
            if bondpads is not None:
                raise ValueError(f"bond pad count given twice: {line!r}")
            bondpads = int(match[1])
        else:
            raise ValueError(f"garbled figure line: {line!r}")

    if not ended:
        raise ValueError("no end line")
    if sorted(nets) != sorted(SUPPLIES):
        raise ValueError(f"supply nets {sorted(nets)}, expected {sorted(SUPPLIES)}")
    if not pads:
        raise ValueError("no pad line")
    if bondpads is None:
        raise ValueError("no bond pad count")
    return {"nets": nets, "pads": pads, "bondpads": bondpads}


def test_parser_reads_sample():
    figures = parse_figures(SAMPLE)
    assert figures["nets"]["vss"] == {"cells": 70, "seeded": 2, "joined": 68}
    assert figures["pads"]["pad_data0"] == {"master": LIBRARY_PAD, "bonds": 1}
    assert figures["bondpads"] == 2


@pytest.mark.parametrize("old, new", [
    ("iovss cells 70 seeded 2 joined 68", "iovss cells 70 seeded 2 joined 6x8"),
    ("ring bondpads 2", "ring bondpads"),
    ("ring pad pad_data0 rhio_inout_16ma bonds 1", "ring pad pad_data0 bonds 1"),
])
def test_parser_rejects_garbled_line(old, new):
    assert old in SAMPLE
    with pytest.raises(ValueError):
        parse_figures(SAMPLE.replace(old, new))


@pytest.mark.parametrize("line", [
    "ring net vdd cells 70 seeded 2 joined 68\n",
    "ring bondpads 2\n",
    "ring end\n",
])
def test_parser_rejects_missing_line(line):
    assert line in SAMPLE
    with pytest.raises(ValueError):
        parse_figures(SAMPLE.replace(line, ""))


# ---------------------------------------------------------------------------
# OpenROAD run
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    assert shutil.which("openroad"), "openroad not found"
    folder = tmp_path_factory.mktemp("ring")
    environment = dict(os.environ, RING_OUTPUT=str(folder))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPT)],
                            cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "openroad.log").write_text(result.stdout + result.stderr)
    return result, folder


@pytest.fixture(scope="module")
def figures(run):
    result, _ = run
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return parse_figures(result.stdout)


def placed_cells(folder):
    text = (folder / "ring.def").read_text()
    section = text[text.index("\nCOMPONENTS"):text.index("\nEND COMPONENTS")]
    return [match[2] for match in COMPONENT.finditer(section)]


def test_run_is_clean(run):
    result, folder = run
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "[ERROR" not in result.stdout + result.stderr
    assert (folder / "ring.def").is_file()


def test_every_rail_joins_every_cell(figures, run):
    _, folder = run
    ring_cells = [master for master in placed_cells(folder) if master != BONDPAD]
    for name in SUPPLIES:
        net = figures["nets"][name]
        assert net["cells"] == len(ring_cells), name
        assert net["joined"] > 0, name
        assert net["seeded"] + net["joined"] == net["cells"], name


def test_every_library_pad_has_a_bond_pad(figures, run):
    _, folder = run
    pads = figures["pads"]
    library_pads = [name for name, pad in pads.items() if pad["master"] == LIBRARY_PAD]
    assert len(library_pads) == placed_cells(folder).count(LIBRARY_PAD) > 0
    for name in library_pads:
        assert pads[name]["bonds"] == 1, name
    assert figures["bondpads"] == sum(pad["bonds"] for pad in pads.values())
    assert figures["bondpads"] == placed_cells(folder).count(BONDPAD)
