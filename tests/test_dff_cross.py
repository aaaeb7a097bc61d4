import re

import pytest

from conftest import corner, read, simulate
from keel.characterise import deck, flop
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
    # Leakage over the 1.5 ns windows is under 1e-20 J at tt, so it is not taken off here.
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


# SETUP

def scan_deck_lines(vdd, offsets_ps, reference_ps):
    """A plain deck of our own: a sharp CLK pulse stores 0, D rises with its 50 % point offset_ps before
    the measured CLK edge, and every offset is its own transient. Each prints 'scan OFFSET DELAY AFTER LOW'."""
    ramp = MIDDLE_SLEW / 0.6
    capture = 1.3 + ramp + reference_ps / 1000 + ramp / 2
    end = capture + ramp / 2 + flop.settle_ns(LOAD_PF)
    lines = ["Xflop d clk q vdd vss keel_hv_dff_1",
             "Vdata d 0 pwl(0 0 1n 0)",
             f"Vclock clk 0 pwl(0 0 0.1n 0 0.12n {vdd:g} 0.6n {vdd:g} 0.62n 0 {capture - ramp / 2:.6f}n 0 "
             f"{capture + ramp / 2:.6f}n {vdd:g})",
             f"Cload q 0 {LOAD_PF}p", ".control", "set num_threads=1"]
    for offset in [reference_ps, *offsets_ps]:
        middle = capture - offset / 1000
        lines += [f"alter @Vdata[pwl] = [ 0 0 {middle - ramp / 2:.6f}n 0 {middle + ramp / 2:.6f}n {vdd:g} ]",
                  f"tran 20p {end + 0.01:.6f}n 0 20p",
                  f"meas tran after find v(q) at={end:.6f}n",
                  "let delay = -1", "let low = 0",
                  f"if after > {0.99 * vdd:g}",
                  f"  meas tran delay trig v(clk) val={vdd / 2:g} rise=2 targ v(q) val={vdd / 2:g} rise=1 td=0.7n",
                  f"  let from = {capture * 1e-9:.9e} + delay + 1e-12",
                  f"  meas tran low min v(q) from=$&from to={end:.6f}n",
                  "end",
                  f'echo "scan {offset} $&delay $&after $&low"', "destroy all"]
    return lines + [".endc"]


def test_setup_against_a_one_picosecond_scan(build, tmp_path):
    """The D rise setup at the middle of the table, by bisection, against a deck of our own that steps the
    offset on a 1 ps grid and applies the pass criterion here."""
    at = corner()
    path = netlist(build)
    spec = flop.Search("setup", "rise", MIDDLE_SLEW, MIDDLE_SLEW, LOAD_PF)
    log = execute(Job("setup", flop.search_deck(CELL, path, deck.ports(path.read_text(), CELL), at, spec), "cross"),
                  tmp_path / "setup")
    value, _, bracket = flop.constraint(log, "setup", spec, at["vdd"])
    assert (bracket[1] - bracket[0]) / 2 ** 8 < 0.002, "the bracket is too wide for a 2 ps comparison"

    centre = round(value * 1000)
    offsets = list(range(centre - 12, centre + 13))
    _, text = simulate(tmp_path / "scan", "setup scan", [path], scan_deck_lines(at["vdd"], offsets, 1500))
    rows = [[float(field) for field in line.split()[1:]] for line in text.splitlines() if line.startswith("scan ")]
    assert len(rows) == len(offsets) + 1 and all(len(row) == 4 for row in rows), text[-2000:]
    (_, reference, _, _), scanned = rows[0], rows[1:]
    assert reference > 0
    passes = [delay > 0 and after > 0.99 * at["vdd"] and low >= at["vdd"] / 2 and delay <= 1.1 * reference
              for _, delay, after, low in scanned]
    assert not passes[0] and passes[-1], f"the scan does not bracket the setup: {passes}"
    boundary = next(offset for offset, ok in zip(offsets, passes) if ok)
    assert all(passes[offsets.index(boundary):]), f"the criterion is not monotonic over the scan: {passes}"

    # 2 ps: the bisection ends within its last step of the boundary, the scan within 1 ps of it
    assert value * 1000 == pytest.approx(boundary, abs=2.0), f"bisection {value * 1000:.2f} ps, scan {boundary} ps"
