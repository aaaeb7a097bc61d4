from keel.cells.fill import fill
from keel.cells.logic import buffer, inverter, nand, nor
from keel.cells.tap import tap

GENERATORS = {
    "keel_hv_inv_1": lambda: inverter("keel_hv_inv_1"),
    "keel_hv_buf_1": lambda: buffer("keel_hv_buf_1", 5),
    "keel_hv_nand3_1": lambda: nand("keel_hv_nand3_1", 7),
    "keel_hv_nand4_1": lambda: nand("keel_hv_nand4_1", 9),
    "keel_hv_nor3_1": lambda: nor("keel_hv_nor3_1", 7),
    "keel_hv_tap_1": lambda: tap("keel_hv_tap_1"),
    "keel_hv_fill_1": lambda: fill("keel_hv_fill_1", 1),
    "keel_hv_fill_2": lambda: fill("keel_hv_fill_2", 2),
}


def draw(name):
    return GENERATORS[name]().component()
