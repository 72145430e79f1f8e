# ---------------------------------------------------------------------------
# test_study.py: node list, searches, figures, pairs and failed runs
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from padring.spice.runner import Setting, SpiceError
from padring.upset import study as study_module
from padring.upset.netlist import (Circuit, Device, NetlistError, Node, classify_inout,
                                   classify_kit, correspond, flatten, struck_nodes)
from padring.upset.study import (CHARGE, FLOOR, NEAR, PRECISION, Run, Search, Strike,
                                 StudyError, Subject, agrees, least_charges, node_distance,
                                 pairs_to_strike, strike_lines)

CASES = Path(__file__).resolve().parents[1] / "cases"
ROOT = Path(__file__).resolve().parents[2]


# ---------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------

def test_flatten_names_inner_nets_by_path():
    circuit = flatten((CASES / "upset_cell.sp").read_text(), "cell")
    assert {device.name for device in circuit.devices} == {"xinv.xn", "xinv.xm", "xinv.xp", "xd"}
    nodes, skipped = struck_nodes(circuit, {n: n for n in circuit.nets()},
                                  lambda name: ("-", "pad"))
    kinds = {node.net: node.kinds for node in nodes}
    assert kinds == {"out": "np", "xinv.mid": "n"}
    assert {(s.net, s.reason) for s in skipped} >= {("in", "no diffusion"),
                                                    ("vdd", "supply, held by its source")}
    out = next(node for node in nodes if node.net == "out")
    assert out.returns("-") == ("vss",) and out.returns("+") == ("vdd",)


@pytest.mark.parametrize(("case", "message"), [
    ("upset_unknown_model.sp", "unknown model"),
    ("upset_no_ends.sp",       "has no .ends"),
    ("upset_terminals.sp",     "terminals, not 4"),
])
def test_garbled_netlists_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        flatten((CASES / case).read_text(), "cell")


def mos(name, drain, gate, source, kind="n"):
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    return Device(name, model, (drain, gate, source, "vss"))


def test_correspond_follows_devices_from_labelled_nets():
    layout = Circuit("c", (), [mos("a", "net_1", "in", "vss"), mos("b", "out", "net_1", "vss")])
    schematic = Circuit("c", (), [mos("x", "mid", "in", "vss"), mos("y", "out", "mid", "vss")])
    mapping = correspond(layout, schematic, {"in": "in", "out": "out", "vss": "vss"})
    assert mapping["net_1"] == "mid"


def test_correspond_fails_on_two_fitting_nets():
    layout = Circuit("c", (), [mos("a", "net_1", "in", "vss"), mos("b", "net_2", "in", "vss")])
    schematic = Circuit("c", (), [mos("x", "m1", "in", "vss"), mos("y", "m2", "in", "vss")])
    with pytest.raises(NetlistError, match="no single schematic net fits"):
        correspond(layout, schematic, {"in": "in", "vss": "vss"})


def test_the_extracted_cell_names_every_struck_node():
    """Every node of the landed netlist gets a schematic name, copy and function."""
    netlist = ROOT / "build" / "extracted" / "rhio_inout_16ma.spice"
    if not netlist.is_file():
        pytest.skip("signoff extract has not run; the sign-off's study covers this netlist")
    circuit = flatten(netlist.read_text(), "rhio_inout_16ma")
    schematic = flatten((ROOT / "cells" / "rhio_inout_16ma.cdl").read_text(),
                        "rhio_inout_16ma", separator="/")
    names = set(schematic.nets())
    mapping = correspond(circuit, schematic, {n: n for n in circuit.nets() if n in names})
    nodes, _ = struck_nodes(circuit, mapping, classify_inout)
    assert len({node.schematic for node in nodes}) == len(nodes)


@pytest.mark.parametrize(("name", "expected"), [
    ("pu_ls_a", ("a", "pu")), ("pdn_b", ("b", "control")), ("pdn_b_a", ("a", "control")),
    ("oen_b", ("b", "pd")), ("xcore_a_pu1/_net0", ("a", "pu")), ("rx_st", ("-", "receiver")),
])
def test_classify_inout(name, expected):
    assert classify_inout(name) == expected


@pytest.mark.parametrize("name", ["pu_ls_c", "spare_a", "nokit"])
def test_classify_unknown_nets_fail(name):
    with pytest.raises(NetlistError):
        classify_inout(name)
    with pytest.raises(NetlistError):
        classify_kit(name)


# ---------------------------------------------------------------------------
# searches and figures
# ---------------------------------------------------------------------------

