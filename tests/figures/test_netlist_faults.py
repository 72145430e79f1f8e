# ---------------------------------------------------------------------------
# test_netlist_faults.py: planted netlist faults against the bench figures
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from padring.bench.inout import powerdown_settled, receiver, truth
from padring.bench.measure import MeasureError
from padring.spec import bound, rows
from padring.spice.runner import Setting

from .conftest import ROOT, number

FAULTS = ROOT / "tests" / "faults"
CELL   = "rhio_inout_16ma"
CORNER = "tt"
BANNER = "# deliberate test bug:"
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KEEP   = "-"
MOVE   = ">"
NET    = re.compile(r"^\$?[A-Za-z_][A-Za-z0-9_]*$")


class FaultError(Exception):
    pass


# ---------------------------------------------------------------------------
# fault files
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    number: int
    model: str
    gate: str
    ends: tuple
    width: float
    old: str | None
    new: str | None


def size(text):
    """A SPICE length such as 1.12u, in m."""
    try:
        value = number(text)
    except ValueError:
        raise FaultError(f"{text!r} is no length") from None
    if not math.isfinite(value) or value <= 0:
        raise FaultError(f"{text!r} is no positive length")
    return value


def read_fault(path):
    """Rules of a fault file: model, gate, both ends, total width and change.

    Each rule matches every device of the model with that gate and those two
    ends in either order, and the widths of the matches must add up to the
    width given. A net written $name has no label; the first rule that meets
    it takes it from its matches. The change is a new gate net, or END>NET
    to move the end written END onto NET, or - to leave the matches alone.
    """
    path = Path(path)
    if not path.is_file():
        raise FaultError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(BANNER):
        raise FaultError(f"{path} does not begin with {BANNER!r}")

    found = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path.name}:{number}"
        if len(words) != 6:
            raise FaultError(f"{where}: {len(words)} columns, not 6")
        model, gate, end, other, width, change = words
        if model not in MODELS:
            raise FaultError(f"{where}: no model {model}")
        old, new = None, None
        if change != KEEP:
            old, _, new = change.rpartition(MOVE)
            old = old or gate
            if old not in (gate, end, other) or old in (end, other) and end == other:
                raise FaultError(f"{where}: {change!r} moves no terminal of the rule")
        for net in (gate, end, other) + ((new,) if new else ()):
            if not NET.match(net):
                raise FaultError(f"{where}: {net!r} is no net")
        try:
            total = size(width)
        except FaultError as error:
            raise FaultError(f"{where}: {error}") from None
        found.append(Rule(number, model, gate, (end, other), total, old, new))

    if not any(rule.new for rule in found):
        raise FaultError(f"{path} moves no terminal")
    return found


# ---------------------------------------------------------------------------
# planting
# ---------------------------------------------------------------------------

def _bindings(rule, terminals, taken, reserved):
    """Every way one device meets a rule, as the new nets each way takes."""
    drain, gate, source = terminals
    for ends in ((drain, source), (source, drain)):
        new = {}
        for token, net in zip((rule.gate,) + rule.ends, (gate,) + ends):
            if not token.startswith("$"):
                meets = token == net
            elif token in taken:
                meets = taken[token] == net
            elif token in new:
                meets = new[token] == net
            else:
                meets = net not in reserved and net not in taken.values() \
                    and net not in new.values()
                new[token] = net
            if not meets:
                break
        else:
            yield frozenset(new.items())


