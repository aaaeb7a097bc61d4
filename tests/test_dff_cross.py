import pytest

from conftest import corner, read, simulate
from keel.characterise import deck, flop
from keel.characterise.__main__ import corners
from keel.characterise.run import Job, execute

CELL = "keel_hv_dff_1"
PHASES = ("clkn", "clkp")
MIDDLE_SLEW = 0.3
LOAD_PF = 0.015


@pytest.fixture(scope="module")
def build(extract):
    folder = extract(CELL)
    assert deck.ports((folder / "extracted" / f"{CELL}.spice").read_text(), CELL) == ["D", "CLK", "Q", "VDD", "VSS"]
    return folder


def netlist(build):
    return build / "extracted" / f"{CELL}.spice"


# CLOCK ENERGY

def phase_capacitance(path):
    """Gate (channel and both overlaps), junction and wiring capacitance on clkn and clkp, in F. A wire
    between the two phases is counted on each, since they swing against each other."""
    devices, capacitors = read(path)
    found = {}
    for net in PHASES:
        gate = sum(device.oxide * device.width * device.length + 2 * device.overlap
                   for device in devices if device.gate == net)
        junction = sum(device.junction(net) for device in devices)
        wiring = sum(farads for nets, farads in capacitors if net in nets)
        found[net] = (gate, junction, wiring)
    return found


def test_clock_energy_against_the_phase_capacitance(build, tmp_path):
    """Each CLK cycle charges both phases once from VDD, so the clock's own energy per cycle is near
    C vdd^2 of the phases. The through current of the two clock inverters and the CLK pin's own charge,
    which the CLK source pays, are left out."""
    at = corner()
    path = netlist(build)
    text = flop.quiet_deck(CELL, path, deck.ports(path.read_text(), CELL), at, "CLK", (MIDDLE_SLEW,))
    log = execute(Job("clock", text, "cross"), tmp_path / "clock")
    # Leakage over the 2 ns windows is under 1e-20 J at tt, so it is not taken off here.
    found = flop.parse_quiet(log, "clock", "CLK", (MIDDLE_SLEW,), at["vdd"], [0.0] * len(flop.CLOCK_STATES))
    energy = sum(state["r"]["energy"][0] + state["f"]["energy"][0] for state in found) / len(found)

    parts = phase_capacitance(path)
    capacitance = sum(sum(part) for part in parts.values())
    hand = capacitance * at["vdd"] ** 2 * 1e12
    assert min(part[2] for part in parts.values()) > 0, "no wiring on a clock phase: not an extracted netlist"

    # 30 %: the through current and the bias dependence of the gate and junction capacitance are left out
    assert energy == pytest.approx(hand, rel=0.3), (
        f"clock energy {energy:.4f} pJ against {hand:.4f} pJ from {capacitance * 1e15:.2f} fF "
        + ", ".join(f"{net} gate {gate * 1e15:.2f} junction {junction * 1e15:.2f} wiring {wiring * 1e15:.2f} fF"
                    for net, (gate, junction, wiring) in parts.items()))


# CONSTRAINTS AGAINST A SCAN
# Points held by a scan of their own: the middle of the tt setup table (D rising, both slews 0.3 ns), and
# the ff hold of a rising D at the slowest CLK slew, which review R27 found listed 1.5 ps optimistic under
# the earlier fixed 20 ps search step.
SCANNED = [
    ("tt", "setup", 0.3, 0.3),
    pytest.param("ff", "hold", 0.3, 3.0, marks=pytest.mark.xfail(strict=True, reason=(
        "bisection 117.66 ps, scan 120 ps: the master keeper's inner node mkn, between two devices that are "
        "off, starts at its DC level of 1.63 V in the search's operating point and at -0.28 V after the scan's "
        "storing CLK pulse, and shares that charge with m when clkp rises; the search at a 1 ps step also "
        "gives 117.66 ps"))),
]
# Offsets scanned on each side of the search's figure, ps
SCAN_HALF_WIDTH = 5
# Time free of edges once the deck has stored its starting level, ns
STORED_NS = 0.8