def test_search_meets_its_precision_and_never_overstates():
    search = Search("n", "-", "drive_high", "mid")
    critical = 0.7e-12
    steps = 0
    while (charge := search.charge()) is not None:
        search.record(charge, charge >= critical)
        steps += 1
    assert critical <= search.high <= critical * PRECISION
    assert steps <= 6


def test_search_stops_at_the_floor():
    search = Search("n", "-", "drive_high", "mid")
    search.record(search.charge(), True)
    assert search.charge() is None and search.high == FLOOR


@pytest.mark.parametrize("order", [(0.3e-12, 0.5e-12), (0.5e-12, 0.3e-12)])
def test_least_charge_in_either_order(order):
    found = {("a", "-", "drive_high", c): None for c in ("mid", "level", "edge", "p2c")}
    found[("a", "-", "drive_high", "level")] = order[0]
    found[("b", "+", "hold_low", "level")] = order[1]
    figures = least_charges(found)
    assert figures["qcrit_level_min_pc"] == pytest.approx(0.3)
    assert figures["qcrit_min_pc"] == pytest.approx(CHARGE * 1e12)


def test_a_criterion_never_judged_fails():
    with pytest.raises(StudyError, match="edge"):
        least_charges({("a", "-", "drive_high", c): None for c in ("mid", "level", "p2c")})


# ---------------------------------------------------------------------------
# pairs
# ---------------------------------------------------------------------------

def node(net, copy, function, kinds="n"):
    return Node(net, net, copy, function, kinds, (("n", "iovss"), ("p", "iovdd")))


@pytest.mark.parametrize(("gap", "near"), [(NEAR - 0.01, True), (NEAR + 0.01, False)])
def test_near_pairs_at_the_limit(gap, near):
    diffusion = {"x": [[0, 0, 1, 1]], "y": [[1 + gap, 0, 2 + gap, 1]]}
    pairs = pairs_to_strike([node("x", "a", "pu"), node("y", "a", "pd")], diffusion)
    assert bool(pairs) is near


def test_pairs_across_copies_of_one_function_at_any_distance():
    diffusion = {"x": [[0, 0, 1, 1]], "y": [[50, 0, 51, 1]], "z": [[70, 0, 71, 1]]}
    pairs = pairs_to_strike([node("x", "a", "pu"), node("y", "b", "pu"),
                             node("z", "b", "pd")], diffusion)
    assert [(a.net, b.net) for a, b, _ in pairs] == [("x", "y")]
    assert pairs[0][2] == pytest.approx(49.0)


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_distance_is_the_nearest_box_either_way(order):
    diffusion = {"x": [[0, 0, 1, 1], [10, 10, 11, 11]], "y": [[4, 5, 5, 6], [30, 0, 31, 1]]}
    assert node_distance(diffusion, *order) == pytest.approx(5.0)


def test_distance_without_diffusion_fails():
    with pytest.raises(StudyError):
        node_distance({"x": [[0, 0, 1, 1]]}, "x", "y")


@pytest.mark.parametrize(("first", "second", "agree"), [
    ({"pad": 0.2}, {"pad": 0.05}, True), ({"pad": 0.05}, {"pad": 0.2}, True),
    ({"pad": 0.2}, {"pad": -0.2}, False), ({"pad": 0.2}, {"pad": 0.005}, False),
    ({"pu_a": -0.5}, {"pu_b": -0.5}, False),
])
def test_agreeing_disturbances(first, second, agree):
    assert agrees(first, second) is agree


# ---------------------------------------------------------------------------
# strikes and failed runs
# ---------------------------------------------------------------------------

def subject():
    return Subject(deck="inout_16ma_upset", nodes=(node("x", "a", "pu", "np"),), skipped=(),
                   ports=("pad", "iovss", "iovdd"), watch=(), holder={"": "", "n": "", "p": ""})


def test_strike_runs_across_its_junction():
    lines = strike_lines(subject(), (Strike("x", "-", 1.8e-12),)).splitlines()
    assert lines[0].startswith("Istrike0 xdut.x iovss exp(0 0.01 ")
    assert lines[1] == "Dstrike0_0 iovss xdut.x strike_junction"
    lines = strike_lines(subject(), (Strike("x", "+", 1.8e-12),)).splitlines()
    assert lines[0].startswith("Istrike0 iovdd xdut.x ")
    assert lines[1] == "Dstrike0_0 xdut.x iovdd strike_junction"


