import re
import shutil

import pytest

from keel import stack
from keel.characterise import deck
from keel.characterise.run import execute
from keel.taper import bench, geometry
from keel.taper.__main__ import extract, plan
from keel.template import TEMPLATE as T
from conftest import corner, draw_gds, read, simulate

BASE = "keel_hv_nand3_1"
CELL = stack.variant(BASE, 1.0)
INVERTER = "keel_hv_inv_1"
PIN = "A"
SHARP = 0.02
SLOW = 0.3

POINTS = re.compile(r"^VIN \S+ 0 pwl\(([^)]*)\)$", re.MULTILINE)


def logged(log, name):
    return float(re.search(rf"^{name} (\S+)$", log, re.MULTILINE).group(1))


def chain_window(text):
    """Start and end of the output fall's window, in ps: from the start of the input's rise to the start of its fall.
    The level at time zero is followed by the corners of two ramps as deck.ramp writes them."""
    values = POINTS.search(text).group(1).split()
    times = [float(time.rstrip("p")) if time.endswith("p") else float(time) * 1e12 for time in values[0::2]]
    corners = len(deck.ramp(0.0, 1.0, 0.0, 1.0))
    if len(times) != 1 + 2 * corners:
        raise ValueError(f"the input has {len(times)} corners, expected two ramps of {corners}")
    return times[1], times[1 + corners]


# BUILDS

@pytest.fixture(scope="module")
def root(tmp_path_factory):
    """A project root of its own with the reference variant and the load inverter extracted the study's way."""
    assert shutil.which("signoff"), "signoff is not on PATH, so the study variant cannot be extracted"
    folder = tmp_path_factory.mktemp("taper")
    extract(folder, [CELL, INVERTER])
    return folder


@pytest.fixture(scope="module")
def gate(root):
    """The study bench for input A at tt at both slews, with the probe's supply charge over the output fall's window
    read in the same run."""
    tt = corner()
    found = {}
    jobs = plan(root, {"nand3": [CELL]}, [tt], [SHARP, SLOW])
    reference = [job for job in jobs if job.kind == "reference"][0]
    charges = bench.parse_reference(execute(reference, root / "runs" / reference.name), reference.name)
    for job in jobs:
        if job.kind != "gate" or job.row["pin"] != PIN:
            continue
        start, end = chain_window(job.deck)
        job.deck = job.deck.replace(".endc", f"meas tran q_supply integ i(VSP) from={start:.4f}p to={end:.4f}p\n"
                                             'echo "supply $&q_supply"\n.endc')
        log = execute(job, root / "runs" / job.name)
        figures = bench.through(bench.parse(log, job.name, tt["vdd"]), "fall", charges, tt["vdd"])
        found[job.row["slew_ns"]] = {**job.row, **figures, "supply": logged(log, "supply"), "window": (start, end)}
    assert sorted(found) == [SHARP, SLOW]
    return found


# SHORT-CIRCUIT ENERGY

@pytest.fixture(scope="module")
def step_charge(root, gate):
    """Supply charge of the probe inverter alone, its input stepped from Vdd to 0 in 1 ps, over a window as long as
    the bench's. Through current flows for under a picosecond, so this is the charge that the output node and the
    PMOS's own gate coupling take, C Vdd."""
    tt = corner()
    start, end = gate[SLOW]["window"]
    probe = root / "build" / "taper" / f"{bench.PROBE}.spice"
    _, log = simulate(root / "cross" / "step", f"{bench.PROBE} stepped", [probe], [
        "VSN sn vss 0",
        "VSP vdd sp 0",
        f"VIN a 0 pwl(0 {tt['vdd']:g} {start:.4f}p {tt['vdd']:g} {start + 1:.4f}p 0)",
        f"XL0 a load0 vdd vss sn sp {bench.PROBE}",
        f"CL0 load0 0 {bench.WIRE_F:g}",
        ".control", "set num_threads=1",
        f"tran 0.1p {end:.4f}p 0 1p",
        f"meas tran q_supply integ i(VSP) from={start:.4f}p to={end:.4f}p",
        f"meas tran v_end find v(load0) at={end:.4f}p",
        'echo "supply $&q_supply"', 'echo "settled $&v_end"',
        ".endc",
    ])
    assert logged(log, "settled") == pytest.approx(tt["vdd"], abs=0.01 * tt["vdd"])
    return logged(log, "supply")


