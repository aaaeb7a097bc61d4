import os
import pathlib
import xml.etree.ElementTree as ElementTree

import pytest

from keel.layers import LAYERS, mismatches, read_lyp

CASES = pathlib.Path(__file__).parent / "cases" / "layers"


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's layer properties cannot be read")
    return read_lyp(pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")


# AGAINST THE KIT
def test_our_layers_match_the_kit(kit):
    assert mismatches(LAYERS, kit) == []


def test_kit_layer_renumbered_by_one_datatype_is_caught(kit):
    ours = dict(LAYERS, **{"Metal1.pin": (8, 3)})
    assert mismatches(ours, kit) == ["Metal1.pin is 8/3 here but 8/2 in the kit"]


def test_name_the_kit_lacks_is_caught(kit):
    ours = dict(LAYERS, **{"Metal1.fake": (8, 99)})
    assert mismatches(ours, kit) == ["Metal1.fake is not a layer of the kit"]


# MISMATCHES
def test_mismatches_on_small_maps():
    kit = {"Activ.drawing": (1, 0), "Metal1.pin": (8, 2)}
    assert mismatches({"Activ.drawing": (1, 0)}, kit) == []
    assert mismatches({"Metal1.pin": (8, 1)}, kit) == ["Metal1.pin is 8/1 here but 8/2 in the kit"]
    assert mismatches({"Metal1.pin": (7, 2)}, kit) == ["Metal1.pin is 7/2 here but 8/2 in the kit"]
    assert mismatches({"GatPoly.drawing": (5, 0)}, kit) == ["GatPoly.drawing is not a layer of the kit"]


# READING LAYER PROPERTIES
def test_read_lyp_small_case():
    assert read_lyp(CASES / "small.lyp") == {"Activ.drawing": (1, 0), "Metal1.pin": (8, 2)}


def test_missing_lyp_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_lyp(tmp_path / "absent.lyp")


def test_garbled_lyp_raises():
    with pytest.raises(ElementTree.ParseError):
        read_lyp(CASES / "truncated.lyp")


def test_lyp_without_layers_raises():
    with pytest.raises(ValueError, match="no layer entries"):
        read_lyp(CASES / "no_layers.lyp")


@pytest.mark.parametrize("case", ["named_source.lyp", "layer_only.lyp"])
def test_non_numeric_source_raises(case):
    with pytest.raises(ValueError, match="Metal1.pin has an unreadable source"):
        read_lyp(CASES / case)
