# ---------------------------------------------------------------------------
# test_rules.py: rule table against the kit and PDKMaster
# ---------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from padring.kit.measured import measure_overhang
from padring.kit.rules import RuleError, read_rule_table, read_rules

CASES = Path(__file__).resolve().parents[1] / "cases"

KIT_RULES = (
    "Act.a Act.b Act.c Act.d Gat.a Gat.a3 Gat.b Gat.c Cnt.a Cnt.b Cnt.c Cnt.d Cnt.f "
    "M1.a M1.b Mn.a Mn.b V1.a V1.b Vn.a Vn.b TV1.a TV1.b TV1.c TV1.d TM1.a TM1.b "
    "TV2.a TV2.b TV2.c TV2.d TM2.a TM2.b NW.a NW.b NW.c NW.c1 NW.d NW.d1 NW.e NW.f "
    "pSD.c pSD.d TGO.a TGO.b TGO.e TGO.f LU.a LU.b LU.c LU.c1 LU.d LU.d1"
).split()


@pytest.fixture(scope="module")
def table():
    return read_rule_table()


@pytest.fixture(scope="module")
def primitives():
    from c4m.pdk.ihpsg13g2 import tech
    return tech.primitives


# ---------------------------------------------------------------------------
# table contents
# ---------------------------------------------------------------------------

def test_kit_rules_present(table):
    missing = [name for name in KIT_RULES if name not in table]
    assert not missing
    for name in KIT_RULES:
        assert table[name].unit == ("um2" if name == "Act.d" else "um"), name
        assert table[name].section[0] in "57", name


def test_sections(table):
    assert table["NW.c1"].section == "5.1"
    assert table["pSD.c"].section == "5.10"
    assert table["Mn.a"].section == "5.17"
    assert table["LU.a"].section == "7.2.2"
    assert table["kit.overhang"].section == "measured"


def test_hardening_rows(table):
    assert {name for name, rule in table.items() if rule.section == "hardening"} == \
        {"HR.1", "HR.2", "HR.3"}
    rules = read_rules()
    assert rules["HR.1"] > 0
    assert rules["HR.2"] == 20.0
    assert rules["HR.3"] == 0.0
    assert table["HR.3"].unit == "count"


# ---------------------------------------------------------------------------
# kit DRC deck
# ---------------------------------------------------------------------------

DECK_VALUES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
DECK_RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc")
NOT_IN_DECK = {"LU.c1", "LU.d1", "M2.c", "M2.c1"}

# rules the deck's values file lacks, read from the message the deck reports them with
IN_DECK_TEXT = ("M2.c", "M2.c1")


def test_table_matches_kit_drc_deck(table):
    deck = json.loads((Path(os.environ["PDK_ROOT"]) / DECK_VALUES).read_text())["drc_rules"]
    numbered = [name for name, rule in table.items() if rule.section[0].isdigit()]
    assert len(numbered) > 50
    for name in numbered:
        key = name.replace(".", "_")
        if name in NOT_IN_DECK:
            assert key not in deck, name
        else:
            assert deck[key] == pytest.approx(table[name].value, abs=1e-9), name


def deck_text_value(text, name):
    found = re.findall(rf'output\("{re.escape(name)}", "[^"]*= ([0-9.]+)', text)
    if len(found) != 1:
        raise AssertionError(f"{name}: {len(found)} reports in the deck, one expected")
    return float(found[0])


@pytest.mark.parametrize("name", IN_DECK_TEXT)
def test_table_matches_kit_deck_text(name, table):
    text = (Path(os.environ["PDK_ROOT"]) / DECK_RULES).read_text()
    assert deck_text_value(text, name) == pytest.approx(table[name].value, abs=1e-9)


def test_deck_text_missing_or_repeated_fails():
    line = 'x.output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")\n'
    assert deck_text_value(line, "M2.c") == 0.005
    with pytest.raises(AssertionError, match="0 reports"):
        deck_text_value(line, "M2.c1")
    with pytest.raises(AssertionError, match="2 reports"):
        deck_text_value(line * 2, "M2.c")


# ---------------------------------------------------------------------------
# PDKMaster technology
# ---------------------------------------------------------------------------

def spacing(primitives, first, second):
    from pdkmaster.technology import primitive
    for rule in primitives.__iter_type__(primitive.Spacing):
        names = ([item.name for item in rule.primitives1], [item.name for item in rule.primitives2])
        if names == ([first], [second]):
            return rule.min_space
    raise AssertionError(f"no spacing between {first} and {second}")


def oxide(primitives, table):
    return table[primitives["ThickGateOx"]]