def test_short_circuit_energy_matches_supply_energy_less_cv2(gate, step_charge):
    """On the output fall the probe's output rises. Its supply energy over the window is C Vdd^2 for the node and
    the PMOS's gate coupling plus Vdd times the through current, and the stepped run gives the first part alone.
    The stepped short-circuit energy is the bench figure that this checks."""
    vdd = corner()["vdd"]
    point = gate[SLOW]
    second = vdd * (point["supply"] - step_charge) * 1e15

    # 5 %: the charges on every capacitance depend only on the settled states at the window's ends, so only the
    # stepped run's own through current and the integration error are left; a factor of 2 either way fails
    assert point["short_circuit_stepped_fj"] == pytest.approx(second, rel=0.05), (
        f"bench {point['short_circuit_stepped_fj']:.3f} fJ, supply energy less C V^2 {second:.3f} fJ")


def test_short_circuit_energy_against_the_stepped_figure(gate):
    """The through current leaves by the NMOS source and arrives by the PMOS source, so the smaller of the two
    leads, each clipped at zero in that direction, holds it alone. The stepped figure takes the whole charge
    through the turning-off device's lead less that device's own terminal charge from a stepped run. Both count
    the same current, so they agree to within the stepped run's own through current and the integration error."""
    point = gate[SLOW]
    assert point["short_circuit_fj"] == pytest.approx(point["short_circuit_stepped_fj"], rel=0.05), (
        f"through-current figure {point['short_circuit_fj']:.3f} fJ, stepped figure "
        f"{point['short_circuit_stepped_fj']:.3f} fJ")


# DELAY OF THE CHAIN'S EDGE

@pytest.fixture(scope="module")
def plain(root):
    """Fall and rise delay of input A at 20 ps into the rated load, from a plain deck with a fixed 0.25 ps step."""
    vdd = corner()["vdd"]
    extracted = root / "build" / "extracted"
    ports = deck.ports((extracted / f"{CELL}.spice").read_text(), CELL)
    nodes = {"VDD": "vdd", "VSS": "vss"}
    ramp = SHARP * deck.RAMP_PER_SLEW
    body = [f"Xcell {' '.join(nodes.get(port, port.lower()) for port in ports)} {CELL}",
            f"Va a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6f}n {vdd:g} 2n {vdd:g} {2 + ramp:.6f}n 0)",
            f"Vb b 0 {vdd:g}",
            f"Vc c 0 {vdd:g}",
            f"Cwire y 0 {bench.WIRE_F:g}"]
    for index in range(bench.LOADS):
        body += [f"Xload{index} y out{index} vdd vss {INVERTER}", f"Cload{index} out{index} 0 {bench.WIRE_F:g}"]
    body += [".tran 0.25p 4n 0 0.25p",
             f".meas tran fall_delay trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
             f".meas tran rise_delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1"]
    _, log = simulate(root / "cross" / "plain", f"{CELL} {PIN} plain",
                      [extracted / f"{CELL}.spice", extracted / f"{INVERTER}.spice"], body)
    return {name: float(text) * 1e9 for name, text in re.findall(r"^(\w+_delay)\s*=\s*(\S+)", log, re.MULTILINE)}


def test_chain_delay_is_the_fall(gate, plain):
    point = gate[SHARP]

    assert point["chain_edge"] == "fall"
    # The edges differ by far more than the 3 % below, so a swap cannot pass
    assert abs(plain["fall_delay"] - plain["rise_delay"]) > 0.1 * plain["fall_delay"]
    # 3 %: the same netlists and load, only the time step and the measurement differ
    assert point["delay_chain_ns"] == pytest.approx(plain["fall_delay"], rel=0.03)
    assert point["delay_other_ns"] == pytest.approx(plain["rise_delay"], rel=0.03)


