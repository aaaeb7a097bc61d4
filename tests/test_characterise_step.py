import pathlib
import re

from keel import liberty
from keel.characterise import deck, grid, logic
from keel.characterise.__main__ import Plan, corners, results, run_all
from keel.characterise.run import Job, execute
from keel.circuits import circuits

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "keel_hv.toml"
CORNERS = ("tt", "ss", "ff")
EDGES = ("rise_transition", "fall_transition")

# The second deck's fixed step puts over 40 time points on an 11 ps edge, so its linear
# interpolation between points costs well under 1 %.
STEP_PS = 0.25
HOLD_NS = 2.0           # each input level is held this long after its ramp
TOLERANCE = 0.02


def characterise(build, corner, cell, pin, output, slews, loads):
    plan = Plan(build, [corner], [cell], slews, loads)
    texts, _ = run_all(plan, 2)
    entry = results(plan, texts, corner)["cells"][0]
    return next(arc for arc in entry["arcs"] if arc["related"] == pin and arc["output"] == output)


def second_deck(build, corner, cell, pin, output, slew, load):
    """Both output transitions of one arc from a plain transient at a fixed step, in ns."""
    circuit = circuits()[cell]
    sides = logic.sensitising(circuit.function[output], circuit.inputs, pin)
    assert len(sides) == 1, f"{cell} {pin}: the second deck sets one side state, but the arc has {len(sides)}"
    netlist = build / "extracted" / f"{cell}.spice"
    port_list = deck.ports(netlist.read_text(), cell)
    vdd, ramp = corner["vdd"], slew / (grid.SLEW_HIGH - grid.SLEW_LOW)
    low, high = grid.SLEW_LOW * vdd, grid.SLEW_HIGH * vdd
    falls = 0.1 + ramp + HOLD_NS
    node = output.lower()
    lines = [
        f"* {cell} {pin} to {output} at {corner['name']}, {slew:g} ns and {load:g} pF, fixed step",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']:g}",
        f"Vsupply vdd 0 {vdd:g}",
        "Vground vss 0 0",
        f"Xcell {' '.join(port.lower() for port in port_list)} {cell}",
        f"Vinput {pin.lower()} 0 pwl(0 0 0.1n 0 {0.1 + ramp:.6f}n {vdd:g} {falls:.6f}n {vdd:g} {falls + ramp:.6f}n 0)",
        *(f"V{name} {name.lower()} 0 {vdd if level else 0:g}" for name, level in sides[0][0].items()),
        f"Cload {node} 0 {load:g}p",
        f".tran {STEP_PS}p {falls + ramp + HOLD_NS:.6f}n 0 {STEP_PS}p",
        f".meas tran rise_transition trig v({node}) val={low:g} rise=1 targ v({node}) val={high:g} rise=1",
        f".meas tran fall_transition trig v({node}) val={high:g} fall=1 targ v({node}) val={low:g} fall=1",
        ".end",
    ]
    name = f"{corner['name']}_{pin}_{output}_fixed"
    log = execute(Job(name, "\n".join(lines) + "\n", "step"), build / "step" / name)
    found = {edge: float(text) * 1e9 for edge, text in re.findall(r"^(\w+_transition)\s*=\s*(\S+)", log, re.MULTILINE)}
    assert set(found) == set(EDGES), f"{name}: the second deck measured {sorted(found)}"
    return found


def off(cell, pin, output, edge, found, expected):
    direction = edge.split("_")[0]
    return (f"{cell} {pin} to {output} {direction} transition off by {found / expected - 1:+.1%}: "
            f"{found * 1e3:.2f} ps from the characteriser, {expected * 1e3:.2f} ps at a fixed {STEP_PS} ps step")


def shortest_edge():
    """Corner, cell, related pin, output, table, slew and load of the shortest output transition in the
    committed libraries, with the slew and load indices of its table."""
    entries = []
    for name in CORNERS:
        library = liberty.read(ROOT / "lib" / f"keel_hv_{name}.lib")
        for group in library.get_groups("cell"):
            cell = liberty.plain(group.args[0])
            for pin in group.get_groups("pin"):
                output = liberty.plain(pin.args[0])
                for timing in pin.get_groups("timing"):
                    # setup, hold and pulse-width groups hold constraints, not output transitions
                    if not all(timing.get_groups(edge) for edge in EDGES):
                        continue
                    related = liberty.plain(timing.get("related_pin"))
                    for edge in EDGES:
                        slews, loads, values = liberty.table(library, cell, related, output, edge)
                        for i, row in enumerate(values):
                            for j, value in enumerate(row):
                                entries.append((value, name, cell, related, output, edge, slews, loads, i, j))
    assert entries, "the committed libraries hold no output transition"
    return min(entries, key=lambda entry: entry[0])[1:]


def pair(values, index):
    """Two neighbouring index entries, one of them values[index]."""
    other = index + 1 if index + 1 < len(values) else index - 1
    return tuple(sorted((values[index], values[other])))


# SHORT OUTPUT EDGE

def test_short_edge_matches_a_fixed_step(extract):
    cell, pin, output, slew, load = "keel_hv_buf_1", "A", "X", 0.3, 0.003
    slews, loads = (0.3, 0.7), (0.003, 0.007)
    corner = corners(CONFIG, ["tt"])[0]
    build = extract(cell)
    arc = characterise(build, corner, cell, pin, output, slews, loads)
    expected = second_deck(build, corner, cell, pin, output, slew, load)

    for edge, other in (EDGES, EDGES[::-1]):
        found = arc[edge][slews.index(slew)][loads.index(load)]
        assert abs(found / expected[edge] - 1) < TOLERANCE, off(cell, pin, output, edge, found, expected[edge])
        # The two edges of buf_1 differ by only about 2 %, so a swap is caught by the nearer figure.
        assert abs(found - expected[edge]) < abs(found - expected[other]), (
            f"{cell} {edge} {found * 1e3:.2f} ps lies nearer the second deck's {other} than its own")


# SHORTEST OUTPUT EDGE OF THE LIBRARY

def test_shortest_edge_matches_a_fixed_step(extract):
    name, cell, pin, output, edge, slews, loads, i, j = shortest_edge()
    corner = corners(CONFIG, [name])[0]
    slew_pair, load_pair = pair(slews, i), pair(loads, j)
    build = extract(cell)
    arc = characterise(build, corner, cell, pin, output, slew_pair, load_pair)
    expected = second_deck(build, corner, cell, pin, output, slews[i], loads[j])[edge]

    found = arc[edge][slew_pair.index(slews[i])][load_pair.index(loads[j])]
    assert abs(found / expected - 1) < TOLERANCE, off(cell, pin, output, edge, found, expected) + f" at {name}"
