# ---------------------------------------------------------------------------
# test_padcap_hand.py: pad capacitance against a hand calculation
# ---------------------------------------------------------------------------

import functools
import math
import re
from pathlib import Path

import pytest

from .conftest import devices, number

# The wires are more than half of the pad, so a driver half left out moves the sum by
# only about 20 %. The tolerance is kept at 10 % to catch that.
TOLERANCE = 0.10
EPSILON0 = 8.8541878176e-12
EPSILON_SI = 11.8 * EPSILON0
CHARGE = 1.6021918e-19
BOLTZMANN = 1.3806505e-23
KELVIN = 273.15
MOS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}
ENTRY = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


# ---------------------------------------------------------------------------
# kit models
# ---------------------------------------------------------------------------

def header_settings(header):
    """Model libraries (file name to path and section) and temperature of a header."""
    libraries, temperature = {}, None
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            libraries[Path(words[1]).name] = (Path(words[1]), words[2])
        elif len(words) == 2 and words[0].lower() == ".temp":
            temperature = float(words[1])
    return libraries, temperature


def corner_params(path, section):
    """The .param values of one section of a corner library."""
    values, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            inside = words[1] == section
        elif words and words[0].lower() == ".endl":
            inside = False
        elif inside and words and words[0].lower() == ".param":
            name, value = "".join(words[1:]).split("=")
            values[name] = float(value)
    return values


class ModelCard:
    """One .model card of the kit, its expressions evaluated on demand."""

    def __init__(self, path, name, scope):
        lines = path.read_text().splitlines()
        first = next(index for index, line in enumerate(lines)
                     if line.split()[:2] == [".model", name])
        text = [lines[first]]
        for line in lines[first + 1:]:
            if not line.startswith("+"):
                break
            text.append(line[1:])
        self.entries = {key.lower(): value.strip("'")
                        for key, value in ENTRY.findall(" ".join(text))}
        self.scope = scope

    def __getitem__(self, key):
        return float(eval(self.entries[key], {"__builtins__": {}}, dict(self.scope)))


@functools.cache
def mos_cards(header, pre_layout):
    libraries, _ = header_settings(header)
    path, section = libraries["cornerMOShv.lib"]
    scope = {**corner_params(path, section), "pre_layout": pre_layout, "ng": 1, "rfmode": 0}
    parameters = path.parent / "sg13g2_moshv_parm.lib"
    return {kind: ModelCard(parameters, model, scope) for kind, model in MOS.items()}


# ---------------------------------------------------------------------------
# junctions and overlap
# ---------------------------------------------------------------------------

def depletion_charge(zero_bias, built_in, grading, reverse):
    return zero_bias * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)


def juncap_part(card, part, temperature):
    """Built-in voltage and zero-bias capacitance of one JUNCAP2 part at temperature."""
    reference = KELVIN + card["trj"]
    device = KELVIN + temperature
    ratio = device / reference
    thermal_reference = BOLTZMANN * reference / CHARGE
    thermal = BOLTZMANN * device / CHARGE
    gap_reference = card[f"phig{part}"] - 7.02e-4 * reference ** 2 / (1108 + reference)
    gap = card[f"phig{part}"] - 7.02e-4 * device ** 2 / (1108 + device)
    factor = ratio ** 1.5 * math.exp(0.5 * (gap_reference / thermal_reference - gap / thermal))
    built_in = card[f"vbir{part}"] * ratio - 2 * thermal * math.log(factor)
    zero_bias = card[f"cjor{part}"] * (card[f"vbir{part}"] / built_in) ** card[f"p{part}"]
    return built_in, zero_bias


def junction_charge(card, temperature, area, perimeter, width, swing):
    """Charge of one MOS junction over a reverse-bias swing from 0 V."""
    assert card["swjuncap"] == 3, "the geometry below holds for SWJUNCAP = 3 only"

    # SWJUNCAP = 3 takes PD with the gate edge included, so PSP's STI edge is PD - WE
    # and its gate edge WE (WVARO is zero in these cards)
    effective = width - 2 * card["wot"]
    lengths = {"bot": area, "sti": max(perimeter - effective, 0.0), "gat": effective}
    total = 0.0
    for part, size in lengths.items():
        built_in, zero_bias = juncap_part(card, part, temperature)
        total += size * depletion_charge(zero_bias, built_in, card[f"p{part}"], swing)
    return total


