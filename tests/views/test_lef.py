# ---------------------------------------------------------------------------
# test_lef.py: LEF abstract writer against small built layouts
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from padring.views import lef
from padring.views.lef import LefError, lef_text, write_lef

M1, V1, M2, M3, M4 = 8, 19, 10, 30, 50
DRAWN, PIN, LABEL = 0, 2, 25

KINDS = {
    "c2p":   ("INPUT", "SIGNAL"),
    "iovdd": ("INOUT", "POWER"),
    "p2c":   ("OUTPUT", "SIGNAL"),
}


# ---------------------------------------------------------------------------
# Layout builder
# ---------------------------------------------------------------------------

def box(layer, datatype, x1, y1, x2, y2):
    return ("box", layer, datatype, db.DBox(x1, y1, x2, y2))


def poly(layer, datatype, points):
    return ("poly", layer, datatype,
            db.DPolygon([db.DPoint(x, y) for x, y in points]))


def label(layer, name, x, y):
    return ("text", layer, LABEL, db.DText(name, x, y))


def boundary(width=80, height=180, x=0, y=0):
    return box(189, 4, x, y, x + width, y + height)


def build(path, items, cell="demo", dbu=0.001, sub_items=()):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for kind, layer, datatype, shape in items:
        top.shapes(layout.layer(layer, datatype)).insert(shape)
    if sub_items:
        sub = layout.create_cell("inner")
        for kind, layer, datatype, shape in sub_items:
            sub.shapes(layout.layer(layer, datatype)).insert(shape)
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(30, 40))))
    layout.write(str(path))
    return path


def pin(layer, name, x1, y1, x2, y2):
    return [
        box(layer, DRAWN, x1, y1, x2, y2),
        box(layer, PIN, x1, y1, x2, y2),
        label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2),
    ]


def demo_items():
    items = [boundary()]

    # two-layer signal pin, drawn metal longer than the pin on Metal2
    items += [
        box(M2, DRAWN, 10, 160, 12, 180),
        box(M2, PIN, 10, 170, 12, 180),
        label(M2, "c2p", 11, 175),
    ]
    items += pin(M3, "c2p", 10, 170, 12, 180)

    # rail of two rectangles
    items += pin(M3, "iovdd", 0, 66, 80, 91.5)
    items += pin(M3, "iovdd", 0, 93.5, 80, 119)

    # L-shaped pin
    outline = [(40, 170), (40, 180), (42, 180), (42, 172), (50, 172), (50, 170)]
    items += [
        poly(M2, DRAWN, outline),
        poly(M2, PIN, outline),
        label(M2, "p2c", 41, 175),
    ]

    # obstructions
    items += [
        box(M1, DRAWN, 5, 5, 20, 20),
        box(V1, DRAWN, 6, 6, 6.19, 6.19),
    ]
    return items


def demo_sub_items():
    # Metal1 with a pin of its own in a placed cell, at (30, 40) in the top
    return [
        box(M1, DRAWN, 0, 0, 20, 20),
        box(M1, PIN, 0, 0, 1, 1),
        label(M1, "i", 0.5, 0.5),
    ]


@pytest.fixture
def demo(tmp_path):
    return build(tmp_path / "demo.gds", demo_items(), sub_items=demo_sub_items())


# ---------------------------------------------------------------------------
# Normal output
# ---------------------------------------------------------------------------

def test_header_and_size(demo):
    lines = lef_text(demo, "demo", KINDS, "PAD INOUT").splitlines()
    assert lines[:3] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "MACRO demo" in lines
    assert "    CLASS PAD INOUT ;" in lines
    assert "    ORIGIN 0.000 0.000 ;" in lines
    assert "    FOREIGN demo 0.000 0.000 ;" in lines
    assert "    SIZE 80.000 BY 180.000 ;" in lines
    assert "    SYMMETRY X Y R90 ;" in lines
    assert "    SITE sg13g2_ioSite ;" in lines
    assert lines[-3:] == ["END demo", "", "END LIBRARY"]


