# ---------------------------------------------------------------------------
# test_sizing_benches.py: drawn device lists against the schematic benches
# ---------------------------------------------------------------------------

import re
from collections import Counter, defaultdict, namedtuple
from pathlib import Path

import pytest

from padring.cells.sizing import read_sizing

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parents[1] / "cases"
CELL = "rhio_inout_16ma"
SHARED = {"c2p", "c2p_en", "vdd", "vss", "iovdd", "iovss", "pad"}

# terminals in netlist order: (name, role), role "pair" for the unordered two
MOS = (("d", "pair"), ("g", "g"), ("s", "pair"), ("b", "b"))
RESISTOR = (("p", "pair"), ("n", "pair"), ("b", "b"))
DIODE = (("a", "a"), ("c", "c"))
MODELS = {
    "sg13_lv_nmos": MOS,
    "sg13_lv_pmos": MOS,
    "sg13_hv_nmos": MOS,
    "sg13_hv_pmos": MOS,
    "rppd":         RESISTOR,
    "rsil":         RESISTOR,
    "rhigh":        RESISTOR,
    "dantenna":     DIODE,
    "dpantenna":    DIODE,
}
SCALE = {"t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "": 1e6, "m": 1e3,
         "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}

Element = namedtuple("Element", "name cell nets w l ng")
Subckt = namedtuple("Subckt", "name ports elements")
Device = namedtuple("Device", "model w l nets")


# ---------------------------------------------------------------------------
# netlist reader
# ---------------------------------------------------------------------------

def micron(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)"
                         r"(meg|[tgkmunpf]?)", text.lower())
    if match is None:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def element(words, number):
    name = words[0].lower()
    if not name.startswith("x"):
        raise ValueError(f"line {number}: unsupported element {words[0]}")
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional = [word.lower() for word in words[1:first]]
    if len(positional) < 2 or any("=" not in word for word in words[first:]):
        raise ValueError(f"line {number}: garbled element {' '.join(words)}")
    cell, nets = positional[-1], tuple(positional[:-1])
    params = dict(word.lower().split("=", 1) for word in words[first:])
    if cell not in MODELS:
        if params:
            raise ValueError(f"line {number}: parameters on subcircuit instance {name}")
        return Element(name, cell, nets, None, None, 1)

    if len(nets) != len(MODELS[cell]):
        raise ValueError(f"line {number}: {name} has {len(nets)} terminals, "
                         f"{cell} takes {len(MODELS[cell])}")
    if not {"w", "l"} <= set(params) or not set(params) <= {"w", "l", "ng"}:
        raise ValueError(f"line {number}: {name} needs w and l and takes ng only")
    if not re.fullmatch(r"[1-9][0-9]*", params.get("ng", "1")):
        raise ValueError(f"line {number}: unreadable finger count {params['ng']!r}")
    return Element(name, cell, nets, micron(params["w"]), micron(params["l"]),
                   int(params.get("ng", "1")))


