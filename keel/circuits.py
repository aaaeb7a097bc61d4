import dataclasses

from keel import stack

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = {"nmos": 0.45, "pmos": 0.40}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = None    # um, the kind's least length when None

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclasses.dataclass(frozen=True)
class Diode:
    name: str
    model: str
    anode: str
    cathode: str
    width: float
    length: float


@dataclasses.dataclass(frozen=True)
class Circuit:
    name: str
    inputs: tuple
    outputs: tuple
    function: dict          # output to Liberty function
    devices: tuple
    kind: str = "logic"     # logic, flop, chain, tap, fill, decap or antenna
    state: dict = None      # a flop's Liberty ff group: next_state and clocked_on

    @property
    def ports(self):
        return (*self.inputs, *self.outputs, "VDD", "VSS")


def series(cell, kind, output, prefix):
    """Devices of a tapered chain, from the rail to the output."""
    chain = stack.chain(cell, kind)
    rail = "VSS" if kind == "nmos" else "VDD"
    widths, gates = chain.widths(), chain.gates()
    nodes = [rail] + [f"{prefix.lower()}{i}" for i in range(len(gates) - 1)] + [output]
    return [Device(f"X{prefix}{i}", kind, nodes[i + 1], gate, nodes[i], width)
            for i, (gate, width) in enumerate(zip(gates, widths))]


def parallel(cell, kind, output, inputs, prefix):
    rail = "VSS" if kind == "nmos" else "VDD"
    width = stack.single(cell, kind)
    return [Device(f"X{prefix}{i}", kind, output, gate, rail, width) for i, gate in enumerate(inputs)]


def inverter(cell):
    return Circuit(cell, ("A",), ("Y",), {"Y": "!A"}, (
        Device("XN0", "nmos", "Y", "A", "VSS", stack.single(cell, "nmos")),
        Device("XP0", "pmos", "Y", "A", "VDD", stack.single(cell, "pmos")),
    ))


def nand(cell, inputs):
    function = "!(" + " & ".join(inputs) + ")"
    devices = series(cell, "nmos", "Y", "N") + parallel(cell, "pmos", "Y", inputs, "P")
    return Circuit(cell, tuple(inputs), ("Y",), {"Y": function}, tuple(devices))


def nor(cell, inputs):
    function = "!(" + " | ".join(inputs) + ")"
    devices = series(cell, "pmos", "Y", "P") + parallel(cell, "nmos", "Y", inputs, "N")
    return Circuit(cell, tuple(inputs), ("Y",), {"Y": function}, tuple(devices))


def buffer(cell):
    first = f"{cell}.stage1"
    return Circuit(cell, ("A",), ("X",), {"X": "A"}, (
        Device("XN0", "nmos", "a_n", "A", "VSS", stack.single(first, "nmos")),
        Device("XP0", "pmos", "a_n", "A", "VDD", stack.single(first, "pmos")),
        Device("XN1", "nmos", "X", "a_n", "VSS", stack.single(cell, "nmos")),
        Device("XP1", "pmos", "X", "a_n", "VDD", stack.single(cell, "pmos")),
    ))


def spare(cell):
    """A NAND3, a NOR3 and an inverter, each on its own pins, for repairs in metal only."""
    nand3, nor3 = ("A1", "B1", "C1"), ("A2", "B2", "C2")
    devices = (series(cell, "nmos", "Y1", "N1_") + parallel(f"{cell}.nand3", "pmos", "Y1", nand3, "P1_")
               + series(cell, "pmos", "Y2", "P2_") + parallel(f"{cell}.nor3", "nmos", "Y2", nor3, "N2_")
               + parallel(f"{cell}.inv", "nmos", "Y3", ("A3",), "N3_") + parallel(f"{cell}.inv", "pmos", "Y3", ("A3",), "P3_"))
    function = {"Y1": "!(A1 & B1 & C1)", "Y2": "!(A2 | B2 | C2)", "Y3": "!A3"}
    return Circuit(cell, (*nand3, *nor3, "A3"), ("Y1", "Y2", "Y3"), function, tuple(devices))