def test_chain_delay_within_a_factor_of_two_of_rc(root, gate):
    """With B and C on, the inner nodes sit at VSS and a 20 ps step on A leaves the output to fall through the
    whole stack. The stack's mean resistance from Vdd to Vdd/2 is taken as 3/4 Vdd over its current with every
    gate and the output at Vdd, and 0.69 R C is the time to half swing. C is the wire, the four load inverters
    and the cell's own output. Each load counts its whole channel, overlaps and input wiring, with the drain
    overlaps and the wiring to its output doubled for the Miller swing. The cell adds the junctions and overlaps
    of every device on Y and the wiring of Y, with A's overlaps and the wiring from A to Y doubled."""
    vdd = corner()["vdd"]
    extracted = root / "build" / "extracted"
    ports = deck.ports((extracted / f"{CELL}.spice").read_text(), CELL)
    nodes = {"VDD": "vdd", "VSS": "vss"}
    _, log = simulate(root / "cross" / "current", f"{CELL} stack current", [extracted / f"{CELL}.spice"], [
        f"Xcell {' '.join(nodes.get(port, port.lower()) for port in ports)} {CELL}",
        *(f"V{name} {name} 0 {vdd:g}" for name in ("a", "b", "c", "y")),
        ".control", "op", "let stack = vy#branch", 'echo "stack $&stack"', ".endc",
    ])
    current = abs(logged(log, "stack"))

    devices, capacitors = read(extracted / f"{INVERTER}.spice")
    load = (sum(device.oxide * device.width * device.length + 3 * device.overlap
                for device in devices if device.gate == "A")
            + sum(farads * (2 if nets == {"A", "Y"} else 1) for nets, farads in capacitors if "A" in nets))
    devices, capacitors = read(extracted / f"{CELL}.spice")
    own = (sum(farads * (2 if nets == {"A", "Y"} else 1) for nets, farads in capacitors if "Y" in nets)
           + sum(device.junction("Y") + device.overlap * (2 if device.gate == "A" else 1)
                 for device in devices if "Y" in (device.drain, device.source)))
    hand = 0.69 * 0.75 * vdd / current * (bench.WIRE_F + bench.LOADS * load + own) * 1e9
    delay = gate[SHARP]["delay_chain_ns"]

    # Factor 2: channel-length modulation, the bias dependence of C and the finite slew are left out
    assert 0.5 < delay / hand < 2, f"{delay:.4f} ns against {hand:.4f} ns from 0.69 R C"


# ACTIV AREA OF THE CHAIN

def strip_area(widths):
    """Activ of an NMOS strip as keel/cells/draw.py lays it out: the rail contact as wide as the device at the rail,
    each gap between gates as wide as the wider gate for step_past_wider and as the narrower for the rest, and the
    output contact as wide as the device at the output. Every piece stands on the band's bottom edge."""
    end = T.cont_in_activ + T.cont + T.cont_to_gate
    gaps = sum(T.step_past_wider * wide + T.step_short_of_narrower * narrow for wide, narrow in zip(widths, widths[1:]))
    return end * widths[0] + sum(width * T.nmos_length for width in widths) + gaps + end * widths[-1]


@pytest.mark.parametrize("alpha", [1.0, 0.85, 0.7])
def test_chain_areas_match_the_drawn_widths(tmp_path, alpha):
    name = stack.variant(BASE, alpha)
    chain = stack.chain(name, "nmos")
    activ, gates = geometry.chain_areas(draw_gds(name, tmp_path / f"{name}.gds"), chain)
    widths = chain.widths()

    # 0.1 %: the generator draws exactly these rectangles on the 1 nm database grid, and one end contact or one
    # gap left out is over 1 % of the strip
    assert gates == pytest.approx(sum(width * T.nmos_length for width in widths), rel=0.001)
    assert activ == pytest.approx(strip_area(widths), rel=0.001)
