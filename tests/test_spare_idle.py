import re

import pytest

from keel.characterise import deck, idle, logic
from keel.characterise.__main__ import arc_tables, corners
from keel.characterise.run import Job, parse_arc, run_jobs
from keel.circuits import circuit

CELL = "keel_hv_spare_1"
# One arc of each gate, at the sharpest, the middle and the slowest grid point
ARCS = (("A1", "Y1"), ("A2", "Y2"), ("A3", "Y3"))
POINTS = ((0.005, 0.001), (0.3, 0.015), (3.0, 0.12))
DELAY_NS = 0.0002
ENERGY_PJ = 0.0001


@pytest.fixture(scope="module")
def whole(extract):
    return extract(CELL) / "extracted" / f"{CELL}.spice"


def split(text):
    spare = circuit(CELL)
    return idle.split(text, CELL, spare.function, spare.inputs, "spare.spice")


def devices(text):
    return {line.split()[0] for line in text.splitlines() if line.startswith("X")}


# READER

def test_each_gate_keeps_its_own_devices(whole):
    text = whole.read_text()
    found = split(text)
    assert list(found) == [("Y1",), ("Y2",), ("Y3",)]
    kept = [devices(gate) for gate in found.values()]
    assert sorted(len(names) for names in kept) == [2, 6, 6]
    assert set().union(*kept) == devices(text) and sum(map(len, kept)) == len(devices(text))
    for (output,), gate in found.items():
        digit = output[1]
        for line in gate.splitlines():
            if line.startswith("X"):
                pins = {net for net in line.split()[1:4] if net[0] in "ABCY"}
                assert all(net.endswith(digit) for net in pins), line


def test_every_capacitor_and_resistor_is_kept(whole):
    text = whole.read_text()
    elements = [line for line in text.splitlines() if line.startswith(("C", "R"))]
    assert len(elements) > 80
    for gate in split(text).values():
        assert [line for line in gate.splitlines() if line.startswith(("C", "R"))] == elements


def test_idle_nets_rest_at_their_rails(whole):
    held = {output: sorted(line.split()[1:3] for line in gate.splitlines() if line.startswith("Vheld"))
            for (output,), gate in split(whole.read_text()).items()}
    assert held["Y3"] == [["Y1", "VDD"], ["Y2", "VDD"], ["n1_0", "VSS"], ["n1_1", "VSS"], ["p2_0", "VDD"], ["p2_1", "VDD"]]
    assert held["Y1"] == [["Y2", "VDD"], ["Y3", "VDD"], ["p2_0", "VDD"], ["p2_1", "VDD"]]
    assert held["Y2"] == [["Y1", "VDD"], ["Y3", "VDD"], ["n1_0", "VSS"], ["n1_1", "VSS"]]


def test_garbled_line_fails(whole):
    # the first capacitor of the extracted netlist, whose value follows the layout
    original = whole.read_text()
    capacitor = next(line for line in original.splitlines() if line.startswith("C"))
    text = original.replace(capacitor, f"{capacitor} extra", 1)
    with pytest.raises(ValueError, match=rf"^spare.spice:\d+: cannot place the line '{re.escape(capacitor)} extra'$"):
        split(text)
    text = original.replace(capacitor, "D" + capacitor[1:], 1)
    with pytest.raises(ValueError, match=rf"cannot place the line 'D{re.escape(capacitor[1:])}'"):
        split(text)


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match=f"^spare.spice: no .subckt {CELL} ... .ends$"):
        split("* empty\n")


def test_device_joining_two_gates_fails(whole):
    text = whole.read_text().replace("X1 Y3 A3 VSS VSS", "X1 Y3 A1 VSS VSS")
    with pytest.raises(ValueError, match=f"^{CELL}: X1 joins the gates of Y1 and Y3$"):
        split(text)


def test_device_of_no_gate_fails(whole):
    text = whole.read_text().replace(".ends", "X99 VSS VDD VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends")
    with pytest.raises(ValueError, match=f"^{CELL}: no gate's pin reaches X99$"):
        split(text)


def test_net_with_no_level_fails(whole):
    text = whole.read_text().replace(".ends", "X99 n1_1 A1 n1_2 VDD sg13_hv_pmos w=1u l=0.4u\n.ends")
    with pytest.raises(ValueError, match=f"^{CELL}: net n1_1 of the gate of Y1 has no known level$"):
        split(text)


def test_device_on_between_opposite_rails_fails(whole):
    text = whole.read_text().replace(".ends", "X99 Y3 A3 VSS VSS sg13_hv_pmos w=1u l=0.4u\n.ends")
    with pytest.raises(ValueError, match=f"^{CELL}: X99 is on between Y3 and VSS, which rest at opposite rails$"):
        split(text)