def test_two_layer_pin(demo):
    text = lef_text(demo, "demo", KINDS, "PAD INOUT")
    assert (
        "  PIN c2p\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal2 ;\n"
        "        RECT 10.000 170.000 12.000 180.000 ;\n"
        "      LAYER Metal3 ;\n"
        "        RECT 10.000 170.000 12.000 180.000 ;\n"
        "    END\n"
        "  END c2p\n"
    ) in text


def test_rail_of_two_rectangles(demo):
    text = lef_text(demo, "demo", KINDS, "PAD INOUT")
    assert (
        "    USE POWER ;\n"
        "    PORT\n"
        "      LAYER Metal3 ;\n"
        "        RECT 0.000 66.000 80.000 91.500 ;\n"
        "        RECT 0.000 93.500 80.000 119.000 ;\n"
        "    END\n"
    ) in text


def test_l_shaped_pin_is_decomposed(demo):
    text = lef_text(demo, "demo", KINDS, "PAD INOUT")
    assert (
        "      LAYER Metal2 ;\n"
        "        RECT 40.000 170.000 50.000 172.000 ;\n"
        "        RECT 40.000 172.000 42.000 180.000 ;\n"
    ) in text


def _obstructions(text):
    """Rectangles of the OBS block by layer."""
    block = text[text.index("  OBS\n"):text.index("\nEND ")].splitlines()
    layers = {}
    for line in block[1:-1]:
        words = line.split()
        if words[0] == "LAYER":
            layer = words[1]
            layers[layer] = []
        else:
            layers[layer].append(tuple(float(word) for word in words[1:5]))
    return layers


def _area(rects):
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return region.merged()


def test_obstructions(demo):
    layers = _obstructions(lef_text(demo, "demo", KINDS, "PAD INOUT"))
    whole = [(0.0, 0.0, 80.0, 180.0)]
    assert layers["Metal1"] == layers["Via1"] == layers["Via2"] == whole
    assert layers["Metal3"] == [(0.0, 0.0, 80.0, 66.0), (0.0, 91.5, 80.0, 93.5)]
    pins = _area([(10, 170, 12, 180), (40, 170, 50, 172), (40, 172, 42, 180)])
    metal2 = _area(layers["Metal2"])
    assert (metal2 & pins).is_empty()
    assert ((metal2 + pins) ^ _area(whole)).is_empty()
    assert sorted(layers) == ["Metal1", "Metal2", "Metal3", "Via1", "Via2"]


def test_obstruction_span_in_both_orders(tmp_path):
    low = box(M4, DRAWN, 1, 2, 3, 4)
    high = box(M4, DRAWN, 60, 150, 70, 170)
    texts = []
    for name, order in (("a", [low, high]), ("b", [high, low])):
        path = build(tmp_path / f"{name}.gds", [boundary()] + order)
        texts.append(lef_text(path, "demo", {}, "PAD SPACER"))
        assert _obstructions(texts[-1])["Metal4"] == [(0.0, 0.0, 80.0, 170.0)]
    assert texts[0] == texts[1]


def test_upper_metal_without_shapes_is_left_out(tmp_path):
    path = build(tmp_path / "rail.gds", [boundary()] + pin(M3, "iovdd", 0, 66, 80, 91.5))
    layers = _obstructions(lef_text(path, "demo", {"iovdd": ("INOUT", "POWER")}, "PAD SPACER"))
    assert layers["Metal3"] == [(0.0, 0.0, 80.0, 66.0)]
    assert "Metal4" not in layers and "Via3" not in layers


def test_top_edge_pin_keeps_its_strip_open_just_at_the_edge(tmp_path):
    for top, span in ((180.0, 93.5), (179.995, 179.995)):
        items = [boundary()] + pin(M3, "iovdd", 0, 93.5, 80, 119) + pin(M3, "c2p", 10, 179.5, 12, top)
        path = build(tmp_path / f"top{top}.gds", items)
        kinds = {"iovdd": ("INOUT", "POWER"), "c2p": ("INPUT", "SIGNAL")}
        metal3 = _obstructions(lef_text(path, "demo", kinds, "PAD INOUT"))["Metal3"]
        assert max(rect[3] for rect in metal3) == span, top


