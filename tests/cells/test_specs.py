# ---------------------------------------------------------------------------
# test_specs.py: cell specifications from sizing, frame and rules
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from padring.cells.filler import filler_spec
from padring.cells.inout import Floorplan, inout_spec
from padring.cells.sizing import read_sizing
from padring.kit.frame import read_frame
from padring.kit.measured import Band, Strip
from padring.kit.rules import RuleError, Rules, read_rules

ROOT = Path(__file__).resolve().parents[2]
BANDS = (Band("NWell", 5.38, 61.62, "iovdd"), Band("pSD", 64.82, 89.74),
         Band("pSD", 90.38, 114.8), Band("pSD", 115.44, 140.35))
TIES = (Strip(6.0, 33.0), Strip(34.0, 61.0), Strip(65.0, 89.56), Strip(90.56, 114.62),
        Strip(115.62, 140.17))


@pytest.fixture(scope="module")
def frame():
    return read_frame()


@pytest.fixture(scope="module")
def rules():
    return read_rules()


@pytest.fixture(scope="module")
def sizing():
    return read_sizing(ROOT / "sizing" / "rhio_inout_16ma.toml")


def test_floorplan_follows_the_kit_rails(frame):
    floor = Floorplan.of(frame)
    assert floor.nmos_y == 4.0
    assert floor.pmos_y == floor.iovdd_low == 66.0
    assert floor.pad_bus == pytest.approx((60.7, 65.3))
    assert floor.iovss_below == 60.0
    assert floor.matrix_y == 95.5
    assert floor.control_y == 131.0
    assert floor.vss_tap == pytest.approx(140.6)


def test_inout_spec_is_frozen(frame, rules, sizing):
    spec = inout_spec("rhio_inout_16ma", sizing, frame, rules, BANDS, TIES)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.name = "other"
    with pytest.raises(TypeError):
        spec.driver["nmos_fingers"] = 4
    assert spec.guard.width == 1.0 and spec.guard.space == 1.0


@pytest.mark.parametrize("width, fails", [(0.995, True), (1.0, False)])
def test_guard_ring_under_hr1_fails(frame, rules, sizing, width, fails):
    changed = {**sizing, "guard": {**sizing["guard"], "ring_width": width}}
    if fails:
        with pytest.raises(RuleError, match="under HR.1"):
            inout_spec("rhio_inout_16ma", changed, frame, rules, BANDS, TIES)
    else:
        spec = inout_spec("rhio_inout_16ma", changed, frame, rules, BANDS, TIES)
        assert spec.guard.width == width


def test_filler_taps_centred_in_the_kit_strips(frame, rules):
    spec = filler_spec(10, frame, rules, BANDS, TIES)
    assert spec.name == "rhio_filler_10"
    assert spec.ntaps == ((19.0, 20.0), (47.0, 48.0))
    assert spec.ptaps == ((76.78, 77.78), (102.09, 103.09), (127.395, 128.395))


@pytest.mark.parametrize("ties, message", [
    ((Strip(6.0, 6.995),) + TIES[1:], "under the 1.0 um tap strip"),
    ((Strip(61.0, 66.0),) + TIES[1:], "in no ring-side band"),
    (TIES[2:], "0 ntap and 3 ptap"),
    (TIES[:2], "2 ntap and 0 ptap"),
])
def test_filler_spec_rejects_kit_strips_it_cannot_use(frame, rules, ties, message):
    with pytest.raises(ValueError, match=message):
        filler_spec(10, frame, rules, BANDS, ties)


def test_a_rule_the_table_lacks_is_an_error():
    rules = Rules({"Gat.c": 0.18}, "small table")
    assert rules["Gat.c"] == 0.18
    with pytest.raises(RuleError, match="small table: no rule Gat.b"):
        rules["Gat.b"]


@pytest.mark.parametrize("extension, fails", [(1.15, False), (1.155, True)])
def test_gate_bus_must_clear_the_inner_ring(frame, rules, sizing, extension, fails):
    from padring.cells.driver import Driver
    changed = Rules({**rules, "Gat.c": extension}, "changed table")
    spec = inout_spec("rhio_inout_16ma", sizing, frame, changed, BANDS, TIES)
    driver = Driver("nmos", 2, 6.43, 0.45, "pd_a", "pd_b", "iovss", 1.2, spec.guard, changed)
    if fails:
        with pytest.raises(ValueError, match="gate bus needs 1.805 um"):
            driver.size()
    else:
        assert driver.size()[1] > 0


def test_frame_and_rules_inside_a_spec_are_read_only(frame, rules, sizing):
    spec = inout_spec("rhio_inout_16ma", sizing, frame, rules, BANDS, TIES)
    with pytest.raises(TypeError):
        spec.frame.pins["c2p"] = ()
    with pytest.raises(TypeError):
        spec.rules._values["Gat.c"] = 0.30
    with pytest.raises(TypeError):
        spec.predriver["gate_l"] = 0.5


def test_edge_ties_span_the_kit_strips_of_each_band(rules):
    from padring.cells.inout import edge_ties
    assert edge_ties(BANDS[0], Band("pSD", 64.82, 140.35), TIES, rules) == [(6.0, 61.0),
                                                                           (65.0, 140.17)]


@pytest.mark.parametrize("ties, message", [
    (TIES[2:], "no kit tie strip in the NWell band"),
    (TIES[:2], "no kit tie strip in the pSD band"),
    ((Strip(5.615, 33.0),) + TIES[1:], "by less than NW.e"),
    (TIES[:2] + (Strip(64.845, 89.56),) + TIES[3:], "by less than pSD.c1"),
])
def test_edge_ties_need_a_strip_and_its_enclosure(rules, ties, message):
    from padring.cells.inout import edge_ties
    with pytest.raises(ValueError, match=message):
        edge_ties(BANDS[0], Band("pSD", 64.82, 140.35), ties, rules)
    edge_ties(BANDS[0], Band("pSD", 64.82, 140.35), (Strip(5.62, 33.0),) + TIES[1:], rules)
