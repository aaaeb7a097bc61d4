import dataclasses
import math
from collections import defaultdict

import gdsfactory as gf
import klayout.db as db

from keel import layers, pdk
from keel.template import TEMPLATE as T, snap


def nm(value):
    return round(value * 1000)


class Sheet:
    """Rectangles and texts of one cell, merged per layer when the component is made."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.regions = defaultdict(db.Region)
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty box on {layer} at {x0}, {y0}, {x1}, {y1}")
        self.regions[layer].insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def text(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def pin(self, name, *boxes):
        """Metal1 of a port, drawn on the pin purpose as well, with its label on the first box."""
        for box in boxes:
            self.box(layers.METAL1, *box)
            self.box(layers.METAL1_PIN, *box)
        x0, y0, x1, y1 = boxes[0]
        self.text(layers.METAL1_TEXT, name, snap((x0 + x1) / 2), snap((y0 + y1) / 2))

    def component(self):
        pdk.activate()
        component = gf.Component(self.name)
        for layer, region in sorted(self.regions.items()):
            index = component.kcl.layer(*layer)
            component.shapes(index).insert(region.merged())
        for layer, text, x, y in self.texts:
            index = component.kcl.layer(*layer)
            component.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        return component


# ROW FRAME

def frame(sheet, tapless=True):
    width, height, half = sheet.width, T.row_height, T.rail_width / 2
    sheet.pin("VSS", (0, -half, width, half))
    sheet.pin("VDD", (0, height - half, width, height + half))
    sheet.box(layers.NWELL, -T.nwell_past_side, T.nwell_bottom, width + T.nwell_past_side, height + T.nwell_past_top)
    sheet.box(layers.THICKGATEOX, -T.thickgateox_past_edge, -T.thickgateox_past_edge,
              width + T.thickgateox_past_edge, height + T.thickgateox_past_edge)
    sheet.box(layers.DIGIBND, 0, 0, width, height)
    sheet.box(layers.PRBOUNDARY, 0, 0, width, height)
    if tapless:
        sheet.box(layers.PSD, 0, T.psd_bottom, width, height + T.psd_past_top)
        sheet.text(layers.NWELL_PIN, "VDD", snap(width / 2), snap((T.nwell_bottom + height) / 2))
        sheet.text(layers.SUBSTRATE_TEXT, "VSS", snap(width / 2), snap(T.nmos_bottom / 2))


# DIFFUSION STRIPS

@dataclasses.dataclass
class Gate:
    net: str
    width: float
    x0: float = 0.0
    x1: float = 0.0
    y0: float = 0.0
    y1: float = 0.0

    @property
    def centre(self):
        return snap((self.x0 + self.x1) / 2)


@dataclasses.dataclass
class Contact:
    net: str
    x0: float = 0.0
    y0: float = 0.0
    y1: float = 0.0
    cuts: list = dataclasses.field(default_factory=list)

    @property
    def centre(self):
        return snap(self.x0 + T.cont / 2)

    @property
    def metal(self):
        """Metal1 over the cuts: as wide as the cut, with end caps."""
        return (self.x0, self.cuts[0] - T.metal1_endcap, self.x0 + T.cont, self.cuts[-1] + T.cont + T.metal1_endcap)


def cut_rows(y0, y1):
    """Bottoms of the contact cuts that fit in Activ from y0 to y1, centred on the 5 nm grid."""
    if y1 - y0 < T.narrowest_device - 1e-9:
        raise ValueError(f"Activ from {y0} to {y1} holds no contact")
    room = y1 - y0 - 2 * T.cont_in_activ
    count = math.floor((room + T.cont_space) / (T.cont + T.cont_space) + 1e-9)
    span = count * T.cont + (count - 1) * T.cont_space
    first = snap(math.floor((y0 + (y1 - y0 - span) / 2) / 0.005 + 1e-9) * 0.005)
    return [snap(first + k * (T.cont + T.cont_space)) for k in range(count)]


def strip(sheet, kind, left, items, length):
    """A row of devices along x that share one Activ: Contact and Gate items, contacts at both ends.

    NMOS strips stand on the bottom of their band and PMOS strips hang from its top, so a tapered
    chain keeps its rail-side edge straight and steps on the other side."""
    if not isinstance(items[0], Contact) or not isinstance(items[-1], Contact):
        raise ValueError(f"{sheet.name}: a strip must start and end with a contact")

    def span(width):
        if kind == "nmos":
            return T.nmos_bottom, snap(T.nmos_bottom + width)
        return snap(T.pmos_top - width), T.pmos_top

    # A contact between gates of unequal width keeps its cut Cnt.c clear of the Activ step, which
    # itself stays Gat.d clear of the narrower gate.
    stepped = T.step_short_of_narrower + T.cont_in_activ
    for index, item in enumerate(items):
        previous = items[index - 1] if index > 0 else None
        following = items[index + 1] if index + 1 < len(items) else None
        if isinstance(item, Contact):
            if previous is None:
                item.x0 = snap(left + T.cont_in_activ)
            else:
                narrower = isinstance(following, Gate) and previous.width < following.width
                item.x0 = snap(previous.x1 + (stepped if narrower else T.cont_to_gate))
        else:
            if isinstance(previous, Gate):
                item.x0 = snap(previous.x1 + T.stack_gap)
            else:
                before = items[index - 2] if index > 1 else None
                narrower = isinstance(before, Gate) and item.width < before.width
                item.x0 = snap(previous.x0 + T.cont + (stepped if narrower else T.cont_to_gate))
            item.x1 = snap(item.x0 + length)
            item.y0, item.y1 = span(item.width)

    for index, item in enumerate(items):
        neighbours = [items[i] for i in (index - 1, index + 1) if 0 <= i < len(items) and isinstance(items[i], Gate)]
        if isinstance(item, Contact):
            width = max(gate.width for gate in neighbours)
            item.y0, item.y1 = span(width)
            x0 = neighbours[0].x1 if index > 0 else item.x0 - T.cont_in_activ
            x1 = items[index + 1].x0 if index + 1 < len(items) else item.x0 + T.cont + T.cont_in_activ
            if len(neighbours) == 2 and neighbours[0].width != neighbours[1].width:
                narrow = min(neighbours, key=lambda gate: gate.width)
                low, high = span(narrow.width)
                sheet.box(layers.ACTIV, x0, low, x1, high)
                if narrow is neighbours[0]:
                    x0 = snap(x0 + T.step_short_of_narrower)
                else:
                    x1 = snap(x1 - T.step_short_of_narrower)
            sheet.box(layers.ACTIV, x0, item.y0, x1, item.y1)
            item.cuts = cut_rows(item.y0, item.y1)
            for bottom in item.cuts:
                sheet.box(layers.CONT, item.x0, bottom, item.x0 + T.cont, bottom + T.cont)
        else:
            sheet.box(layers.ACTIV, item.x0, item.y0, item.x1, item.y1)
            for side in (-1, 1):
                other = items[index + side]
                if not isinstance(other, Gate):
                    continue
                if item.width >= other.width:
                    reach = T.step_past_wider
                else:
                    reach = T.stack_gap
                x0, x1 = (item.x0 - reach, item.x0) if side < 0 else (item.x1, item.x1 + reach)
                sheet.box(layers.ACTIV, snap(x0), item.y0, snap(x1), item.y1)
    right = items[-1].x0 + T.cont + T.cont_in_activ
    return snap(right)


# GATE POLY

def gate_poly(sheet, lower, upper, pad_x, pad_y):
    """One input's GatPoly: the NMOS gate, the PMOS gate, the joint between them and the contact pad."""
    joint_bottom = snap(T.nmos_top + 0.07)
    joint_top = snap(T.pmos_bottom - 0.10)
    sheet.box(layers.GATPOLY, lower.x0, snap(lower.y0 - T.poly_endcap), lower.x1, joint_bottom)
    sheet.box(layers.GATPOLY, min(lower.x0, upper.x0), joint_bottom, max(lower.x1, upper.x1), joint_top)
    sheet.box(layers.GATPOLY, upper.x0, joint_top, upper.x1, snap(upper.y1 + T.poly_endcap))
    return poly_pad(sheet, pad_x, pad_y)


def poly_pad(sheet, pad_x, pad_y):
    """GatPoly square with its contact cut, centred on (pad_x, pad_y). Returns the cut."""
    half_pad = T.cont / 2 + T.cont_in_poly
    sheet.box(layers.GATPOLY, snap(pad_x - half_pad), snap(pad_y - half_pad), snap(pad_x + half_pad), snap(pad_y + half_pad))
    cut = (snap(pad_x - T.cont / 2), snap(pad_y - T.cont / 2), snap(pad_x + T.cont / 2), snap(pad_y + T.cont / 2))
    sheet.box(layers.CONT, *cut)
    return cut