TECH = {
    "NW.a":   lambda p: p["NWell"].min_width,
    "NW.b":   lambda p: p["NWell"].min_space,
    "NW.c":   lambda p: p["Activ"].min_well_enclosure[0].max(),
    "NW.c1":  lambda p: oxide(p, p["Activ"].min_well_enclosure4oxide)[0].max(),
    "NW.d":   lambda p: p["Activ"].min_substrate_enclosure.max(),
    "NW.d1":  lambda p: oxide(p, p["Activ"].min_substrate_enclosure4oxide).max(),
    "NW.f":   lambda p: spacing(p, "NWell", "Activ"),
    "Act.a":  lambda p: p["Activ"].min_width,
    "Act.b":  lambda p: p["Activ"].min_space,
    "Act.c":  lambda p: p["hvmosgate"].min_sd_width,
    "Act.d":  lambda p: p["Activ"].min_area,
    "TGO.a":  lambda p: p["Activ"].min_oxide_enclosure[0].max(),
    "TGO.b":  lambda p: spacing(p, "Activ", "ThickGateOx"),
    "TGO.c":  lambda p: p["hvmosgate"].min_gateoxide_enclosure.first,
    "TGO.e":  lambda p: p["ThickGateOx"].min_space,
    "TGO.f":  lambda p: p["ThickGateOx"].min_width,
    "Gat.a":  lambda p: p["GatPoly"].min_width,
    "Gat.a3": lambda p: p["hvmosgate"].min_l,
    "Gat.b":  lambda p: p["GatPoly"].min_space,
    "Gat.c":  lambda p: p["hvmosgate"].min_polyactive_extension,
    "pSD.c":  lambda p: p["Activ"].min_implant_enclosure[0].max(),
    "pSD.d":  lambda p: spacing(p, "Activ", "pSD"),
    "pSD.i1": lambda p: p["sg13g2_hv_pmos"].min_gateimplant_enclosure[0].max(),
    "pSD.j1": lambda p: spacing(p, "gate:mosfet:sg13g2_hv_nmos", "pSD"),
    "Cnt.a":  lambda p: p["Cont"].width,
    "Cnt.b":  lambda p: p["Cont"].min_space,
    "Cnt.c":  lambda p: p["Cont"].min_bottom_enclosure[0].max(),
    "Cnt.d":  lambda p: p["Cont"].min_bottom_enclosure[1].max(),
    "Cnt.f":  lambda p: p["hvmosgate"].min_contactgate_space,
    "M1.a":   lambda p: p["Metal1"].min_width,
    "M1.b":   lambda p: p["Metal1"].min_space,
    "V1.a":   lambda p: p["Via1"].width,
    "V1.b":   lambda p: p["Via1"].min_space,
    "TV1.a":  lambda p: p["TopVia1"].width,
    "TV1.b":  lambda p: p["TopVia1"].min_space,
    "TV1.d":  lambda p: p["TopVia1"].min_top_enclosure[0].max(),
    "TM1.a":  lambda p: p["TopMetal1"].min_width,
    "TM1.b":  lambda p: p["TopMetal1"].min_space,
    "TV2.a":  lambda p: p["TopVia2"].width,
    "TV2.b":  lambda p: p["TopVia2"].min_space,
    "TV2.c":  lambda p: p["TopVia2"].min_bottom_enclosure[0].max(),
    "TV2.d":  lambda p: p["TopVia2"].min_top_enclosure[0].max(),
    "TM2.a":  lambda p: p["TopMetal2"].min_width,
    "TM2.b":  lambda p: p["TopMetal2"].min_space,
}
for _index in (2, 3, 4, 5):
    TECH[f"Mn.a/Metal{_index}"] = lambda p, i=_index: p[f"Metal{i}"].min_width
    TECH[f"Mn.b/Metal{_index}"] = lambda p, i=_index: p[f"Metal{i}"].min_space
for _index in (2, 3, 4):
    TECH[f"Vn.a/Via{_index}"] = lambda p, i=_index: p[f"Via{i}"].width
    TECH[f"Vn.b/Via{_index}"] = lambda p, i=_index: p[f"Via{i}"].min_space


@pytest.mark.parametrize("key", sorted(TECH))
def test_table_matches_pdkmaster(key, table, primitives):
    name = key.split("/")[0]
    assert TECH[key](primitives) == pytest.approx(table[name].value, abs=1e-9)


def test_tv1c_differs_from_pdkmaster(table, primitives):
    # PDKMaster holds a Metal5 enclosure of TopVia1 below the kit's rule. The
    # pair is held exactly so that a change on either side is seen.
    assert table["TV1.c"].value == 0.10
    assert primitives["TopVia1"].min_bottom_enclosure[0].max() == pytest.approx(0.01)


# ---------------------------------------------------------------------------
# kit overhang
# ---------------------------------------------------------------------------

