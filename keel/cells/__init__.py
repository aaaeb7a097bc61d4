from keel import stack
from keel.cells.antenna import antenna
from keel.cells.decap import decap
from keel.cells.dff import dff
from keel.cells.fill import fill
from keel.cells.logic import bare_chain, buffer, inverter, nand, nor
from keel.cells.spare import spare
from keel.cells.tap import tap
from keel.cells.tie_hilo import tie

GENERATORS = {
    "keel_hv_inv_1": lambda cell: inverter(cell),
    "keel_hv_buf_1": lambda cell: buffer(cell, 5),
    "keel_hv_nand3_1": lambda cell: nand(cell, 7),
    "keel_hv_nand4_1": lambda cell: nand(cell, 9),
    "keel_hv_nor3_1": lambda cell: nor(cell, 7),
    "keel_hv_spare_1": lambda cell: spare(cell),
    "keel_hv_tap_1": lambda cell: tap(cell),
    "keel_hv_fill_1": lambda cell: fill(cell, 1),
    "keel_hv_fill_2": lambda cell: fill(cell, 2),
    "keel_hv_decap_4": lambda cell: decap(cell, 4),
    "keel_hv_decap_8": lambda cell: decap(cell, 8),
    "keel_hv_tie_1": lambda cell: tie(cell),
    "keel_hv_antenna_1": lambda cell: antenna(cell),
    "keel_hv_dff_1": lambda cell: dff(cell),
}

# BARE CHAINS
# Sites by kind and height, the fewest that hold the chain's Activ. Bare chains are study cells, so they
# stay out of GENERATORS, which make cells draws.
BARE_SITES = {("nmos", 3): 6, ("nmos", 4): 8, ("pmos", 3): 6}


def draw(name):
    """Layout of a library cell, of a study variant drawn by its cell's own generator, or of a bare chain."""
    named = stack.parse_bare(name)
    if named is not None:
        kind, height, _ = named
        if (kind, height) not in BARE_SITES:
            raise KeyError(f"{name}: no generator in keel/cells")
        return bare_chain(name, BARE_SITES[(kind, height)]).component()
    base, alpha = stack.parse_variant(name)
    if base not in GENERATORS or (alpha is not None and not stack.chains(name)):
        raise KeyError(f"{name}: no generator in keel/cells")
    return GENERATORS[base](name).component()
