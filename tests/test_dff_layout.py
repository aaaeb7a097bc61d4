from collections import Counter

import klayout.db as db
import pytest

from conftest import devices, draw_gds, layout_of, read, region
from keel import circuits, layers, stack
from keel.cells.dff import SITES, dff
from keel.cells import draw
from keel.circuits import LENGTHS, MODELS
from keel.template import TEMPLATE as T

CELL = "keel_hv_dff_1"
CIRCUIT = circuits.circuit(CELL)
DBU = 1000


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return layout_of(draw_gds(CELL, tmp_path_factory.mktemp("dff") / f"{CELL}.gds"))


# SIZE
def test_width_within_26_sites(layout):
    box = region(layout, layers.PRBOUNDARY).bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, round(T.row_height * DBU))
    assert box.width() == round(SITES * T.site_width * DBU)
    assert SITES <= 26
    assert box.width() * box.height() / DBU ** 2 <= 68.1


def test_one_site_fewer_is_refused():
    with pytest.raises(ValueError, match=f"{CELL}: the strips need .* um, the cell is 11.52 um wide"):
        dff(CELL, SITES - 1)


# PINS
def via_box(x, y):
    """Metal1 that a Via1 (0.19 um) needs at a Metal2 track over a Metal1 track, with the 0.05 um end caps."""
    return db.Box(round((x - 0.105) * DBU), round((y - 0.145) * DBU), round((x + 0.105) * DBU), round((y + 0.145) * DBU))


def pin_region(layout, name):
    pins = region(layout, layers.METAL1_PIN)
    texts = db.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*layers.METAL1_TEXT)))
    return pins.interacting(texts.with_text(name, False))


@pytest.mark.parametrize("name", ["D", "CLK", "Q"])
def test_pin_covers_a_metal2_track_and_two_metal1_tracks(layout, name):
    pin = pin_region(layout, name)
    assert not pin.is_empty()
    rows = [round(k * T.metal1_pitch, 3) for k in range(1, T.metal1_tracks)]
    reached = {x: [y for y in rows if (db.Region(via_box(x, y)) - pin).is_empty()]
               for x in T.metal2_tracks(SITES * T.site_width)}
    assert any(len(ys) >= 2 for ys in reached.values()), reached


def test_pins_on_distinct_tracks(layout):
    width = SITES * T.site_width
    taken = {}
    for name in ("D", "CLK", "Q"):
        pin = pin_region(layout, name)
        for x in T.metal2_tracks(width):
            if any((db.Region(via_box(x, y)) - pin).is_empty() for y in (0.84, 1.26, 1.68, 2.1)):
                assert taken.setdefault(x, name) == name
    assert set(taken.values()) == {"D", "CLK", "Q"}


# DEVICES
def test_every_device_drawn_with_its_width(layout):
    drawn = devices(layout)
    wanted = Counter((device.kind, device.width, LENGTHS[device.kind]) for device in CIRCUIT.devices)
    assert Counter((kind, width, length) for kind, _, _, width, length in drawn) == wanted
    assert len(drawn) == 24


def test_pins_reach_their_devices(layout):
    drawn = devices(layout)
    gates = Counter((kind, gate, width) for kind, _, gate, width, _ in drawn if gate in ("D", "CLK"))
    assert gates == {("nmos", "D", 0.5): 1, ("pmos", "D", 1.1): 1, ("nmos", "CLK", 0.5): 1, ("pmos", "CLK", 1.1): 1}
    outputs = sorted((kind, width) for kind, ends, _, width, _ in drawn if "Q" in ends)
    assert outputs == [("nmos", 0.8), ("pmos", 1.8)]
    rails = Counter(kind for kind, ends, _, _, _ in drawn if ends & {"VSS", "VDD"})
    assert rails == {"nmos": 8, "pmos": 8}


def test_net_texts_name_the_keeper_gates(layout):
    texts = db.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*stack.NET_TEXT)))
    assert sorted(text.string for text in texts.each()) == ["clkn", "clkp", "mb", "sb"]
    metal = region(layout, layers.METAL1)
    for text in texts.each():
        assert not metal.interacting(db.Texts(text)).is_empty(), text.string


def test_swapped_keeper_order_is_refused(monkeypatch):
    honest = stack.Chain.gates
    monkeypatch.setattr(stack.Chain, "gates", lambda self: honest(self)[::-1] if not self.tapered else honest(self))
    with pytest.raises(ValueError, match="master.nmos: the layout holds mb at the rail and clkp at the held node"):
        draw(CELL)


# EXTRACTION
def test_extracted_devices_have_the_schematic_widths(extract):
    devices_found, capacitors = read(extract(CELL) / "extracted" / f"{CELL}.spice")
    assert len(devices_found) == 24
    wanted = Counter((MODELS[device.kind], device.width, LENGTHS[device.kind]) for device in CIRCUIT.devices)
    found = Counter((device.model, round(device.width * 1e6, 3), round(device.length * 1e6, 3)) for device in devices_found)
    assert found == wanted
    assert capacitors
