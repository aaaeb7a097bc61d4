import dataclasses
import math
import numbers

from keel.template import TEMPLATE, snap


@dataclasses.dataclass(frozen=True)
class Chain:
    cell: str
    kind: str            # nmos or pmos
    inputs: tuple        # from the output down to the rail
    w0: float            # width of the device at the rail, um
    alpha: float

    @property
    def name(self):
        return f"{self.cell}.{self.kind}"

    @property
    def height(self):
        return len(self.inputs)

    def widths(self):
        """Device widths from the rail (i = 0) to the output, on the 5 nm grid."""
        check_chain(self)
        return [snap(self.w0 * self.alpha ** i) for i in range(self.height)]

    def gates(self):
        """Input of each device from the rail to the output."""
        return list(reversed(self.inputs))


# WIDTH TABLE
# alpha = 0.85 stands until the taper study picks each chain's own value.
CHAINS = [
    Chain("keel_hv_nand3_1", "nmos", ("A", "B", "C"), w0=1.20, alpha=0.85),
    Chain("keel_hv_nand4_1", "nmos", ("A", "B", "C", "D"), w0=1.20, alpha=0.85),
    Chain("keel_hv_nor3_1", "pmos", ("A", "B", "C"), w0=2.70, alpha=0.85),
]

SINGLE = {
    "keel_hv_inv_1": {"nmos": 0.80, "pmos": 1.80},
    "keel_hv_buf_1.stage1": {"nmos": 0.50, "pmos": 1.10},
    "keel_hv_buf_1": {"nmos": 0.80, "pmos": 1.80},
    "keel_hv_nand3_1": {"pmos": 1.80},
    "keel_hv_nand4_1": {"pmos": 1.80},
    "keel_hv_nor3_1": {"nmos": 0.80},
}


def band_width(kind):
    if kind == "nmos":
        return TEMPLATE.max_nmos_width
    if kind == "pmos":
        return TEMPLATE.max_pmos_width
    raise ValueError(f"unknown device kind {kind!r}")


def alpha_min(w0, height):
    """Least alpha that keeps the device at the output at the narrowest contacted width."""
    if height < 2:
        raise ValueError("a chain needs two devices or more")
    return (TEMPLATE.narrowest_device / w0) ** (1 / (height - 1))


def check_chain(chain):
    for value, what in ((chain.w0, "w0"), (chain.alpha, "alpha")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{chain.name}: {what} = {value!r} is not a number")
    limit = band_width(chain.kind)
    if not 0 < chain.w0 <= limit + 1e-9:
        raise ValueError(f"{chain.name}: w0 = {chain.w0} um lies outside the {chain.kind} band (at most {limit} um)")
    if chain.alpha > 1:
        raise ValueError(f"{chain.name}: alpha = {chain.alpha} widens the chain towards the output")
    least = alpha_min(chain.w0, chain.height)
    narrowest = snap(chain.w0 * chain.alpha ** (chain.height - 1))
    if chain.alpha < least:
        raise ValueError(f"{chain.name}: alpha = {chain.alpha} is under alpha_min = {least:.4f}, "
                         f"so the output device would be {narrowest} um")


def chain(cell, kind):
    for found in CHAINS:
        if found.cell == cell and found.kind == kind:
            return found
    raise KeyError(f"no chain {cell}.{kind} in the width table")


def single(cell, kind):
    try:
        width = SINGLE[cell][kind]
    except KeyError:
        raise KeyError(f"no {kind} width for {cell} in the width table") from None
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not 0 < width <= band_width(kind) + 1e-9:
        raise ValueError(f"{cell}: {kind} width {width!r} lies outside the {kind} band")
    return snap(width)