def plant(fault, netlist):
    """The netlist text with the fault's terminals moved, and each move made.

    A new $name never takes a port of the cell, a net the file writes out or
    one an earlier rule took. It can take any other labelled net, so the
    rules must be ordered to leave no such match.
    """
    rules = read_fault(fault)
    name = Path(fault).name
    lines = Path(netlist).read_text().splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    if len(heads) != 1 or heads[0][1] != CELL:
        raise FaultError(f"{netlist} does not hold {CELL} alone")
    ports = set(heads[0][2:])

    placed = [(index, line.split()) for index, line in enumerate(lines)]
    placed = [(index, words) for index, words in placed
              if len(words) > 5 and words[0].startswith("X") and words[5] in MODELS]
    nets = ports | {net for _, words in placed for net in words[1:5]}
    written = {token for rule in rules for token in (rule.gate, *rule.ends, rule.new)
               if token and not token.startswith("$")}
    unknown = sorted(written - nets)
    if unknown:
        raise FaultError(f"{name}: {', '.join(unknown)} is no net of {netlist}")
    reserved = ports | written

    taken = {}
    moves = {}
    for rule in rules:
        where = f"{name}:{rule.number}"
        matches = {}
        for index, words in placed:
            if words[5] != rule.model:
                continue
            ways = set(_bindings(rule, words[1:4], taken, reserved))
            if len(ways) > 1:
                raise FaultError(f"{where}: {words[0]} meets the rule in two ways")
            if ways:
                matches[index] = ways.pop()
        if not matches:
            raise FaultError(f"{where}: no {rule.model} with gate {rule.gate} "
                             f"between {rule.ends[0]} and {rule.ends[1]}")
        if len(set(matches.values())) != 1:
            devices = " ".join(lines[index].split()[0] for index in matches)
            raise FaultError(f"{where}: {devices} disagree on the nets the rule finds")

        width = 0.0
        for index in matches:
            params = dict(word.split("=", 1) for word in lines[index].split()[6:] if "=" in word)
            if "w" not in params:
                raise FaultError(f"{where}: {lines[index].split()[0]} has no width")
            width += size(params["w"])
        if not math.isclose(width, rule.width, rel_tol=1e-6):
            devices = " ".join(lines[index].split()[0] for index in matches)
            raise FaultError(f"{where}: {devices} are {width * 1e6:.4g} um wide, "
                             f"not {rule.width * 1e6:.4g} um")
        taken.update(next(iter(matches.values())))

        if rule.new:
            net, old = (taken.get(token, token) for token in (rule.new, rule.old))
            if net.startswith("$"):
                raise FaultError(f"{where}: {net} is not found before it is used")
            for index in matches:
                words = lines[index].split()
                if index in moves:
                    raise FaultError(f"{where}: {words[0]} is moved twice")
                # terminal words: drain 1, gate 2, source 3
                position = 2 if rule.old == rule.gate else (1 if words[1] == old else 3)
                if words[position] == net:
                    raise FaultError(f"{where}: {words[0]} is on {net} already")
                moves[index] = (position, net)

    # swap the one terminal word, so that the rest of the line stays as extracted
    made = []
    for index, (position, net) in sorted(moves.items()):
        parts = re.split(r"(\s+)", lines[index])
        made.append((parts[0], ("drain", "gate", "source")[position - 1],
                     parts[2 * position], net))
        parts[2 * position] = net
        lines[index] = "".join(parts)
    return "\n".join(lines) + "\n", made


def faulted(bench, fault, folder):
    """A setting of the bench's tt run on a copy of its netlist with the fault."""
    netlist = folder / "cells.spice"
    text, made = plant(FAULTS / f"netlist_{fault}.txt", bench.netlist)
    netlist.write_text(text)
    for device, terminal, old, new in made:
        print(f"{fault}: {device} {terminal} {old} -> {new}")
    return Setting(corner=CORNER, vdd=bench.vdd, vddio=bench.vddio,
                   temp=bench.temp, header=bench.header,
                   netlist=netlist, folder=folder)


def judged(row, bench_run):
    """The sign-off run at tt of the bench that a specification row judges, and its figure."""
    bench, _, figure = rows()[row]["figure"].partition(".")
    return bench_run(bench, CORNER), figure


# ---------------------------------------------------------------------------
# planting on a small netlist and on the sign-off's
# ---------------------------------------------------------------------------

SMALL = """* small
.subckt rhio_inout_16ma a b iovss
X0 n1 a iovss iovss sg13_hv_nmos w=1u l=0.45u
X1 n1 b n2 iovss sg13_hv_nmos w=1u l=0.45u
X2 n2 b n1 iovss sg13_hv_nmos w=1u l=0.45u
X3 iovss a n3 iovss sg13_hv_nmos w=1u l=0.45u
C0 n1 iovss 1f
.ends rhio_inout_16ma
"""


def small_fault(folder, text):
    (folder / "cells.spice").write_text(SMALL)
    path = folder / "fault.txt"
    path.write_text(text)
    return path, folder / "cells.spice"


def test_plant_moves_one_end(tmp_path):
    fault, netlist = small_fault(tmp_path, f"{BANNER} x\nsg13_hv_nmos a n1 iovss 1u iovss>n3\n")
    text, made = plant(fault, netlist)
    assert made == [("X0", "source", "iovss", "n3")]
    assert "X0 n1 a n3 iovss sg13_hv_nmos w=1u l=0.45u" in text.splitlines()


def test_plant_moves_every_finger(tmp_path):
    fault, netlist = small_fault(tmp_path, f"{BANNER} b to a\nsg13_hv_nmos b n1 $x 2u a\n")
    text, made = plant(fault, netlist)
    assert made == [("X1", "gate", "b", "a"), ("X2", "gate", "b", "a")]
    changed = [(old, new) for old, new in zip(SMALL.splitlines(), text.splitlines()) if old != new]
    assert changed == [("X1 n1 b n2 iovss sg13_hv_nmos w=1u l=0.45u",
                        "X1 n1 a n2 iovss sg13_hv_nmos w=1u l=0.45u"),
                       ("X2 n2 b n1 iovss sg13_hv_nmos w=1u l=0.45u",
                        "X2 n2 a n1 iovss sg13_hv_nmos w=1u l=0.45u")]