def test_input_of_no_output_fails():
    with pytest.raises(ValueError, match="^D: no output's function names it$"):
        idle.gates({"Y1": "!A", "Y2": "!B"}, ("A", "B", "D"))


def test_output_against_its_function_fails(whole):
    text = whole.read_text().replace("X3 Y3 A3 VDD VDD sg13_hv_pmos", "X3 Y3 A3 VDD VDD sg13_hv_nmos")
    with pytest.raises(ValueError, match=f"^{CELL}: Y3 rests low through its devices, but its function gives high$"):
        split(text)


def test_one_gate_gives_none():
    assert idle.split("not read\n", "keel_hv_nand3_1", {"Y": "!(A & B & C)"}, ("A", "B", "C")) == {}


def test_side_holding_an_idle_input_high_fails():
    spare = circuit(CELL)
    sides = logic.sensitising(spare.function["Y2"], spare.inputs, "A2")
    idle.check_sides(sides, spare.function, spare.inputs, "Y2", "tt/spare/A2_Y2")
    raised = [({**side, "A3": True}, sense) for side, sense in sides]
    with pytest.raises(ValueError, match=r"^tt/spare/A2_Y2: a side state holds A3 high"):
        idle.check_sides(raised, spare.function, spare.inputs, "Y2", "tt/spare/A2_Y2")


# ARCS AGAINST THE WHOLE NETLIST

def gaps(whole, folder, arcs, points, fixed_step_ns=None):
    """Each figure of the given arcs and grid points, run on the whole netlist and on the gate's own,
    that differs by more than the bound. Returns the misses and the jobs, whole before gate."""
    spare, at = circuit(CELL), corners(names=["tt"])[0]
    port_list = deck.ports(whole.read_text(), CELL)
    netlists = idle.write(whole, CELL, spare.function, spare.inputs, folder / "gates")
    jobs = []
    for pin, output in arcs:
        sides = logic.sensitising(spare.function[output], spare.inputs, pin)
        for index, (slew, load) in enumerate(points):
            for label, path in (("whole", whole), ("gate", netlists[output])):
                job = Job(f"{pin}_{output}_{index}_{label}", deck.arc_deck(
                    CELL, path, port_list, at, pin, output, sides, [slew], [load], fixed_step_ns=fixed_step_ns), "arc")
                job.arc = (sides, slew, load)
                jobs.append(job)
    texts = run_jobs(jobs, folder / "runs", 2)

    tables = {}
    for job in jobs:
        sides, slew, load = job.arc
        per_state = parse_arc(texts[job.name], job.name, len(sides), [slew], [load], at["vdd"])
        tables[job.name] = arc_tables(per_state, sides[0][1], at, [slew], [load], job.name)[0]
    misses = []
    for job in jobs[::2]:
        mine = job.name.replace("_whole", "_gate")
        for table, values in tables[job.name].items():
            bound = ENERGY_PJ if table.endswith("_power") else DELAY_NS
            if abs(tables[mine][table][0][0] - values[0][0]) > bound:
                misses.append(f"{job.name} {table}: {values[0][0]:.6g} whole, {tables[mine][table][0][0]:.6g} gate")
    return misses, jobs


def test_arcs_match_the_whole_netlist(whole, tmp_path):
    misses, jobs = gaps(whole, tmp_path, ARCS, POINTS)
    assert not misses, "\n".join(misses)


@pytest.mark.xfail(reason="with the breakpoint sources of the second pass, placed from each netlist's own first "
                          "pass, the per-gate runs took 16,370 time points against 16,367 on the whole netlist")
def test_gate_netlists_take_no_more_time_points(whole, tmp_path):
    _, jobs = gaps(whole, tmp_path, ARCS, POINTS)
    assert sum(job.points for job in jobs[1::2]) <= sum(job.points for job in jobs[::2])


def test_sharp_edge_into_the_largest_load_at_a_fixed_step(whole, tmp_path):
    misses, _ = gaps(whole, tmp_path, [("A2", "Y2")], [(0.005, 0.12)], fixed_step_ns=0.001)
    assert not misses, "\n".join(misses)


# Without the flat corners after each ramp (deck.TAIL_PS) this point moved by 0.21 fJ between the two
# netlists at the 20 ps ceiling.
def test_sharp_edge_into_the_largest_load(whole, tmp_path):
    misses, _ = gaps(whole, tmp_path, [("A2", "Y2")], [(0.005, 0.12)])
    assert not misses, "\n".join(misses)