def test_overhang_matches_kit_gds(table):
    measured = measure_overhang()
    assert measured.value == table["kit.overhang"].value
    assert measured.layer == "NWell"


def layout(cells):
    """cells: name -> list of (layer, datatype, x0, y0, x1, y1) in um, boundary 0 0 10 10."""
    result = kdb.Layout()
    result.dbu = 0.001
    for name, shapes in cells.items():
        cell = result.create_cell(name)
        cell.shapes(result.layer(189, 4)).insert(kdb.DBox(0, 0, 10, 10))
        for layer, datatype, *box in shapes:
            cell.shapes(result.layer(layer, datatype)).insert(kdb.DBox(*box))
    return result


NWELL_LEFT = (31, 0, -0.62, 1, 5, 9)
NWELL_RIGHT = (31, 0, 5, 1, 10.30, 9)
PSD_TOP = (14, 0, 1, 5, 9, 10.70)


@pytest.mark.parametrize("cells, expected", [
    ({"a": [NWELL_LEFT], "b": [NWELL_RIGHT]}, (0.62, "a", "NWell")),
    ({"a": [NWELL_RIGHT], "b": [NWELL_LEFT]}, (0.62, "b", "NWell")),
    ({"a": [NWELL_LEFT, PSD_TOP]}, (0.70, "a", "pSD")),
    ({"a": [PSD_TOP], "b": [NWELL_LEFT]}, (0.70, "a", "pSD")),
    ({"a": [(31, 0, 0, 0, 10, 10.001)]}, (0.001, "a", "NWell")),
    ({"a": [(31, 0, 0, 0, 10, 10)]}, (0.0, "", "")),
])
def test_overhang_picks_greatest(cells, expected):
    measured = measure_overhang(layout(cells))
    value, cell, layer = expected
    assert measured.value == pytest.approx(value, abs=1e-9)
    assert (measured.cell, measured.layer) == (cell, layer)


def test_overhang_ignores_metal():
    measured = measure_overhang(layout({"a": [(126, 0, -0.34, 1, 10.34, 9), NWELL_RIGHT]}))
    assert (measured.value, measured.layer) == (pytest.approx(0.30), "NWell")


def test_overhang_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        measure_overhang()


def test_overhang_without_boundary():
    result = kdb.Layout()
    result.create_cell("a").shapes(result.layer(31, 0)).insert(kdb.DBox(-1, 0, 5, 5))
    with pytest.raises(RuleError, match="no cell carries a boundary"):
        measure_overhang(result)


@pytest.mark.parametrize("case, message", [
    ("rules_missing.gds", "GDS file not found"),
    ("rules_garbled_gds.txt", r"rules_garbled_gds.txt: cannot read GDS"),
])
def test_overhang_bad_file(case, message):
    with pytest.raises(RuleError, match=message):
        measure_overhang(CASES / case)


# ---------------------------------------------------------------------------
# table reader
# ---------------------------------------------------------------------------

def test_small_table():
    table = read_rule_table(CASES / "rules_small.csv")
    assert list(table) == ["Act.a", "kit.overhang", "HR.3"]
    assert table["kit.overhang"].about == "greatest extension, beyond the boundary"
    assert read_rules(CASES / "rules_small.csv") == {"Act.a": 0.15, "kit.overhang": 0.62, "HR.3": 0.0}


@pytest.mark.parametrize("case, message", [
    ("rules_bad_value", r"rules_bad_value.csv:3: Act.b: value '0.2l' is not a number"),
    ("rules_duplicate", r"rules_duplicate.csv:4: Act.a appears twice"),
    ("rules_missing_column", r"rules_missing_column.csv:1: header must be .*\(missing: unit"),
    ("rules_empty", r"rules_empty.csv: rule table is empty"),
    ("rules_header_only", r"rules_header_only.csv: rule table has a header and no rules"),
    ("rules_short_row", r"rules_short_row.csv:3: 4 columns, expected 5"),
    ("rules_negative", r"rules_negative.csv:3: Act.b: value '-0.21'"),
    ("rules_not_finite", r"rules_not_finite.csv:2: Act.a: value 'nan'"),
    ("rules_bad_unit", r"rules_bad_unit.csv:2: Act.a: unit 'mm'"),
    ("rules_bad_section", r"rules_bad_section.csv:2: Act.a: section 'five'"),
    ("rules_blank_cells", r"rules_blank_cells.csv:3: '' is not a rule name"),
    ("rules_missing", r"rules_missing.csv: rule table not found"),
])
def test_broken_table(case, message):
    with pytest.raises(RuleError, match=message):
        read_rules(CASES / f"{case}.csv")


def test_rule_error_is_a_value_error():
    assert issubclass(RuleError, ValueError)