def scan_deck_lines(spec, vdd, offsets_ps):
    """A plain deck of our own at a fixed 1 ps step. A sharp CLK pulse stores Q's old level (D high for a
    hold, low for a setup), D then rests low, and D rises with its 50 % point offset_ps before (setup) or
    after (hold) the capturing CLK edge's 50 % point. Every offset is its own transient, after a reference
    with a long setup (setup) or with D held low (hold). Each prints 'scan OFFSET DELAY AFTER BACK'."""
    rd, rc = spec.d_ramp, spec.clk_ramp
    sign = -1 if spec.kind == "setup" else 1
    reference_ps = 1000 * (rd / 2 + rc / 2 + flop.LONG_NS) if spec.kind == "setup" else None
    edges = [sign * offset / 1000 for offset in offsets_ps + ([reference_ps] if reference_ps else [])]
    capture = STORED_NS + max(rc / 2, rd / 2 - min(edges))
    end = capture + rc / 2 + flop.settle_ns(LOAD_PF)
    old, new = (0.0, vdd) if spec.rises else (vdd, 0.0)
    sense, extreme = ("rise", "min") if spec.rises else ("fall", "max")
    stored = vdd if spec.kind == "hold" else 0
    lines = ["Xflop d clk q vdd vss keel_hv_dff_1",
             f"Vdata d 0 pwl(0 {stored:g} 0.7n {stored:g} 0.72n 0)",
             f"Vclock clk 0 pwl(0 0 0.1n 0 0.12n {vdd:g} 0.6n {vdd:g} 0.62n 0 {capture - rc / 2:.6f}n 0 "
             f"{capture + rc / 2:.6f}n {vdd:g})",
             f"Cload q 0 {LOAD_PF}p", ".control", "set num_threads=1"]
    for offset in [reference_ps, *offsets_ps]:
        data = f"0.7n {stored:g} 0.72n 0"
        if offset is not None:
            middle = capture + sign * offset / 1000
            data += f" {middle - rd / 2:.6f}n 0 {middle + rd / 2:.6f}n {vdd:g}"
        lines += [f"alter @Vdata[pwl] = [ 0 {stored:g} {data} ]",
                  f"tran 1p {end + 0.01:.6f}n 0 1p",
                  f"meas tran after find v(q) at={end:.6f}n",
                  f"meas tran before find v(q) at={capture - rc / 2:.6f}n",
                  f"let delay = -1", f"let back = {old:g}",
                  f"if abs(after - {new:g}) <= {0.01 * vdd:g}",
                  f"  meas tran delay trig v(clk) val={vdd / 2:g} rise=1 td={STORED_NS}n "
                  f"targ v(q) val={vdd / 2:g} {sense}=1 td={STORED_NS}n",
                  f"  let from = {capture * 1e-9:.9e} + delay + 1e-12",
                  f"  meas tran back {extreme} v(q) from=$&from to={end:.6f}n",
                  "end",
                  f'echo "scan {-1 if offset is None else offset} $&delay $&after $&back $&before"', "destroy all"]
    return lines + [".endc"]


def boundary(offsets, passes):
    """The least scanned offset from which every larger one passes. Fails where the scan does not bracket."""
    assert not passes[0] and passes[-1], f"the scan does not bracket the constraint: {dict(zip(offsets, passes))}"
    return next(offset for offset, _ in zip(offsets, passes) if all(passes[offsets.index(offset):]))


def test_boundary_is_the_start_of_the_last_passing_run():
    assert boundary([1, 2, 3, 4, 5], [False, True, False, True, True]) == 4
    assert boundary([1, 2, 3], [False, True, True]) == 2
    for passes in ([True, True, True], [False, False, False], [False, True, False]):
        with pytest.raises(AssertionError, match="does not bracket"):
            boundary([1, 2, 3], passes)


@pytest.mark.parametrize("name, kind, d_slew, clk_slew", SCANNED)
def test_constraint_against_a_one_picosecond_scan(build, tmp_path, name, kind, d_slew, clk_slew):
    """The D rise setup or hold by the characteriser's bisection against the same pass criterion applied
    here to a deck of our own, on a 1 ps grid of offsets at a 1 ps time step."""
    at = corners(names=[name])[0]
    vdd = at["vdd"]
    path = netlist(build)
    spec = flop.Search(kind, "rise", d_slew, clk_slew, LOAD_PF)
    log = execute(Job(kind, flop.search_deck(CELL, path, deck.ports(path.read_text(), CELL), at, spec), "cross"),
                  tmp_path / kind)
    value, _, _, _ = flop.constraint(log, kind, spec, vdd)

    centre = round(value * 1000)
    offsets = list(range(centre - SCAN_HALF_WIDTH, centre + SCAN_HALF_WIDTH + 1))
    _, text = simulate(tmp_path / "scan", f"{kind} scan", [path], scan_deck_lines(spec, vdd, offsets), at)
    rows = [[float(field) for field in line.split()[1:]] for line in text.splitlines() if line.startswith("scan ")]
    assert len(rows) == len(offsets) + 1 and all(len(row) == 5 for row in rows), text[-2000:]
    old = 0.0 if spec.rises else vdd
    assert all(abs(row[4] - old) <= 0.01 * vdd for row in rows), f"Q does not start at {old:g} V: {rows}"
    (_, reference, _, _, _), scanned = rows[0], rows[1:]
    assert reference > 0
    passes = [delay > 0 and (back >= vdd / 2 if spec.rises else back <= vdd / 2) and delay <= 1.1 * reference
              for _, delay, _, back, _ in scanned]
    found = boundary(offsets, passes)

    # 1 ps: the scan's own resolution
    assert value * 1000 == pytest.approx(found, abs=1.0), (
        f"bisection {value * 1000:.2f} ps, scan {found} ps, passes {dict(zip(offsets, passes))}")
