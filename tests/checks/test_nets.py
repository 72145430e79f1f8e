# ---------------------------------------------------------------------------
# test_nets.py: supply nets through wells, ties and metal
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from padring.checks import nets
from padring.kit import measured

NWELL, ACTIV, PSD, GATPOLY, CONT = (31, 0), (1, 0), (14, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL3, PIN3, LABEL1, POLYRES, BOUNDARY = (30, 25), (30, 2), (8, 25), (128, 0), (189, 4)


def _rail(cell, layout, name, y0, y1, width=10.0):
    cell.shapes(layout.layer(*METAL3)).insert(db.DBox(0, y0, width, y1))
    cell.shapes(layout.layer(*LABEL3)).insert(db.DText(name, 1.0, (y0 + y1) / 2))


def _tie(cell, layout, x, y, rail_y, ptap=False, gate=False):
    """An NWell tie at (x, y) taken up to Metal3 at rail_y."""
    shapes = {
        NWELL:  db.DBox(x - 2, y - 1, x + 2, y + 1),
        ACTIV:  db.DBox(x - 0.3, y - 0.15, x + 0.3, y + 0.15),
        CONT:   db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08),
        METAL1: db.DBox(x - 0.3, y - 0.15, x + 0.3, y + 0.15),
        VIA1:   db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095),
        METAL2: db.DBox(x - 0.3, min(y, rail_y) - 0.3, x + 0.3, max(y, rail_y) + 0.3),
        VIA2:   db.DBox(x - 0.095, rail_y - 0.095, x + 0.095, rail_y + 0.095),
    }
    if ptap:
        shapes[PSD] = db.DBox(x - 0.5, y - 0.4, x + 0.5, y + 0.4)
    if gate:
        shapes[GATPOLY] = db.DBox(x - 0.4, y - 0.5, x + 0.4, y + 0.5)
    for layer, box in shapes.items():
        cell.shapes(layout.layer(*layer)).insert(box)


def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


# ---------------------------------------------------------------------------
# shorts
# ---------------------------------------------------------------------------

def test_separate_rails_have_no_short():
    layout, top = _layout()
    _rail(top, layout, "iovdd", 66, 91.5)
    _rail(top, layout, "vdd", 160, 178)
    assert nets.shorts(layout, top, depth=0) == []


def test_rails_joined_through_one_well_in_either_label_order():
    for first, second in (("iovdd", "vdd"), ("vdd", "iovdd")):
        layout, top = _layout()
        _rail(top, layout, first, 66, 91.5)
        _rail(top, layout, second, 160, 178)
        top.shapes(layout.layer(*NWELL)).insert(db.DBox(0, 100, 10, 103))
        _tie(top, layout, 2.0, 101.5, 80.0)
        _tie(top, layout, 8.0, 101.5, 170.0)
        assert nets.shorts(layout, top, depth=0) == [("iovdd", "vdd")]


def test_p_diffusion_in_the_well_and_gated_diffusion_join_nothing():
    for kind in ({"ptap": True}, {"gate": True}):
        layout, top = _layout()
        _rail(top, layout, "iovdd", 66, 91.5)
        _rail(top, layout, "vdd", 160, 178)
        top.shapes(layout.layer(*NWELL)).insert(db.DBox(0, 100, 10, 103))
        _tie(top, layout, 2.0, 101.5, 80.0)
        _tie(top, layout, 8.0, 101.5, 170.0, **kind)
        assert nets.shorts(layout, top, depth=0) == [], kind


def _bridge(conductor, extra=()):
    """Two rails taken down to contacts at x 2 and 8 um, y 101.5 um, on one conductor."""
    layout, top = _layout()
    _rail(top, layout, "iovdd", 66, 91.5)
    _rail(top, layout, "vdd", 160, 178)
    for x, rail_y in ((2.0, 80.0), (8.0, 170.0)):
        for layer, box in ((CONT, db.DBox(x - 0.08, 101.42, x + 0.08, 101.58)),
                           (METAL1, db.DBox(x - 0.3, 101.2, x + 0.3, 101.8)),
                           (VIA1, db.DBox(x - 0.095, 101.405, x + 0.095, 101.595)),
                           (METAL2, db.DBox(x - 0.3, min(101.5, rail_y) - 0.3, x + 0.3,
                                            max(101.5, rail_y) + 0.3)),
                           (VIA2, db.DBox(x - 0.095, rail_y - 0.095, x + 0.095, rail_y + 0.095))):
            top.shapes(layout.layer(*layer)).insert(box)
    top.shapes(layout.layer(*conductor)).insert(db.DBox(1.5, 101.2, 8.5, 101.8))
    for layer, box in extra:
        top.shapes(layout.layer(*layer)).insert(box)
    return nets.shorts(layout, top, depth=0)