REFUSALS = (
    ("sg13_hv_nmos b n1 n2 2u a\n",                 "does not begin"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n2 2u\n",      "5 columns"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n2 wide a\n",  "no length"),
    (f"{BANNER} x\nnfet b n1 n2 2u a\n",            "no model"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n2 2u -\n",    "moves no terminal"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n2 2u n3>a\n", "moves no terminal of the rule"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n9 2u a\n",    "n9 is no net"),
    (f"{BANNER} x\nsg13_hv_pmos b n1 n2 2u a\n",    "no sg13_hv_pmos"),
    (f"{BANNER} x\nsg13_hv_nmos b iovss n1 1u a\n", "no sg13_hv_nmos"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n2 1u a\n",    "2 um wide, not 1 um"),
    (f"{BANNER} x\nsg13_hv_nmos a iovss $x 2u b\n", "disagree"),
    (f"{BANNER} x\nsg13_hv_nmos b $x $y 2u a\n",    "two ways"),
    (f"{BANNER} x\nsg13_hv_nmos b n1 n2 2u b\n",    "on b already"),
)


@pytest.mark.parametrize(("body", "message"), REFUSALS,
                         ids=[message.replace(" ", "_") for _, message in REFUSALS])
def test_plant_refuses(tmp_path, body, message):
    fault, netlist = small_fault(tmp_path, body)
    with pytest.raises(FaultError, match=message):
        plant(fault, netlist)


def test_plant_refuses_missing_file(tmp_path):
    (tmp_path / "cells.spice").write_text(SMALL)
    with pytest.raises(FaultError, match="not found"):
        plant(tmp_path / "absent.txt", tmp_path / "cells.spice")


@pytest.mark.parametrize(("fault", "moved"), [
    ("schmitt_gate_on_oe", 1),
    ("schmitt_source_on_oe", 1),
    ("schmitt_feedback_on_oe", 1),
    ("pdn_inverter_open_a", 1),
    ("pd_hold_removed_b", 2),
])
def test_fault_files_meet_signoff_netlist(bench_run, fault, moved):
    bench = bench_run("inout_16ma_truth", CORNER)
    original = bench.netlist.read_text().splitlines()
    text, made = plant(FAULTS / f"netlist_{fault}.txt", bench.netlist)
    changed = [line for old, line in zip(original, text.splitlines()) if old != line]
    print("\n".join(changed))
    assert len(made) == len(changed) == moved


# ---------------------------------------------------------------------------
# Schmitt trigger tied to OE
# ---------------------------------------------------------------------------

def test_schmitt_feedback_on_oe_hysteresis(bench_run, tmp_path):
    row = "inout_16ma_hysteresis"
    bench, figure = judged(row, bench_run)
    least = bound(row, "min", "V", corner=CORNER)
    print(f"unfaulted {figure} = {bench.figure(figure):.3f} V")
    assert bench.figure(figure) >= least

    figures = receiver(faulted(bench, "schmitt_feedback_on_oe", tmp_path))
    print(f"faulted {figure} = {figures[figure]:.3f} V")
    assert figures[figure] < least


def test_schmitt_source_on_oe_loopback(bench_run, tmp_path):
    row = "inout_16ma_loopback"
    bench, figure = judged(row, bench_run)
    most = bound(row, "max", "rows", corner=CORNER)
    print(f"unfaulted {figure} = {bench.figure(figure):.0f}")
    assert bench.figure(figure) <= most

    figures = truth(faulted(bench, "schmitt_source_on_oe", tmp_path))
    print(f"faulted {figure} = {figures[figure]:.0f}")
    assert figures[figure] > most


# With OE low the lower NMOS gated by OE is off, so the trigger never falls.
# The receiver bench then stops without a figure, which fails its rows in the
# sign-off as a run that gave no value.
def test_schmitt_gate_on_oe_stops_receiver(bench_run, tmp_path):
    bench, _ = judged("inout_16ma_hysteresis", bench_run)
    with pytest.raises(MeasureError, match="p2c rose 0 and fell 0 times"):
        receiver(faulted(bench, "schmitt_gate_on_oe", tmp_path))


# ---------------------------------------------------------------------------
# power-down hold
# ---------------------------------------------------------------------------

# Only the settled run from the unsafe level-shifter start is simulated. The
# bench's static_ua is the largest of every settled current, so a current of
# this run above the row's max fails that row as well.
@pytest.mark.parametrize("fault", ["pdn_inverter_open_a", "pd_hold_removed_b"])
def test_powerdown_hold_fault(bench_run, tmp_path, fault):
    row = "inout_16ma_powerdown_static"
    bench, figure = judged(row, bench_run)
    most = bound(row, "max", "uA", corner=CORNER)
    unfaulted = {name: bench.figure(name)
                 for name in (figure, "i_low_unsafe_ua", "i_high_unsafe_ua")}
    print("unfaulted " + ", ".join(f"{name} = {value:.3g} uA" for name, value in unfaulted.items()))
    assert max(unfaulted.values()) <= most

    currents = powerdown_settled(faulted(bench, fault, tmp_path), "unsafe")
    settled = {f"{name}_unsafe_ua": value * 1e6 for name, value in currents.items()}
    print("faulted " + ", ".join(f"{name} = {value:.3g} uA" for name, value in settled.items()))
    assert max(settled.values()) > most
