import dataclasses
import math
import numbers
import pathlib
import re
import tomllib

from keel import layers
from keel.template import TEMPLATE, snap


@dataclasses.dataclass(frozen=True)
class Chain:
    cell: str
    kind: str            # nmos or pmos
    inputs: tuple        # from the output down to the rail
    w0: float            # width of the device at the rail, um
    alpha: float
    part: str = None     # names the chain where a cell holds several of one kind
    tapered: bool = True

    @property
    def name(self):
        return f"{self.cell}.{self.part}.{self.kind}" if self.part else f"{self.cell}.{self.kind}"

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


# PICKED ALPHAS
# Each chain's alpha is the taper study's pick, which make views copies from build/taper/alpha.toml.
ALPHA_FILE = pathlib.Path(__file__).with_name("alpha.toml")


def picks(path=ALPHA_FILE):
    """(cell, kind) to alpha from an alpha.toml."""
    path = pathlib.Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("chain")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path.name}: cannot be read ({error})") from None
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path.name}: no [[chain]] entries")
    found = {}
    for entry in entries:
        key = (entry.get("cell"), entry.get("kind")) if isinstance(entry, dict) else (None, None)
        alpha = entry.get("alpha") if isinstance(entry, dict) else None
        if not all(isinstance(part, str) for part in key) or isinstance(alpha, bool) \
                or not isinstance(alpha, numbers.Real) or key in found:
            raise ValueError(f"{path.name}: [[chain]] {entry!r} needs its own cell, kind and a numeric alpha")
        found[key] = float(alpha)
    return found


# The study measures only the library's own stacks, so the spare cell's gates take the picks of the
# library cells they copy and alpha.toml holds no entry of their own.
SHARED_PICKS = {
    ("keel_hv_spare_1", "nmos"): ("keel_hv_nand3_1", "nmos"),
    ("keel_hv_spare_1", "pmos"): ("keel_hv_nor3_1", "pmos"),
}


def picked(table, cell, kind):
    key = SHARED_PICKS.get((cell, kind), (cell, kind))
    try:
        return table[key]
    except KeyError:
        taken = "" if key == (cell, kind) else f", which {cell}.{kind} takes"
        raise ValueError(f"{ALPHA_FILE.name}: no alpha for {key[0]}.{key[1]}{taken}") from None


# WIDTH TABLE
def width_table(table):
    """Every chain of the library at the alphas of a picks table."""
    return [
        Chain("keel_hv_nand3_1", "nmos", ("A", "B", "C"), w0=1.20, alpha=picked(table, "keel_hv_nand3_1", "nmos")),
        Chain("keel_hv_nand4_1", "nmos", ("A", "B", "C", "D"), w0=1.20, alpha=picked(table, "keel_hv_nand4_1", "nmos")),
        Chain("keel_hv_nor3_1", "pmos", ("A", "B", "C"), w0=2.70, alpha=picked(table, "keel_hv_nor3_1", "pmos")),
        Chain("keel_hv_spare_1", "nmos", ("A1", "B1", "C1"), w0=1.20, alpha=picked(table, "keel_hv_spare_1", "nmos")),
        Chain("keel_hv_spare_1", "pmos", ("A2", "B2", "C2"), w0=2.70, alpha=picked(table, "keel_hv_spare_1", "pmos")),
    ]


CHAINS = width_table(picks())

# UNTAPERED CHAINS
# A keeper only holds its node, so both devices of its stack take the narrowest contacted width. These
# chains stay out of the taper study and keel/alpha.toml, and make check-taper holds them to equal widths.
KEEPER_WIDTH = TEMPLATE.narrowest_device
UNTAPERED = [
    Chain("keel_hv_dff_1", "nmos", ("clkp", "mb"), w0=KEEPER_WIDTH, alpha=1.0, part="master", tapered=False),
    Chain("keel_hv_dff_1", "pmos", ("clkn", "mb"), w0=KEEPER_WIDTH, alpha=1.0, part="master", tapered=False),
    Chain("keel_hv_dff_1", "nmos", ("clkn", "sb"), w0=KEEPER_WIDTH, alpha=1.0, part="slave", tapered=False),
    Chain("keel_hv_dff_1", "pmos", ("clkp", "sb"), w0=KEEPER_WIDTH, alpha=1.0, part="slave", tapered=False),
]