def dff(cell):
    """Rising-edge master-slave flip-flop: transmission gates forward, clocked inverters as keepers.

    clkn = !CLK and clkp = !clkn are the local phases. The master (m) follows dn = !D while CLK is low and
    holds through its keeper while CLK is high; the slave (s) follows mb = !m while CLK is high. Q = !sb."""
    def inv(name, output, gate, part):
        return [Device(f"XN{name}", "nmos", output, gate, "VSS", stack.single(f"{cell}.{part}", "nmos")),
                Device(f"XP{name}", "pmos", output, gate, "VDD", stack.single(f"{cell}.{part}", "pmos"))]

    def passgate(name, a, b, on_high, on_low, part):
        return [Device(f"XN{name}", "nmos", b, on_high, a, stack.single(f"{cell}.{part}", "nmos")),
                Device(f"XP{name}", "pmos", b, on_low, a, stack.single(f"{cell}.{part}", "pmos"))]

    def keeper(name, output, part):
        # Two-high stacks from the width table, data device at the rail and clock device at the held node
        found = []
        for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
            chain = stack.chain(cell, kind, part)
            inner = f"{name.lower()}{kind[0]}"
            nodes = [rail, inner, output]
            found += [Device(f"X{kind[0].upper()}{name}{i}", kind, nodes[i + 1], gate, nodes[i], width)
                      for i, (gate, width) in enumerate(zip(chain.gates(), chain.widths()))]
        return found

    devices = (inv("C0", "clkn", "CLK", "clock") + inv("C1", "clkp", "clkn", "clock")
               + inv("D0", "dn", "D", "input")
               + passgate("T0", "dn", "m", "clkn", "clkp", "pass") + inv("M0", "mb", "m", "latch")
               + keeper("MK", "m", "master")
               + passgate("T1", "mb", "s", "clkp", "clkn", "pass") + inv("S0", "sb", "s", "latch")
               + keeper("SK", "s", "slave")
               + inv("Q0", "Q", "sb", "output"))
    return Circuit(cell, ("D", "CLK"), ("Q",), {"Q": "IQ"}, tuple(devices), kind="flop",
                   state={"next_state": "D", "clocked_on": "CLK"})


def bare(cell):
    """A gate's series chain alone, from its rail to Y, for the taper study's chain bench."""
    kind = stack.parse_bare(cell)[0]
    chain = stack.chain(cell, kind)
    devices = series(cell, kind, "Y", "N" if kind == "nmos" else "P")
    return Circuit(cell, chain.inputs, ("Y",), {}, tuple(devices), kind="chain")


def tie(cell):
    """Cross-coupled tie pair: HI from VDD through a PMOS gated by LO, LO from VSS through an NMOS gated by HI."""
    return Circuit(cell, (), ("HI", "LO"), {"HI": "1", "LO": "0"}, (
        Device("XN0", "nmos", "LO", "HI", "VSS", stack.single(cell, "nmos")),
        Device("XP0", "pmos", "HI", "LO", "VDD", stack.single(cell, "pmos")),
    ))


def tap(cell):
    return Circuit(cell, (), (), {}, (), kind="tap")


def filler(cell):
    return Circuit(cell, (), (), {}, (), kind="fill")


def decap(cell):
    """MOS capacitors between the rails: an NMOS with its gate on VDD and a PMOS with its gate on VSS."""
    (wn, ln), (wp, lp) = stack.decap(cell, "nmos"), stack.decap(cell, "pmos")
    return Circuit(cell, (), (), {}, (
        Device("XN0", "nmos", "VSS", "VDD", "VSS", wn, ln),
        Device("XP0", "pmos", "VDD", "VSS", "VDD", wp, lp),
    ), kind="decap")


def antenna(cell):
    """The kit's dantenna from the substrate to A, with no logic."""
    width, length = stack.diode(cell)
    return Circuit(cell, ("A",), (), {}, (Diode("XD0", "dantenna", "VSS", "A", width, length),), kind="antenna")


BUILDERS = {
    "keel_hv_inv_1": inverter,
    "keel_hv_buf_1": buffer,
    "keel_hv_nand3_1": lambda cell: nand(cell, ("A", "B", "C")),
    "keel_hv_nand4_1": lambda cell: nand(cell, ("A", "B", "C", "D")),
    "keel_hv_nor3_1": lambda cell: nor(cell, ("A", "B", "C")),
    "keel_hv_spare_1": spare,
    "keel_hv_tap_1": tap,
    "keel_hv_fill_1": filler,
    "keel_hv_fill_2": filler,
    "keel_hv_decap_4": decap,
    "keel_hv_decap_8": decap,
    "keel_hv_tie_1": tie,
    "keel_hv_antenna_1": antenna,
    "keel_hv_dff_1": dff,
}


def circuits():
    """The library's cells."""
    return {name: build(name) for name, build in BUILDERS.items()}


def circuit(name):
    """A library cell, a study variant of one or a bare chain (keel/stack.py names them)."""
    if stack.parse_bare(name) is not None:
        return bare(name)
    base, alpha = stack.parse_variant(name)
    if base not in BUILDERS or (alpha is not None and not stack.chains(name)):
        raise KeyError(f"{name}: not a cell of keel/circuits.py")
    return BUILDERS[base](name)
