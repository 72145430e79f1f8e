# ---------------------------------------------------------------------------
# test_sizing_benches.py: drawn sizes against the schematic benches
# ---------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from padring.sizing import read_sizing

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}

# instance of the bench: (section, width keys multiplied, length key, finger key)
PREDRIVER = {
    "xpun1": ("ls_nmos_w", "ls_nmos_fingers", "gate_l", "ls_nmos_fingers"),
    "xpun2": ("ls_nmos_w", "ls_nmos_fingers", "gate_l", "ls_nmos_fingers"),
    "xpdn1": ("ls_nmos_w", "ls_nmos_fingers", "gate_l", "ls_nmos_fingers"),
    "xpdn2": ("ls_nmos_w", "ls_nmos_fingers", "gate_l", "ls_nmos_fingers"),
    "xpup1": ("ls_pmos_w", None, "gate_l", None),
    "xpup2": ("ls_pmos_w", None, "gate_l", None),
    "xpdp1": ("ls_pmos_w", None, "gate_l", None),
    "xpdp2": ("ls_pmos_w", None, "gate_l", None),
    "xsn":   ("sense_w", None, "sense_l", None),
    "xsp":   ("pull_w", None, "pull_l", None),
    "xsc":   ("cap_w", None, "cap_l", None),
    "xpu1n": ("pu1_nmos_w", None, "gate_l", None),
    "xpu1p": ("pu1_pmos_w", None, "gate_l", None),
    "xpu2n": ("pu_nmos_w", "pu_nmos_fingers", "gate_l", "pu_nmos_fingers"),
    "xpu2p": ("pu_pmos_w", "pu_pmos_fingers", "gate_l", "pu_pmos_fingers"),
    "xpd1n": ("pd1_nmos_w", None, "gate_l", None),
    "xpd1p": ("pd1_pmos_w", None, "gate_l", None),
    "xpd2n": ("pd_nmos_w", None, "gate_l", None),
    "xpd2p": ("pd_pmos_w", None, "gate_l", None),
}
RECEIVER = {
    "xr":    ("rppd_w", None, "rppd_l", None),
    "xcn":   ("clamp_nmos_w", "clamp_nmos_fingers", "st_l", "clamp_nmos_fingers"),
    "xdp":   ("dp_w", None, "dp_l", None),
    "xstp1": ("st_pmos_w", None, "st_l", None),
    "xstp2": ("st_pmos_w", None, "st_l", None),
    "xstp3": ("st_fb_pmos_w", None, "st_l", None),
    "xstn1": ("st_nmos_w", None, "st_l", None),
    "xstn2": ("st_nmos_w", None, "st_l", None),
    "xstn3": ("st_fb_nmos_w", None, "st_l", None),
    "xdsn":  ("down_nmos_w", None, "st_l", None),
    "xdsp":  ("down_pmos_w", None, "st_l", None),
}


def _value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unp]?)", text)
    if match is None:
        raise ValueError(f"unreadable size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def devices(text):
    """Instance name to (w, l, ng) in um of every device line outside the library
    gate subcircuits, and the device sizes inside the hv_ (thick-oxide) gates."""
    found, gates, inside = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1]
            continue
        if words[0] == ".ends":
            inside = None
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if not words[0].lower().startswith("x") or not params:
            continue
        if "w" not in params or "l" not in params:
            raise ValueError(f"device without w or l: {line.strip()}")
        size = (_value(params["w"]), _value(params["l"]), int(params.get("ng", "1")))
        if inside is not None and inside.startswith("hv_"):
            gates.append((inside, line, size))
        elif inside is None or not inside.startswith("lv_"):
            if words[0] in found:
                raise ValueError(f"{words[0]} appears twice")
            found[words[0]] = size
    return found, gates


def mismatches(table, section, found):
    wrong = []
    for name, (width, multiple, length, fingers) in table.items():
        if name not in found:
            wrong.append(f"{name} missing from the bench")
            continue
        w, l, ng = found[name]
        want_w = section[width] * (section[multiple] if multiple else 1)
        want_ng = section[fingers] if fingers else 1
        if abs(w - want_w) > 1e-6 or abs(l - section[length]) > 1e-6 or ng != want_ng:
            wrong.append(f"{name}: bench w={w:g} l={l:g} ng={ng}, drawn "
                         f"w={want_w:g} l={section[length]:g} ng={want_ng}")
    return wrong


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(ROOT / "sizing" / "rhio_inout_16ma.toml")


@pytest.fixture(scope="module")
def benches():
    return {name: devices((ROOT / "benches" / f"{name}_schematic.sp").read_text())
            for name in ("predriver", "receiver")}


def test_predriver_sizes_are_the_benched_ones(sizing, benches):
    assert mismatches(PREDRIVER, sizing["predriver"], benches["predriver"][0]) == []


def test_receiver_sizes_are_the_benched_ones(sizing, benches):
    assert mismatches(RECEIVER, sizing["receiver"], benches["receiver"][0]) == []


def test_driver_half_is_the_drawn_one(sizing, benches):
    """Each copy drives one gate stripe of every finger: half of each driver."""
    d = sizing["driver"]
    found = benches["predriver"][0]
    assert abs(found["xmp"][0] - d["pmos_fingers"] * d["pmos_finger_w"] / 2) < 1e-6
    assert abs(found["xmn"][0] - d["nmos_fingers"] * d["nmos_finger_w"] / 2) < 1e-6
    assert found["xmp"][1] == d["pmos_l"] and found["xmn"][1] == d["nmos_l"]


def test_thick_oxide_gates_are_the_benched_ones(sizing, benches):
    gates = benches["predriver"][1]
    assert gates, "no hv_ gate subcircuit in the pre-driver bench"
    p = sizing["predriver"]
    for _, line, (w, l, _) in gates:
        want = p["gate_pmos_w"] if "sg13_hv_pmos" in line else p["gate_nmos_w"]
        assert abs(w - want) < 1e-6 and abs(l - p["gate_l"]) < 1e-6, line


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_a_changed_size_is_caught_either_way(sizing, benches, step):
    changed = copy.deepcopy(sizing["predriver"])
    changed["pull_l"] += step
    assert mismatches(PREDRIVER, changed, benches["predriver"][0]) == [
        f"xsp: bench w=0.3 l=18 ng=1, drawn w=0.3 l={18 + step:g} ng=1"]


def test_a_changed_finger_count_is_caught(sizing, benches):
    changed = copy.deepcopy(sizing["predriver"])
    changed["pu_pmos_fingers"] = 2
    changed["pu_pmos_w"] = 15.0
    wrong = mismatches(PREDRIVER, changed, benches["predriver"][0])
    assert len(wrong) == 1 and wrong[0].startswith("xpu2p")


def test_missing_instance_and_garbled_lines_fail(sizing):
    assert mismatches(RECEIVER, sizing["receiver"], {}) == [
        f"{name} missing from the bench" for name in RECEIVER]
    with pytest.raises(ValueError, match="without w or l"):
        devices("xr pad rx_in iovss rppd l=2.5u\n")
    with pytest.raises(ValueError, match="unreadable size"):
        devices("xr pad rx_in iovss rppd w=two l=2.5u\n")
    with pytest.raises(ValueError, match="appears twice"):
        devices("xr a b c rppd w=2u l=2.5u\nxr a b c rppd w=2u l=2.5u\n")