@pytest.mark.parametrize("strike", [Strike("y", "-", 1e-12), Strike("x", "*", 1e-12),
                                    Strike("x", "-", 0.0)])
def test_bad_strikes_fail(strike):
    with pytest.raises(StudyError):
        strike_lines(subject(), (strike,))


def setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return Setting("tt", 1.2, 3.3, 25.0, header, header, tmp_path)


def test_a_run_that_fails_fails_the_study(tmp_path, monkeypatch):
    def stalled(deck, folder, name):
        raise SpiceError("ngspice reported: 1 : condition met: stop after 1000")

    monkeypatch.setattr(study_module, "run", stalled)
    with pytest.raises(StudyError, match="unstruck run"):
        study_module.study(subject(), setting(tmp_path), workers=2, log=lambda line: None)


def test_a_missing_table_is_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(study_module, "run", lambda deck, folder, name: "")
    pool = study_module.Pool(subject(), setting(tmp_path), 1)
    result, = pool.map([Run("drive_high", (), 1e-9)], {})
    assert "not found" in result.error and pool.failed == [result]


def test_garbled_table_is_a_failed_run(tmp_path, monkeypatch):
    def garbled(deck, folder, name):
        (Path(folder) / "strike.txt").write_text("time v(pad) v(p2c)\n0 1 x\n1 1 1\n")
        return ""

    monkeypatch.setattr(study_module, "run", garbled)
    pool = study_module.Pool(subject(), setting(tmp_path), 1)
    result, = pool.map([Run("drive_high", (), 1e-9)], {})
    assert "no number" in result.error


def test_the_run_limit_is_a_count(tmp_path, monkeypatch):
    monkeypatch.setattr(study_module, "RUN_LIMIT", 3)
    pool = study_module.Pool(subject(), setting(tmp_path), 1)
    with pytest.raises(StudyError, match="limit of 3"):
        pool.map([Run("drive_high", (), 1e-9)] * 4, {})


# ---------------------------------------------------------------------------
# the whole study on a stand-in for ngspice
# ---------------------------------------------------------------------------

STAND_IN_CRITICAL = 0.5e-12   # C that flips the pad of the stand-in cell


def stand_in(deck, folder, name):
    """Writes the waveforms of a cell whose pad flips for 1 ns after a strike on
    node x of at least STAND_IN_CRITICAL, and follows c2p 1 ns after each edge."""
    import re

    enable = float(re.search(r"^Ven\s+\S+\s+\S+\s+(\S+)", deck, re.M).group(1)) > 0
    wave = [float(v) for v in re.search(r"pwl\(([^)]*)\)", deck).group(1).split()]
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    holder = "Xhold_p" in deck or not ("Xhold_n" in deck) and wave[1] > 0
    strikes = [float(amp) * (study_module.TAU_FALL - study_module.TAU_RISE)
               for amp in re.findall(r"^Istrike\d+ \S*x\S* \S+ exp\(0 (\S+)", deck, re.M)]
    start = (wave[1] > 0) if enable else holder
    edge = wave[-2] if len(wave) > 2 else None
    times = sorted({0.0, stop} | {t * 1e-11 for t in range(int(stop / 1e-11) + 1)})
    pad, p2c = [], []
    for t in times:
        level = start
        if edge is not None and t >= edge + 1e-9:
            level = not start
        if sum(strikes) >= STAND_IN_CRITICAL and 0.3e-9 <= t <= 1.3e-9:
            level = not level
        pad.append(3.3 if level else 0.0)
        p2c.append(1.2 if level else 0.0)
    lines = ["time v(pad) v(p2c)"] + [f"{t:.6e} {a} {b}" for t, a, b in zip(times, pad, p2c)]
    (Path(folder) / "strike.txt").write_text("\n".join(lines) + "\n")
    return ""


def test_the_whole_study_finds_the_stand_in_charge(tmp_path, monkeypatch):
    monkeypatch.setattr(study_module, "run", stand_in)
    lines = []
    figures = study_module.study(subject(), setting(tmp_path), workers=4, pairs=False,
                                 log=lines.append)
    assert figures["qcrit_level_min_pc"] == pytest.approx(0.5, rel=PRECISION - 1)
    assert figures["qcrit_level_min_pc"] >= 0.5
    assert figures["qcrit_min_pc"] == figures["qcrit_level_min_pc"]
    assert figures["failed_runs"] == 0
    table = (tmp_path / "upset.csv").read_text().splitlines()
    assert table[0].startswith("node,net,polarity") and len(table) > 1