def read_netlist(text, deck=False):
    """Subcircuits of a CDL, or of a SPICE deck, where lines outside the
    subcircuits and the .control block are skipped. Every other line must parse."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    subckts, current, control = {}, None, False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", "$")):
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control:
            continue
        elif head == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"line {number}: garbled .subckt")
            if words[1].lower() in subckts:
                raise ValueError(f"line {number}: subcircuit {words[1]} appears twice")
            current = Subckt(words[1].lower(), tuple(w.lower() for w in words[2:]), [])
        elif head == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is not None and not head.startswith("."):
            current.elements.append(element(words, number))
        elif current is None and not deck:
            raise ValueError(f"line {number}: {words[0]} outside a subcircuit")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subckts


# ---------------------------------------------------------------------------
# flattening
# ---------------------------------------------------------------------------

def expand(subckts, elements, nets, prefix=""):
    """Devices of the elements, one per finger, with terminal names mapped
    through nets. Nets inside a gate subcircuit carry its instance path."""
    for item in elements:
        mapped = tuple(nets.get(net, net) for net in item.nets)
        if item.cell in MODELS:
            for _ in range(item.ng):
                yield Device(item.cell, item.w / item.ng, item.l, mapped)
            continue
        if item.cell not in subckts:
            raise ValueError(f"{prefix}{item.name}: no subcircuit {item.cell}")
        inner = subckts[item.cell]
        if len(inner.ports) != len(mapped):
            raise ValueError(f"{prefix}{item.name}: {len(mapped)} terminals, "
                             f"{item.cell} has {len(inner.ports)}")
        local = {net: f"{prefix}{item.name}/{net}"
                 for part in inner.elements for net in part.nets}
        local.update(zip(inner.ports, mapped))
        yield from expand(subckts, inner.elements, local, f"{prefix}{item.name}/")


def stack_names(devices, ports):
    """Names of nets seen by nothing but transistor drains and sources, and of
    nets inside a gate, built from the devices on them. A NAND stack's middle
    node then reads the same whether drawn as two devices or taken from a gate."""
    roles = defaultdict(list)
    for device in devices:
        for (_, role), net in zip(MODELS[device.model], device.nets):
            roles[net].append((device, role))
    hidden = {net for net, seen in roles.items() if net not in ports and (
        "/" in net or all(role == "pair" and MODELS[device.model] is MOS
                          for device, role in seen))}

    names = {}
    for net in hidden:
        seen = []
        for device, role in roles[net]:
            label = f"{device.model}.{role}"
            if role == "pair":
                gate = device.nets[1] if MODELS[device.model] is MOS else ""
                label += "(" + ("~" if gate in hidden else gate) + ")"
            seen.append(label)
        names[net] = "[" + " ".join(sorted(seen)) + "]"
    return names


def describe(devices, ports):
    """Device keys: model, w and l in nm, fixed terminals, unordered pair."""
    names = stack_names(devices, ports)
    keys = []
    for device in devices:
        fixed, pair = [], []
        for (_, role), net in zip(MODELS[device.model], device.nets):
            net = names.get(net, net)
            if role == "pair":
                pair.append(net)
            else:
                fixed.append((role, net))
        keys.append((device.model, round(device.w * 1000), round(device.l * 1000),
                     tuple(fixed), tuple(sorted(pair))))
    return keys


def text(key):
    model, w, l, fixed, pair = key
    words = [model] + ([] if w is None else [f"w={w / 1000:g}"]) + [f"l={l / 1000:g}"]
    words += [f"{role}={net}" for role, net in fixed]
    if pair:
        words.append(("d/s=" if MODELS[model] is MOS else "ends=") + ",".join(pair))
    return " ".join(words)


# ---------------------------------------------------------------------------
# drawn cell and benches
# ---------------------------------------------------------------------------

def bench_unit(subckts, name):
    if name not in subckts:
        raise ValueError(f"no subcircuit {name} in the bench")
    unit = subckts[name]
    nets = {net: net for net in unit.ports}
    return describe(list(expand(subckts, unit.elements, nets)), set(unit.ports))


def drawn_units(subckts, cell):
    """Device keys of copy A and B, of their driver halves (devices on pad)
    and of the receiver (no copy net, at least one net of its own). Copy nets
    lose their suffix."""
    if cell not in subckts:
        raise ValueError(f"no subcircuit {cell} in the CDL")
    top = subckts[cell]
    units = defaultdict(list)
    for item in top.elements:
        copies = {net[-2:] for net in item.nets if net.endswith(("_a", "_b"))}
        foreign = [net for net in item.nets
                   if net not in SHARED and not net.endswith(("_a", "_b"))]
        if len(copies) > 1 or (copies and foreign):
            raise ValueError(f"{item.name} joins a copy to other nets: {' '.join(item.nets)}")
        if copies:
            suffix = copies.pop()
            units[("driver" if "pad" in item.nets else "predriver") + suffix].append(item)
        elif foreign:
            units["receiver"].append(item)
        else:
            units["supply"].append(item)

    described = {}
    for unit, elements in units.items():
        outside = {net for other, items in units.items() if other != unit
                   for item in items for net in item.nets}
        suffix = unit[-2:] if unit.endswith(("_a", "_b")) else None
        nets = {net: net[:-2] if suffix and net.endswith(suffix) else net
                for item in elements for net in item.nets}
        ports = {nets.get(net, net) for net in outside | set(top.ports)}
        described[unit] = describe(list(expand(subckts, elements, nets)), ports)
    return described


def mismatches(drawn, bench):
    drawn, bench = Counter(drawn), Counter(bench)
    wrong = [f"drawn, not in the bench: {count} x {text(key)}"
             for key, count in sorted((drawn - bench).items())]
    wrong += [f"in the bench, not drawn: {count} x {text(key)}"
              for key, count in sorted((bench - drawn).items())]
    return wrong


def driver_mismatches(drawn, bench):
    """Fingers are compared one by one on each terminal set (model, l and
    terminals) where both sides have as many. Where the counts differ, as
    when a stripe is drawn in rows, the total width of the set is compared."""
    def groups(keys):
        found = defaultdict(list)
        for model, w, l, fixed, pair in keys:
            found[(model, None, l, fixed, pair)].append(w)
        return found

    drawn, bench = groups(drawn), groups(bench)
    wrong = []
    for group in sorted(set(drawn) | set(bench)):
        ours, theirs = drawn.get(group, []), bench.get(group, [])
        if len(ours) == len(theirs):
            wrong += mismatches([group[:1] + (w,) + group[2:] for w in ours],
                                [group[:1] + (w,) + group[2:] for w in theirs])
        elif sum(ours) != sum(theirs):
            wrong.append(f"total w drawn {sum(ours) / 1000:g} in {len(ours)}, bench "
                         f"{sum(theirs) / 1000:g} in {len(theirs)}: {text(group)}")
    return wrong


def devices_in(subckts, cell):
    top = subckts[cell]
    return list(expand(subckts, top.elements, {net: net for net in top.ports}))


# ---------------------------------------------------------------------------
# landed files
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    subckts = read_netlist((ROOT / "cells" / f"{CELL}.cdl").read_text())
    return subckts, drawn_units(subckts, CELL)


@pytest.fixture(scope="module")
def benches():
    return {name: read_netlist((ROOT / "benches" / f"{name}_schematic.sp").read_text(),
                               deck=True)
            for name in ("predriver", "receiver")}


@pytest.mark.parametrize("copy", ["_a", "_b"])
def test_predriver_copy_is_the_benched_one(drawn, benches, copy):
    units = drawn[1]
    assert units["predriver" + copy], f"no pre-driver devices of copy {copy} in the CDL"
    assert mismatches(units["predriver" + copy], bench_unit(benches["predriver"], "predrv")) == []


@pytest.mark.parametrize("copy", ["_a", "_b"])
def test_driver_half_is_the_benched_one(drawn, benches, copy):
    units = drawn[1]
    assert units["driver" + copy], f"no driver devices of copy {copy} in the CDL"
    assert driver_mismatches(units["driver" + copy],
                             bench_unit(benches["predriver"], "drvhalf")) == []


def test_receiver_is_the_benched_one(drawn, benches):
    units = drawn[1]
    assert units["receiver"], "no receiver devices in the CDL"
    assert mismatches(units["receiver"], bench_unit(benches["receiver"], "rx")) == []


def test_every_drawn_device_is_compared(drawn):
    subckts, units = drawn
    compared = sum(len(keys) for unit, keys in units.items() if unit != "supply")
    assert units.get("supply", []) == []
    assert compared == len(devices_in(subckts, CELL))


def test_thick_oxide_gates_are_the_benched_ones(benches):
    p = read_sizing(ROOT / "sizing" / "rhio_inout_16ma.toml")["predriver"]
    gates = {name: unit for name, unit in benches["predriver"].items()
             if name.startswith("hv_")}
    assert gates, "no hv_ gate subcircuit in the pre-driver bench"
    for unit in gates.values():
        for item in unit.elements:
            want = p["gate_pmos_w"] if item.cell == "sg13_hv_pmos" else p["gate_nmos_w"]
            assert item.cell in ("sg13_hv_nmos", "sg13_hv_pmos"), item
            assert abs(item.w - want) < 1e-6 and abs(item.l - p["gate_l"]) < 1e-6, item


# ---------------------------------------------------------------------------
# case netlists
# ---------------------------------------------------------------------------

def case(bench="devices_bench.sp", drawn="devices_drawn.cdl", unit="predrv"):
    bench_subckts = read_netlist((CASES / bench).read_text(), deck=True)
    units = drawn_units(read_netlist((CASES / drawn).read_text()), "devices_cell")
    key = "predriver_a" if unit == "predrv" else "driver_a"
    return units[key], bench_unit(bench_subckts, unit)


def test_case_cell_matches_its_bench():
    drawn, bench = case()
    assert len(drawn) == 15 and mismatches(drawn, bench) == []
    drawn, bench = case(unit="drvhalf")
    assert len(drawn) == 3 and driver_mismatches(drawn, bench) == []


# fault: (fingers, device as drawn, device as changed)
PULL = "sg13_hv_pmos w=0.3 l=18 g=vdd b=iovdd d/s=iovdd,pdn_b"
FAULTS = {
    "added":   (1, None, "sg13_hv_nmos w=1 l=0.45 g=pu b=iovss d/s=iovss,pu_m"),
    "missing": (1, PULL, None),
    "width":   (2, "sg13_hv_nmos w=10 l=0.45 g=pu_c b=iovss d/s=iovss,pu_lsb",
                "sg13_hv_nmos w=11 l=0.45 g=pu_c b=iovss d/s=iovss,pu_lsb"),
    "length":  (1, PULL, "sg13_hv_pmos w=0.3 l=16 g=vdd b=iovdd d/s=iovdd,pdn_b"),
    "swap":    (1, PULL, "sg13_hv_pmos w=0.3 l=18 g=pdn_b b=iovdd d/s=iovdd,vdd"),
    "model":   (1, PULL, "sg13_hv_nmos w=0.3 l=18 g=vdd b=iovdd d/s=iovdd,pdn_b"),
}


def expected(fault, side):
    count, original, changed = FAULTS[fault]
    ours, theirs = (original, changed) if side == "bench" else (changed, original)
    lines = [f"drawn, not in the bench: {count} x {ours}"] if ours else []
    return lines + ([f"in the bench, not drawn: {count} x {theirs}"] if theirs else [])


@pytest.mark.parametrize("side", ["bench", "drawn"])
@pytest.mark.parametrize("fault", list(FAULTS))
def test_a_planted_difference_is_reported(fault, side):
    if side == "bench":
        drawn, bench = case(bench=f"devices_bench_{fault}.sp")
    else:
        drawn, bench = case(drawn=f"devices_drawn_{fault}.cdl")
    assert mismatches(drawn, bench) == expected(fault, side)


def test_a_finger_one_nm_off_is_reported_and_rounding_is_not():
    bench = read_netlist(".subckt u a b g s\nx1 a g s s sg13_hv_nmos w=20.002u l=0.45u ng=2\n"
                         ".ends u\n")
    drawn = [("sg13_hv_nmos", 10000, 450, (("g", "g"), ("b", "s")), ("a", "s"))] * 2
    assert mismatches(drawn, bench_unit(bench, "u")) == [
        "drawn, not in the bench: 2 x sg13_hv_nmos w=10 l=0.45 g=g b=s d/s=a,s",
        "in the bench, not drawn: 2 x sg13_hv_nmos w=10.001 l=0.45 g=g b=s d/s=a,s"]
    bench = read_netlist(".subckt u a b g s\nx1 a g s s sg13_hv_pmos w=192.48u l=0.45u ng=24\n"
                         ".ends u\n")
    drawn = [("sg13_hv_pmos", round(8.02e-06 * 1e9), 450, (("g", "g"), ("b", "s")),
              ("a", "s"))] * 24
    assert mismatches(drawn, bench_unit(bench, "u")) == []


# ---------------------------------------------------------------------------
# driver rows
# ---------------------------------------------------------------------------

ROWS = "sg13_hv_pmos", 450, (("g", "pu"), ("b", "iovdd")), ("iovdd", "pad")


@pytest.mark.parametrize("rows, width, wrong", [
    (3, 8020, []),
    (1, 24060, []),
    (3, 8025, ["total w drawn 24.075 in 3, bench 24.06 in 2: "
               "sg13_hv_pmos l=0.45 g=pu b=iovdd d/s=iovdd,pad"]),
    (1, 24055, ["total w drawn 24.055 in 1, bench 24.06 in 2: "
                "sg13_hv_pmos l=0.45 g=pu b=iovdd d/s=iovdd,pad"]),
])
def test_driver_rows_are_compared_by_total_width(rows, width, wrong):
    model, l, fixed, pair = ROWS
    drawn = [(model, width, l, fixed, pair)] * rows
    bench = [(model, 12030, l, fixed, pair)] * 2
    assert driver_mismatches(drawn, bench) == wrong


def test_driver_fingers_of_equal_count_are_compared_one_by_one():
    model, l, fixed, pair = ROWS
    drawn = [(model, 12000, l, fixed, pair), (model, 12060, l, fixed, pair)]
    bench = [(model, 12030, l, fixed, pair)] * 2
    assert driver_mismatches(drawn, bench) == [
        "drawn, not in the bench: 1 x sg13_hv_pmos w=12 l=0.45 g=pu b=iovdd d/s=iovdd,pad",
        "drawn, not in the bench: 1 x sg13_hv_pmos w=12.06 l=0.45 g=pu b=iovdd d/s=iovdd,pad",
        "in the bench, not drawn: 2 x sg13_hv_pmos w=12.03 l=0.45 g=pu b=iovdd d/s=iovdd,pad"]


def test_a_driver_finger_on_the_other_gate_is_reported():
    drawn, bench = case(drawn="devices_drawn_driver.cdl", unit="drvhalf")
    assert driver_mismatches(drawn, bench) == [
        "total w drawn 8.02 in 1, bench 16.04 in 2: "
        "sg13_hv_pmos l=0.45 g=pu b=iovdd d/s=iovdd,pad",
        "total w drawn 8.02 in 1, bench 0 in 0: "
        "sg13_hv_pmos l=0.45 g=pu_m b=iovdd d/s=iovdd,pad"]


# ---------------------------------------------------------------------------
# unreadable input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("devices_bench_garbled.sp", "xsp has 3 terminals, sg13_hv_pmos takes 4"),
    ("devices_drawn_garbled.cdl", "garbled element"),
])
def test_a_garbled_device_line_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_netlist((CASES / name).read_text(), deck=name.endswith(".sp"))


@pytest.mark.parametrize("bench, drawn, message", [
    ("devices_bench_no_gate.sp", "devices_drawn.cdl", "xpuc: no subcircuit lv_nand2_x1"),
    ("devices_bench.sp", "devices_drawn_no_gate.cdl", "xcore_a1: no subcircuit nand2_x1"),
    ("devices_bench_no_unit.sp", "devices_drawn.cdl", "no subcircuit predrv in the bench"),
])
def test_a_missing_subcircuit_fails(bench, drawn, message):
    with pytest.raises(ValueError, match=message):
        case(bench=bench, drawn=drawn)


@pytest.mark.parametrize("line, message", [
    ("x1 a g s s sg13_hv_nmos w=2u l=0.45u ng=two", "unreadable finger count"),
    ("x1 a g s s sg13_hv_nmos w=2x l=0.45u", "unreadable value"),
    ("x1 a g s s sg13_hv_nmos w=2u", "needs w and l"),
    ("x1 a g s s sg13_hv_nmos w=2u l=0.45u m=2", "needs w and l"),
    ("m1 a g s s sg13_hv_nmos w=2u l=0.45u", "unsupported element"),
    ("x1 a g s inv w=2u", "parameters on subcircuit instance"),
])
def test_an_unreadable_device_fails(line, message):
    with pytest.raises(ValueError, match=message):
        read_netlist(f".subckt u a g s\n{line}\n.ends u\n")


def test_a_device_outside_the_drawn_cell_fails():
    text = (CASES / "devices_drawn.cdl").read_text()
    read_netlist(text)
    with pytest.raises(ValueError, match="line 31: xstray outside a subcircuit"):
        read_netlist(text + "xstray a g s s sg13_hv_nmos w=2u l=0.45u\n")


def test_an_instance_with_the_wrong_terminal_count_fails():
    subckts = read_netlist((CASES / "devices_drawn.cdl").read_text()
                           + ".subckt cell a\nx1 vdd vss a nand2_x1\n.ends cell\n")
    with pytest.raises(ValueError, match="x1: 3 terminals, nand2_x1 has 5"):
        drawn_units(subckts, "cell")


def test_an_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="has no .ends"):
        read_netlist(".subckt u a g s\nx1 a g s s sg13_hv_nmos w=2u l=0.45u\n")


def test_a_device_joining_a_copy_to_other_nets_fails():
    subckts = read_netlist(".subckt cell pad iovss\nx1 pu_a rx_in iovss iovss sg13_hv_nmos "
                           "w=2u l=0.45u\n.ends cell\n")
    with pytest.raises(ValueError, match="x1 joins a copy to other nets"):
        drawn_units(subckts, "cell")
