from keel.cells.logic import inverter, nand
from keel.cells.tap import tap

GENERATORS = {
    "keel_hv_inv_1": lambda: inverter("keel_hv_inv_1"),
    "keel_hv_nand3_1": lambda: nand("keel_hv_nand3_1", 7),
    "keel_hv_tap_1": lambda: tap("keel_hv_tap_1"),
}


def draw(name):
    return GENERATORS[name]().component()
