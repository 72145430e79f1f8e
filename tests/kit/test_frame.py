# ---------------------------------------------------------------------------
# test_frame.py: frame reader on the kit LEF and on small cases
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from padring.kit.frame import METALS, FrameError, read_frame, read_lef

CASES = Path(__file__).resolve().parents[1] / "cases"
PAD_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@pytest.fixture(scope="module")
def kit():
    return read_frame()


# ---------------------------------------------------------------------------
# kit frame
# ---------------------------------------------------------------------------

def test_kit_size_and_sites(kit):
    assert kit.reference == "sg13g2_IOPadInOut16mA"
    assert (kit.pitch, kit.height) == (80.0, 180.0)
    assert (kit.site, kit.site_size) == ("sg13g2_ioSite", (1.0, 180.0))
    assert (kit.corner_site, kit.corner_size) == ("sg13g2_cornerSite", (180.0, 180.0))


def test_kit_ring_rails(kit):
    assert kit.rail_bands("iovss", "Metal3") == ((7.0, 32.5), (34.5, 60.0), (126.0, 134.0))
    assert kit.rail_bands("iovdd", "Metal3") == ((66.0, 91.5), (93.5, 119.0))
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert len(kit.rails("iovss", layer)) == 3
        assert len(kit.rails("iovdd", layer)) == 2


def test_kit_core_rails_swap_between_metal3_and_metal4(kit):
    assert kit.rail_bands("vss", "Metal3") == ((140.0, 158.0),)
    assert kit.rail_bands("vdd", "Metal3") == ((160.0, 178.0),)
    assert kit.rail_bands("vdd", "Metal4") == ((140.0, 155.8),)
    assert kit.rail_bands("vss", "Metal4") == ((162.2, 178.0),)
    assert kit.rails("vdd", "TopMetal2") == ()


def test_kit_rails_span_the_cell(kit):
    assert kit.rails()
    for rail in kit.rails():
        assert (rail.x0, rail.x1) == (0.0, kit.pitch)
        assert rail.layer in METALS[2:]


def test_kit_pad_strip(kit):
    assert kit.pad_rects() == tuple((layer, (5.0, 0.0, 75.0, 3.0)) for layer in PAD_METALS)


def test_kit_signal_pins(kit):
    assert set(kit.pins) == {"c2p", "c2p_en", "p2c"}
    for name in kit.pins:
        layers = [layer for layer, _ in kit.pin_rects(name)]
        assert layers == ["Metal2", "Metal3"]
        assert max(box[3] for _, box in kit.pin_rects(name)) == kit.height


def test_kit_fillers_carry_the_reference_rails(kit):
    lef = read_lef(kit.source)
    reference = {(rail.net, rail.layer, rail.y0, rail.y1) for rail in kit.rails()}
    fillers = [macro for name, macro in lef.macros.items() if name.startswith("sg13g2_Filler")]
    assert len(fillers) == 6
    for macro in fillers:
        rails = {(rect.net, rect.layer, rect.y0, rect.y1)
                 for net in ("iovss", "iovdd", "vss", "vdd") for rect in macro.pins[net]}
        assert rails == reference, macro.name


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FrameError, match="PDK_ROOT"):
        read_frame()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FrameError, match="sg13g2_io.lef: LEF file not found"):
        read_frame()


# ---------------------------------------------------------------------------
# small frame
# ---------------------------------------------------------------------------

def small():
    return read_frame(CASES / "frame_small.lef", reference="frame_pad")


def test_small_frame():
    frame = small()
    assert (frame.pitch, frame.height) == (40.0, 90.0)
    assert (frame.site, frame.site_size) == ("frame_padSite", (2.0, 90.0))
    assert frame.corner_size == (90.0, 90.0)
    assert frame.pad_rects() == (("Metal2", (2.0, 0.0, 38.0, 1.5)),
                                 ("TopMetal1", (2.0, 0.0, 38.0, 1.5)))
    assert frame.pin_rects("c2p") == (("Metal2", (10.0, 88.0, 10.5, 90.0)),)