def test_obstruction_never_past_the_boundary(tmp_path):
    items = [boundary(), box(M4, DRAWN, -0.5, 10, 80.5, 180.005)]
    layers = _obstructions(lef_text(build(tmp_path / "past.gds", items), "demo", {}, "PAD SPACER"))
    assert layers["Metal4"] == [(0.0, 0.0, 80.0, 180.0)]


def test_abutting_pin_shapes_merge(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 40, 20) + pin(M3, "vss", 40, 10, 80, 20)
    path = build(tmp_path / "merge.gds", items)
    text = lef_text(path, "demo", {"vss": ("INOUT", "GROUND")}, "PAD SPACER")
    assert text[:text.index("  OBS")].count(" RECT ") == 1
    assert "        RECT 0.000 10.000 80.000 20.000 ;" in text


def test_label_on_pin_edge_is_inside(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 80, 20)[:2] + [label(M3, "vss", 80, 20)]
    path = build(tmp_path / "edge.gds", items)
    assert "PIN vss" in lef_text(path, "demo", {"vss": ("INOUT", "GROUND")}, "PAD SPACER")


def test_output_is_deterministic(tmp_path, demo):
    first = lef_text(demo, "demo", KINDS, "PAD INOUT")
    assert lef_text(demo, "demo", KINDS, "PAD INOUT") == first

    reordered = build(tmp_path / "reordered.gds", list(reversed(demo_items())),
                      sub_items=list(reversed(demo_sub_items())))
    assert lef_text(reordered, "demo", KINDS, "PAD INOUT") == first

    one = write_lef(demo, "demo", KINDS, "PAD INOUT", tmp_path / "one.lef")
    two = write_lef(demo, "demo", KINDS, "PAD INOUT", tmp_path / "two.lef")
    assert one.read_bytes() == two.read_bytes()


def test_written_lef_reads_back(tmp_path):
    path = build(tmp_path / "made.gds", [boundary(80, 180)], cell="madeup")
    out = write_lef(path, "madeup", {}, "PAD SPACER", tmp_path / "lef" / "madeup.lef")
    sizes = [line.split() for line in out.read_text().splitlines()
             if line.strip().startswith("SIZE")]
    assert sizes == [["SIZE", "80.000", "BY", "180.000", ";"]]


def test_site_can_be_chosen(tmp_path):
    path = build(tmp_path / "corner.gds", [boundary(180, 180)])
    text = lef_text(path, "demo", {}, "PAD SPACER", site="sg13g2_cornerSite")
    assert "    SITE sg13g2_cornerSite ;" in text


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

def raises(path, match, kinds=None, cls="PAD INOUT", cell="demo"):
    with pytest.raises(LefError, match=match):
        lef_text(path, cell, KINDS if kinds is None else kinds, cls)


def test_missing_gds(tmp_path):
    raises(tmp_path / "absent.gds", "not found")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n")
    raises(path, "cannot be read")


def test_missing_cell(demo):
    raises(demo, "not in", cell="other")


def test_no_boundary(tmp_path):
    path = build(tmp_path / "nob.gds", demo_items()[1:])
    raises(path, "0 boundary shapes")


def test_two_boundaries(tmp_path):
    path = build(tmp_path / "twob.gds", demo_items() + [boundary(10, 10)])
    raises(path, "2 boundary shapes")


def test_boundary_not_rectangle(tmp_path):
    outline = [(0, 0), (0, 180), (40, 180), (40, 90), (80, 90), (80, 0)]
    path = build(tmp_path / "lb.gds", [poly(189, 4, outline)])
    raises(path, "not a rectangle", kinds={})


def test_boundary_off_origin(tmp_path):
    path = build(tmp_path / "off.gds", [boundary(x=0.001)])
    raises(path, "not at the origin", kinds={})


def test_pin_shape_without_label(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 80, 20)[:2]
    raises(build(tmp_path / "nolabel.gds", items), "has no label", kinds={})


