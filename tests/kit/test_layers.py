# ---------------------------------------------------------------------------
# test_layers.py: layer table against the kit's layer properties
# ---------------------------------------------------------------------------

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from padring.kit import layers

PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def kit_layers(path):
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    return table


def kit_name(name):
    return name if "." in name else f"{name}.drawing"


@pytest.fixture(scope="module")
def kit():
    return kit_layers(Path(os.environ["PDK_ROOT"]) / PROPERTIES)


@pytest.mark.parametrize("name", sorted(layers.LAYERS))
def test_layer_matches_the_kit(name, kit):
    assert kit[kit_name(name)] == layers.LAYERS[name]


def test_pin_and_text_purposes_match_the_kit(kit):
    for metal in layers.METALS:
        assert kit[f"{metal}.pin"] == (layers.number(metal), layers.PIN)
        assert kit[f"{metal}.text"] == (layers.number(metal), layers.TEXT)


def test_boundary_is_the_io_purpose(kit):
    assert layers.BOUNDARY == kit["prBoundary.boundary"] == (189, 4)


def test_missing_or_garbled_properties_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_layers(tmp_path / "none.lyp")
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties>")
    with pytest.raises(ElementTree.ParseError):
        kit_layers(garbled)