def test_small_bands_sorted_and_distinct():
    frame = small()
    # The file gives the upper iovss band first and once with its corners swapped.
    assert frame.rail_bands("iovss") == ((4.0, 12.0), (30.0, 35.0))
    assert frame.rail_bands("iovss", "Metal3") == ((4.0, 12.0), (30.0, 35.0))
    assert frame.rail_bands("iovss", "Metal4") == ((30.0, 35.0),)
    assert frame.rail_bands("iovdd") == ((16.0, 24.0),)
    assert frame.rail_bands("iovss", "Metal5") == ()


def test_small_rail_filter():
    frame = small()
    assert len(frame.rails()) == 6
    assert [rail.net for rail in frame.rails(layer="Metal5")] == ["vss", "vdd"]
    assert [rail.y0 for rail in frame.rails("iovss", "Metal3")] == [4.0, 30.0]


@pytest.mark.parametrize("net, layer", [("vddio", None), ("pad", None), (None, "Metal6")])
def test_rail_filter_rejects_unknown_names(net, layer):
    with pytest.raises(FrameError, match="vddio|pad|Metal6"):
        small().rails(net, layer)


def test_absent_signal_pin():
    with pytest.raises(FrameError, match="no pin p2c"):
        small().pin_rects("p2c")


# ---------------------------------------------------------------------------
# broken inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("frame_garbled_rect", r"frame_garbled_rect.lef:36: RECT: '4O' is not a number"),
    ("frame_rect_count", r"frame_rect_count.lef:36: RECT needs 4 numbers, found 3"),
    ("frame_no_size", r"frame_no_size.lef:22: MACRO frame_pad has no SIZE"),
    ("frame_unterminated", r"frame_unterminated.lef:22: MACRO frame_pad opened here is not terminated"),
    ("frame_wrong_end", r"frame_wrong_end.lef:76: MACRO frame_pad opened at line 22 is closed by 'END frame_other'"),
    ("frame_polygon", r"frame_polygon.lef:54: POLYGON geometry is not supported"),
    ("frame_origin", r"frame_origin.lef:24: MACRO frame_pad has ORIGIN 0 -2"),
    ("frame_no_site", r"frame_no_site.lef: no SITE frame_otherSite"),
    ("frame_no_vss", r"frame_no_vss.lef: MACRO frame_pad has no pin vss"),
    ("frame_height_mismatch", r"frame_height_mismatch.lef: MACRO frame_pad is 92 high, SITE frame_padSite is 90"),
    ("frame_missing", r"frame_missing.lef: LEF file not found"),
])
def test_broken_lef(case, message):
    with pytest.raises(FrameError, match=message):
        read_frame(CASES / f"{case}.lef", reference="frame_pad")


def test_missing_macro():
    with pytest.raises(FrameError, match=r"frame_small.lef: no MACRO frame_absent"):
        read_frame(CASES / "frame_small.lef", reference="frame_absent")


def test_frame_error_is_a_value_error():
    assert issubclass(FrameError, ValueError)


# ---------------------------------------------------------------------------
# rails by position
# ---------------------------------------------------------------------------

def test_rail_above_and_below(kit):
    assert kit.rail_above("iovss", "Metal3", 119.0).y0 == 126.0
    assert kit.rail_above("iovss", "Metal3", 126.0).y0 == 126.0
    assert kit.rail_above("vdd", "Metal3", 158.0).y0 == 160.0
    assert kit.rail_below("iovss", "Metal3", 66.0).y1 == 60.0
    assert kit.rail_below("iovss", "Metal3", 60.0).y1 == 60.0
    assert kit.rail_below("iovss", "Metal3", 59.995).y1 == 32.5


def test_no_rail_above_or_below_fails(kit):
    with pytest.raises(FrameError, match="no Metal3 rail of iovss above"):
        kit.rail_above("iovss", "Metal3", 126.005)
    with pytest.raises(FrameError, match="no Metal3 rail of vdd below"):
        kit.rail_below("vdd", "Metal3", 177.995)
    with pytest.raises(FrameError):
        kit.rail_above("pad", "Metal3", 0.0)