def test_diffusion_and_poly_join_contacts():
    assert _bridge(ACTIV) == [("iovdd", "vdd")]
    assert _bridge(ACTIV, [(PSD, db.DBox(1, 100, 9, 103)), (NWELL, db.DBox(0, 99, 10, 104))]) == \
        [("iovdd", "vdd")]
    assert _bridge(GATPOLY) == [("iovdd", "vdd")]


def test_gate_and_resistor_body_cut_their_conductor():
    assert _bridge(ACTIV, [(GATPOLY, db.DBox(4.9, 100, 5.1, 103))]) == []
    assert _bridge(GATPOLY, [(POLYRES, db.DBox(4, 100, 6, 103))]) == []


def test_labels_on_the_pin_purpose_and_on_metal1_are_read():
    for layer, y in ((PIN3, 80.0), (LABEL1, 101.5)):
        layout, top = _layout()
        _rail(top, layout, "iovdd", 66, 91.5)
        top.shapes(layout.layer(*NWELL)).insert(db.DBox(0, 100, 10, 103))
        _tie(top, layout, 2.0, 101.5, 80.0)
        top.shapes(layout.layer(*layer)).insert(db.DText("vdd", 2.0, y))
        assert nets.shorts(layout, top, depth=0) == [("iovdd", "vdd")], layer


def test_labels_below_the_depth_are_not_read():
    layout, top = _layout()
    inner = layout.create_cell("inner")
    _rail(top, layout, "iovdd", 66, 91.5)
    _rail(inner, layout, "vdd", 66, 91.5)
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    assert nets.shorts(layout, top, depth=0) == []
    assert nets.shorts(layout, top, depth=1) == [("iovdd", "vdd")]


def test_label_off_its_metal_fails():
    layout, top = _layout()
    _rail(top, layout, "iovdd", 66, 91.5)
    top.shapes(layout.layer(*LABEL3)).insert(db.DText("vdd", 1.0, 130.0))
    with pytest.raises(nets.NetError):
        nets.shorts(layout, top, depth=0)


# ---------------------------------------------------------------------------
# band nets of a kit
# ---------------------------------------------------------------------------

BAND = measured.Band("NWell", 147.73, 149.27)


def _kit_cell(layout, name, rails, tie_to=None):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, 10, 180))
    cell.shapes(layout.layer(*NWELL)).insert(db.DBox(-0.62, BAND.y0, 10.62, BAND.y1))
    for net, y0, y1 in rails:
        _rail(cell, layout, net, y0, y1)
    if tie_to is not None:
        _tie(cell, layout, 5.0, 148.5, tie_to)
    return cell


RAILS = (("iovdd", 93.5, 119.0), ("vdd", 160.0, 178.0))


def test_band_takes_the_net_of_the_cells_that_tie_it():
    layout = db.Layout()
    layout.dbu = 0.001
    _kit_cell(layout, "sg13g2_Filler200", RAILS)
    _kit_cell(layout, "sg13g2_IOPadIOVss", RAILS, tie_to=110.0)
    assert measured.band_nets(layout, (BAND,))[0].net == "iovdd"


def test_disagreeing_and_untied_bands_fail():
    for ties in ((110.0, 170.0), (170.0, 110.0), (None, None)):
        layout = db.Layout()
        layout.dbu = 0.001
        _kit_cell(layout, "sg13g2_IOPadIOVss", RAILS, tie_to=ties[0])
        _kit_cell(layout, "sg13g2_IOPadVss", RAILS, tie_to=ties[1])
        with pytest.raises(measured.EdgeError):
            measured.band_nets(layout, (BAND,))


def test_band_tied_to_two_supplies_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = _kit_cell(layout, "sg13g2_IOPadIOVss", RAILS, tie_to=110.0)
    _tie(cell, layout, 8.0, 148.5, 170.0)
    with pytest.raises(measured.EdgeError):
        measured.band_nets(layout, (BAND,))


def test_cell_without_the_band_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sg13g2_IOPadIOVss")
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, 10, 180))
    with pytest.raises(measured.EdgeError):
        measured.band_nets(layout, (BAND,))


def test_every_supply_must_carry_a_label():
    layout, top = _layout()
    for name, y in (("iovdd", 66), ("iovss", 100), ("vdd", 140)):
        _rail(top, layout, name, y, y + 10)
    assert nets.shorts(layout, top, depth=0) == []
    with pytest.raises(nets.NetError):
        nets.shorts(layout, top, depth=0, every=True)
    _rail(top, layout, "vss", 160, 170)
    assert nets.shorts(layout, top, depth=0, every=True) == []