def overlap_charge(card, width, swing):
    """Gate-drain overlap charge over a swing that depletes the overlap doping."""
    oxide = card["epsroxo"] * EPSILON0 / card["toxovo"]
    overlap = oxide * (width - 2 * card["wot"] + card["dwq"]) * card["lov"]

    # depletion approximation with NOVO, which lowers the NMOS overlap by about a quarter
    body = math.sqrt(2 * CHARGE * EPSILON_SI * card["novo"]) / oxide
    root = (-body + math.sqrt(body ** 2 + 4 * swing)) / 2
    return overlap * (swing - root ** 2)


def dpantenna_charge(models, area, perimeter, swing):
    """Charge of a dpantenna over a reverse-bias swing, temperature neglected."""
    text = (models / "diodes.lib").read_text()
    charge = 0.0
    for model, size in (("dparea", area * 1e12), ("dpperim", perimeter * 1e6)):
        card = re.search(rf"\.MODEL {model} D \(([^)]*)\)", text).group(1)
        values = {key.lower(): float(value) for key, value in ENTRY.findall(card)}
        charge += size * depletion_charge(values["cj"], values["vj"], values["m"], swing)
    return charge


# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------

def capacitors(netlist, node):
    """Extracted capacitors on one node: the far node and the value."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("C") and node in words[1:3]:
            far = words[2] if words[1] == node else words[1]
            found.append((far, number(words[3])))
    return found


def mos_terminals(netlist, node):
    """MOS terminals on one node: kind, gate, area, perimeter and width."""
    found = []
    for kind in MOS:
        for _, (drain, gate, source, _), params in devices(netlist, kind):
            for terminal, suffix in ((drain, "d"), (source, "s")):
                if terminal == node:
                    found.append((kind, gate, number(params["a" + suffix]),
                                  number(params["p" + suffix]), number(params["w"]),
                                  int(params.get("pre_layout", 1))))
    return found


def hand_parts(header, netlist, vddio):
    """Pad capacitance by parts, in F, with the driver off."""
    libraries, temperature = header_settings(header)
    models = libraries["cornerMOShv.lib"][0].parent
    parts = dict.fromkeys(("wire", "nmos junction", "pmos junction", "overlap", "behind rppd"), 0.0)

    # wires on the pad
    # A capacitor from pad to rx_in is left out, because both of its ends swing together.
    parts["wire"] = sum(value for far, value in capacitors(netlist, "pad") if far != "rx_in")

    # driver and clamp devices
    for node in ("pad", "rx_in"):
        for kind, gate, area, perimeter, width, pre_layout in mos_terminals(netlist, node):
            card = mos_cards(header, pre_layout)[kind]
            junction = junction_charge(card, temperature, area, perimeter, width, vddio) / vddio
            overlap = overlap_charge(card, width, vddio) / vddio if gate != node else 0.0
            if node == "rx_in":
                parts["behind rppd"] += junction + overlap
            else:
                parts[kind.removeprefix("sg13_hv_") + " junction"] += junction
                parts["overlap"] += overlap

    # rx_in: wires, antenna diode and receiver gates
    parts["behind rppd"] += sum(value for far, value in capacitors(netlist, "rx_in")
                                if far != "pad")
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 3 and words[0].startswith("X") and words[3] == "dpantenna":
            params = dict(word.split("=", 1) for word in words[4:])
            length, width = number(params["l"]), number(params["w"])
            parts["behind rppd"] += dpantenna_charge(models, length * width, 2 * (length + width),
                                                     vddio) / vddio

    # Each receiver gate is counted at its full oxide capacitance. This is an upper bound,
    # since the gate spends part of the ramp in depletion.
    for kind in MOS:
        for _, (_, gate, _, _), params in devices(netlist, kind):
            if gate == "rx_in":
                card = mos_cards(header, int(params.get("pre_layout", 1)))[kind]
                oxide = card["epsroxo"] * EPSILON0 / card["toxo"]
                parts["behind rppd"] += oxide * number(params["w"]) * number(params["l"])
    return parts


# ---------------------------------------------------------------------------
# test
# ---------------------------------------------------------------------------

def test_padcap_against_hand(bench_run, corner):
    bench = bench_run("inout_16ma_padcap", corner)
    parts = hand_parts(bench.header, bench.netlist, bench.vddio)
    hand = sum(parts.values()) * 1e12
    measured = bench.figure("pad_pf")

    print(f"\n{corner}: vddio {bench.vddio} V")
    for name, value in parts.items():
        print(f"  {name:<14} {value * 1e15:8.1f} fF")
    print(f"  {'hand':<14} {hand * 1e3:8.1f} fF")
    print(f"  {'measured':<14} {measured * 1e3:8.1f} fF  ({measured / hand - 1:+.1%})")
    assert measured == pytest.approx(hand, rel=TOLERANCE)