def test_pin_shape_with_two_labels(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 80, 20) + [label(M3, "vdd", 5, 15)]
    raises(build(tmp_path / "twolabel.gds", items), "holds labels vdd, vss")


def test_label_just_outside_pin_shape(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 80, 20) + [label(M3, "vss", 80.001, 20)]
    raises(build(tmp_path / "outside.gds", items), "outside every pin shape",
           kinds={"vss": ("INOUT", "GROUND")})


def test_label_on_other_metal(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 80, 20) + [label(M2, "vss", 5, 15)]
    raises(build(tmp_path / "othermetal.gds", items), "Metal2 label 'vss'",
           kinds={"vss": ("INOUT", "GROUND")})


def test_pin_without_shape(demo):
    raises(demo, "no shape for pin pad", kinds={**KINDS, "pad": ("INOUT", "SIGNAL")})


def test_labelled_pin_not_in_table(demo):
    kinds = {name: kind for name, kind in KINDS.items() if name != "p2c"}
    raises(demo, "labelled pin p2c", kinds=kinds)


def test_pins_of_two_nets_overlap(tmp_path):
    items = [boundary()] + pin(M3, "vss", 0, 10, 40, 20) + pin(M3, "vdd", 39.999, 10, 80, 20)
    raises(build(tmp_path / "short.gds", items), "vdd and vss overlap",
           kinds={"vss": ("INOUT", "GROUND"), "vdd": ("INOUT", "POWER")})


def test_pin_just_past_drawn_metal(tmp_path):
    items = [
        boundary(),
        box(M3, DRAWN, 0, 10, 79.999, 20),
        box(M3, PIN, 0, 10, 80, 20),
        label(M3, "vss", 5, 15),
    ]
    raises(build(tmp_path / "bare.gds", items), "not over drawn metal",
           kinds={"vss": ("INOUT", "GROUND")})


def test_non_manhattan_pin(tmp_path):
    outline = [(0, 10), (0, 20), (10, 20), (20, 10)]
    items = [boundary(), poly(M3, DRAWN, outline), poly(M3, PIN, outline),
             label(M3, "vss", 5, 15)]
    raises(build(tmp_path / "slant.gds", items), "not Manhattan",
           kinds={"vss": ("INOUT", "GROUND")})


def test_off_grid_coordinate(tmp_path):
    path = build(tmp_path / "fine.gds", [boundary(), box(M4, DRAWN, 1, 1, 2, 2.0005)],
                 dbu=0.0005)
    raises(path, "off the 1 nm grid", kinds={}, cls="PAD SPACER")


@pytest.mark.parametrize("cls", ["PAD FOO", "CORE", ""])
def test_bad_class(demo, cls):
    raises(demo, "not a LEF pad class", cls=cls)


@pytest.mark.parametrize("kind", [("IN", "SIGNAL"), ("INPUT", "POWERED"), ("INPUT",), "INPUT"])
def test_bad_pin_kind(demo, kind):
    raises(demo, "not", kinds={**KINDS, "c2p": kind})


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_passes_only_present_pins(tmp_path):
    path = build(tmp_path / "filler.gds",
                 [boundary()] + pin(M3, "iovdd", 0, 66, 80, 91.5) + pin(M3, "vss", 0, 10, 80, 20))
    out = tmp_path / "filler.lef"
    assert lef.main([str(path), "demo", "PAD SPACER", str(out)]) == 0
    text = out.read_text()
    assert "  PIN iovdd\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "  PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "PIN c2p" not in text


def test_cli_rejects_unknown_pin(tmp_path, capsys):
    path = build(tmp_path / "odd.gds", [boundary()] + pin(M3, "odd", 0, 10, 80, 20))
    out = tmp_path / "odd.lef"
    assert lef.main([str(path), "demo", "PAD SPACER", str(out)]) == 1
    assert "labelled pin odd" in capsys.readouterr().err
    assert not out.exists()


def test_cli_missing_gds(tmp_path, capsys):
    out = tmp_path / "none.lef"
    assert lef.main([str(tmp_path / "none.gds"), "demo", "PAD SPACER", str(out)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not out.exists()