# Chains whose gates are driven by inner nets carry each net's name as a text on TEXT.drawing (63/0) over
# its Metal1. Magic reads that layer as a comment and the kit's LVS deck only for device markers, so the
# texts name nothing but for the taper check.
NET_TEXT = layers.TEXT


def table():
    """Every chain of the width table, tapered and untapered."""
    return CHAINS + UNTAPERED

SINGLE = {
    "keel_hv_inv_1": {"nmos": 0.80, "pmos": 1.80},
    "keel_hv_buf_1.stage1": {"nmos": 0.50, "pmos": 1.10},
    "keel_hv_buf_1": {"nmos": 0.80, "pmos": 1.80},
    "keel_hv_nand3_1": {"pmos": 1.80},
    "keel_hv_nand4_1": {"pmos": 1.80},
    "keel_hv_nor3_1": {"nmos": 0.80},
    # The tie only holds a level, so each device takes the narrowest width with one contact row
    # (Cont 0.16 um and Cnt.c 0.07 um each side). That also puts the most resistance between a held gate and its rail.
    "keel_hv_tie_1": {"nmos": 0.30, "pmos": 0.30},
    "keel_hv_spare_1.nand3": {"pmos": 1.80},
    "keel_hv_spare_1.nor3": {"nmos": 0.80},
    "keel_hv_spare_1.inv": {"nmos": 0.80, "pmos": 1.80},
    # Flip-flop. Its keeper stacks are the untapered chains below the table.
    "keel_hv_dff_1.clock": {"nmos": 0.50, "pmos": 1.10},
    "keel_hv_dff_1.input": {"nmos": 0.50, "pmos": 1.10},
    "keel_hv_dff_1.pass": {"nmos": 0.50, "pmos": 1.10},
    "keel_hv_dff_1.latch": {"nmos": 0.50, "pmos": 1.10},
    "keel_hv_dff_1.output": {"nmos": 0.80, "pmos": 1.80},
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
    if not chain.tapered and chain.alpha != 1:
        raise ValueError(f"{chain.name}: alpha = {chain.alpha} on a chain that the table holds untapered")
    least = alpha_min(chain.w0, chain.height)
    narrowest = snap(chain.w0 * chain.alpha ** (chain.height - 1))
    if chain.alpha < least:
        raise ValueError(f"{chain.name}: alpha = {chain.alpha} is under alpha_min = {least:.4f}, "
                         f"so the output device would be {narrowest} um")


# STUDY VARIANTS
# A variant is a library cell drawn again with every chain at another alpha, named by the cell and the
# alpha's digits without the point: keel_hv_nand3_1_a085 is alpha 0.85, _a100 is 1 and _a0825 is 0.825.
VARIANT = re.compile(r"^(?P<base>keel_hv_\w+_\d+)_a(?P<digits>[01]\d{2,})$")


def alpha_code(owner, alpha):
    """The alpha's digits in a variant or bare chain name."""
    if isinstance(alpha, bool) or not isinstance(alpha, numbers.Real) or not 0 < alpha <= 1:
        raise ValueError(f"{owner}: alpha = {alpha!r} is not a number above 0 and at most 1")
    digits = f"{alpha:.4f}".rstrip("0").replace(".", "").ljust(3, "0")
    if abs(decoded(digits) - alpha) > 1e-9:
        raise ValueError(f"{owner}: alpha = {alpha} needs more than four decimals")
    return digits


def decoded(digits):
    return int(digits) / 10 ** (len(digits) - 1)


def variant(cell, alpha):
    """Name of the study variant of a library cell at the given alpha."""
    if not any(found.cell == cell for found in CHAINS):
        raise KeyError(f"{cell}: no chain in the width table, so it has no taper variant")
    return f"{cell}_a{alpha_code(cell, alpha)}"


def parse_variant(name):
    """Library cell and alpha of a variant name, or (name, None) for any other name."""
    match = VARIANT.match(name)
    if match is None:
        return name, None
    return match.group("base"), decoded(match.group("digits"))


# BARE CHAINS
# The series chain of a gate drawn alone for the chain bench, named by its height, its kind (n or p) and
# the alpha digits of the variants: keel_hv_chain3n_a085 is the chain of keel_hv_nand3_1 at alpha 0.85.
BARE = re.compile(r"^keel_hv_chain(?P<height>[1-9]\d*)(?P<kind>[np])_a(?P<digits>[01]\d{2,})$")


def gate_chain(kind, height):
    """The library chain that a bare chain copies: the first of its kind and height in the width table."""
    for found in CHAINS:
        if found.kind == kind and found.height == height:
            return found
    raise KeyError(f"no {height} high {kind} chain in the width table")


def bare(kind, height, alpha):
    """Name of the bare chain of the given kind and height at the given alpha."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind!r}")
    gate_chain(kind, height)
    return f"keel_hv_chain{height}{kind[0]}_a{alpha_code(f'{height} high {kind} chain', alpha)}"


def parse_bare(name):
    """Kind, height and alpha of a bare chain name, or None for any other name."""
    match = BARE.match(name)
    if match is None:
        return None
    kind = "nmos" if match.group("kind") == "n" else "pmos"
    return kind, int(match.group("height")), decoded(match.group("digits"))


def chain(cell, kind, part=None):
    named = parse_bare(cell)
    if named is not None:
        bare_kind, height, alpha = named
        if bare_kind != kind or part is not None:
            raise KeyError(f"no chain {cell}.{kind}: a bare chain holds only {bare_kind}")
        drawn = dataclasses.replace(gate_chain(kind, height), cell=cell, alpha=alpha)
        check_chain(drawn)
        return drawn
    base, alpha = parse_variant(cell)
    if alpha is None:
        for found in table():
            if (found.cell, found.kind, found.part) == (cell, kind, part):
                return found
    else:
        # A study variant moves the alpha of the tapered chains only.
        for found in CHAINS:
            if (found.cell, found.kind, found.part) == (base, kind, part):
                drawn = dataclasses.replace(found, cell=cell, alpha=alpha)
                check_chain(drawn)
                return drawn
    named = f"{cell}.{part}.{kind}" if part else f"{cell}.{kind}"
    raise KeyError(f"no chain {named} in the width table")


def chains(cell):
    """Every chain of a cell, of a variant at the variant's alpha or of a bare chain."""
    named = parse_bare(cell)
    if named is not None:
        return [chain(cell, named[0])]
    base, alpha = parse_variant(cell)
    found = CHAINS if alpha is not None else table()
    return [chain(cell, one.kind, one.part) for one in found if one.cell == base]


def single(cell, kind):
    """Width of an unchained device, by cell or by cell.part for a cell with several gates."""
    base, dot, part = cell.partition(".")
    cell = parse_variant(base)[0] + dot + part
    try:
        width = SINGLE[cell][kind]
    except KeyError:
        raise KeyError(f"no {kind} width for {cell} in the width table") from None
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not 0 < width <= band_width(kind) + 1e-9:
        raise ValueError(f"{cell}: {kind} width {width!r} lies outside the {kind} band")
    return snap(width)


# DECAPS
# Each decap holds one NMOS capacitor and one PMOS capacitor, as wide as its band and as long as the
# cell allows (keel/cells/decap.py refuses any other length). Width and length in um.
DECAPS = {
    "keel_hv_decap_4": {"nmos": (1.20, 1.03), "pmos": (2.70, 0.88)},
    "keel_hv_decap_8": {"nmos": (1.20, 2.95), "pmos": (2.70, 2.80)},
}
LEAST_LENGTH = {"nmos": TEMPLATE.nmos_length, "pmos": TEMPLATE.pmos_length}


def decap(cell, kind):
    """Width and length of a decap's capacitor of the given kind."""
    try:
        width, length = DECAPS[cell][kind]
    except KeyError:
        raise KeyError(f"no {kind} capacitor for {cell} in the decap table") from None
    if not 0 < width <= band_width(kind) + 1e-9:
        raise ValueError(f"{cell}: {kind} width {width} lies outside the {kind} band")
    if length < LEAST_LENGTH[kind] - 1e-9:
        raise ValueError(f"{cell}: {kind} length {length} is under the least drawn length {LEAST_LENGTH[kind]}")
    return snap(width), snap(length)


# ANTENNA DIODES
# Width (along x) and length (along y) of each antenna cell's dantenna, in um. keel/cells/antenna.py
# refuses a diode that is not square or that its opening in ThickGateOx cannot hold.
DIODES = {"keel_hv_antenna_1": (0.52, 0.52)}


def diode(cell):
    """Width and length of an antenna cell's diode."""
    try:
        width, length = DIODES[cell]
    except KeyError:
        raise KeyError(f"no diode for {cell} in the diode table") from None
    return snap(width), snap(length)
