import argparse
import json
import math
import os
import pathlib
import sys
import time

import klayout.db as db

from keel import config, layers, stack
from keel.circuits import Diode, circuits
from keel.characterise import deck, flop, grid, idle, logic
from keel.characterise.run import (RECORDS, SETTLED, Job, JobError, parse_arc, parse_leakage, parse_pins, parse_sweep,
                                   run_jobs)

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "keel_hv.toml"
# A supply current this small in the wrong direction is solver noise, so its magnitude is kept.
LEAKAGE_FLOOR_NW = 1e-6
CORNER_KEYS = ("name", "process", "vdd", "temp")
# An output of a cell with no input must be held by its own device through 1 MOhm at most.
HELD_SIEMENS = 1e-6


def configuration(path):
    """The [[corner]] entries of a signoff configuration and the files it includes, merged by name."""
    merged = {}
    for path, data in config.documents(path):
        for corner in data.get("corner", []):
            if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
                raise ValueError(f"{path}: a [[corner]] has no name")
            entry = merged.setdefault(corner["name"], {})
            for key, value in corner.items():
                if key in entry and entry[key] != value:
                    raise ValueError(f"{path}: corner {corner['name']} sets {key} to {value!r} and {entry[key]!r}")
                entry[key] = value
    return list(merged.values())


def corners(path=CONFIG, names=None):
    found = configuration(path)
    by_name = {corner["name"]: corner for corner in found}
    for name in names or by_name:
        if name not in by_name:
            raise ValueError(f"no corner {name} in {path}")
    chosen = [by_name[name] for name in (names or by_name)]
    for corner in chosen:
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise ValueError(f"{path}: corner {corner['name']} has no {', '.join(missing)}")
    return chosen


def area(gds, cell):
    if not pathlib.Path(gds).is_file():
        raise ValueError(f"{gds}: no such layout; run make cells first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: not a readable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    box = db.Region(top.begin_shapes_rec(layout.layer(*layers.PRBOUNDARY))).bbox()
    if box.empty():
        raise ValueError(f"{gds}: {cell} has no prBoundary")
    return round(box.width() * box.height() * layout.dbu ** 2, 6)


# JOBS

class Plan:
    def __init__(self, build, corner_list, names, slews, loads):
        self.build = pathlib.Path(build)
        if not corner_list:
            raise ValueError("no corner to characterise")
        if not names:
            raise ValueError("no cell to characterise")
        unknown = [name for name in names if name not in circuits()]
        if unknown:
            raise ValueError(f"{', '.join(unknown)}: not a cell of keel/circuits.py")
        self.corners = corner_list
        self.circuits = {name: circuits()[name] for name in names}
        self.slews, self.loads = grid.check_grid(slews, loads)

        # Every input is read before the first job, so that a bad layout does not wait for the runs.
        self.areas = {name: area(self.build / "gds" / f"{name}.gds", name) for name in names}
        self.jobs = []
        for corner in corner_list:
            for name, circuit in self.circuits.items():
                self.add(corner, name, circuit)

    def netlist(self, name):
        path = (self.build / "extracted" / f"{name}.spice").resolve()
        if not path.is_file():
            raise JobError(f"{path.name}: no extracted netlist; run signoff extract first")
        return path, deck.ports(path.read_text(), name)

    def add(self, corner, name, circuit):
        path, port_list = self.netlist(name)
        if circuit.kind == "flop":
            for job_name, text, tag in flop.jobs(corner, name, path, port_list, self.slews, self.loads):
                job = Job(job_name, text, "flop")
                job.flop = (name, tag, corner)
                self.jobs.append(job)
            return
        diodes = any(isinstance(device, Diode) for device in circuit.devices)
        # A cell of several gates runs each arc on its own gate's netlist, the other gates held idle.
        gate_netlists = {}
        if circuit.inputs and circuit.outputs:
            gate_netlists = idle.write(path, name, circuit.function, circuit.inputs,
                                       self.build / "characterise" / "gates")
        for output, text in circuit.function.items():
            for pin in circuit.inputs:
                sides = logic.sensitising(text, circuit.inputs, pin)
                if not sides:
                    continue
                job_name = f"{corner['name']}/{name}/{pin}_{output}"
                if output in gate_netlists:
                    idle.check_sides(sides, circuit.function, circuit.inputs, output, job_name)
                job = Job(job_name,
                          deck.arc_deck(name, gate_netlists.get(output, path), port_list, corner, pin, output, sides,
                                        self.slews, self.loads, diodes), "arc")
                job.arc = (name, pin, output, sides, corner)
                self.jobs.append(job)
        if circuit.outputs and not circuit.inputs:
            levels = {output: logic.constant(circuit.function.get(output)) for output in circuit.outputs}
            job = Job(f"{corner['name']}/{name}/outputs", deck.pins_deck(name, path, port_list, corner, levels, diodes),
                      "pins")
            job.pins = (name, levels, corner)
            self.jobs.append(job)
        if circuit.inputs and not circuit.outputs:
            for pin in circuit.inputs:
                job = Job(f"{corner['name']}/{name}/{pin}_capacitance",
                          deck.input_deck(name, path, port_list, corner, pin, circuit.inputs, diodes), "input")
                job.input = (name, pin, corner)
                self.jobs.append(job)
        input_states = logic.states(list(circuit.inputs))
        job = Job(f"{corner['name']}/{name}/leakage",
                  deck.leakage_deck(name, path, port_list, corner, circuit.inputs, input_states,
                                    from_inputs=not circuit.outputs, diodes=diodes), "leakage")
        job.states = (name, input_states, corner)
        self.jobs.append(job)


def run_all(plan, workers):
    (plan.build / "characterise" / RECORDS).unlink(missing_ok=True)
    start = time.monotonic()
    texts = run_jobs(plan.jobs, plan.build / "characterise", workers)
    return texts, time.monotonic() - start


# TABLES

def worst(per_state, edge, slews, loads):
    """Index of the side state with the longest delay at each grid point of one edge."""
    return [[max(range(len(per_state)), key=lambda state: per_state[state][edge]["d"][i][j])
             for j in range(len(loads))] for i in range(len(slews))]


def arc_tables(per_state, sense, corner, slews, loads, job_name, settle=None):
    vdd = corner["vdd"]
    tables = {}
    capacitance = {}
    for edge in "rf":
        pick = worst(per_state, edge, slews, loads)
        out_rises = (sense == "positive_unate") == (edge == "r")
        direction = "rise" if out_rises else "fall"
        delay, slew, energy = [], [], []
        for i, slew_ns in enumerate(slews):
            delay.append([]), slew.append([]), energy.append([])
            for j, load in enumerate(loads):
                figures = {name: values[i][j] for name, values in per_state[pick[i][j]][edge].items()}
                target = vdd if out_rises else 0.0
                tolerance = deck.settle_tolerance(load, vdd)
                if abs(figures["v"] - target) > tolerance:
                    raise JobError(f"{job_name}: output {abs(figures['v'] - target) * 1e3:.3g} mV from its rail at the "
                                   f"end of the {'rising' if edge == 'r' else 'falling'} input's window at ({i}, {j}), "
                                   f"past the settle tolerance of {tolerance * 1e3:.3g} mV")
                if figures["s"] < deck.LEAST_STEPS * figures["t"]:
                    raise JobError(f"{job_name}: output {direction} transition {figures['s'] * 1e12:.3f} ps spans "
                                   f"{figures['s'] / figures['t']:.1f} steps of {figures['t'] * 1e12:.4f} ps at ({i}, {j}), "
                                   f"fewer than {deck.LEAST_STEPS}")
                window = deck.window_ns(slew_ns, load, *(settle or (deck.SETTLE_NS, deck.SETTLE_NS_PER_PF))) * 1e-9
                supplied = -figures["q"] - (-figures["i"]) * window
                internal = vdd * supplied - (load * 1e-12 * vdd ** 2 if out_rises else 0.0)
                delay[i].append(figures["d"] * 1e9)
                slew[i].append(figures["s"] * 1e9)
                energy[i].append(internal * 1e12)
        tables[f"cell_{direction}"] = delay
        tables[f"{direction}_transition"] = slew
        tables[f"{direction}_power"] = energy
        i, j = grid.middle(slews, loads)
        charges = [abs(state[edge]["c"][i][j]) for state in per_state]
        capacitance["rise_capacitance" if edge == "r" else "fall_capacitance"] = max(charges) / vdd * 1e12
    return tables, capacitance


def held_outputs(values, pins, vdd, job_name):
    """Own capacitance (pF) of each output of a cell with no input, from its held current, conductance and
    susceptance. The pin must rest within SETTLED of its level and be held by HELD_SIEMENS or more."""
    found = {}
    for pin, (current, conductance, susceptance) in zip(pins, values):
        if conductance < HELD_SIEMENS:
            raise JobError(f"{job_name}: {pin} is held through {conductance:.3g} S, less than {HELD_SIEMENS:g} S")
        offset = current / conductance
        if abs(offset) > SETTLED * vdd:
            raise JobError(f"{job_name}: {pin} rests {-offset:+.3g} V from its level, more than {SETTLED:.0%} of vdd")
        capacitance = susceptance / (2 * math.pi * deck.PIN_HZ)
        if capacitance <= 0:
            raise JobError(f"{job_name}: {pin} has a capacitance of {capacitance * 1e15:.4g} fF, which is not positive")
        found[pin] = capacitance * 1e12
    return found


def input_capacitance(points, vdd, job_name):
    """Rise and fall capacitance (pF) of an input of a cell with no output: the charge over the swing from
    0 to vdd, integrated from the susceptance at each level by the trapezoid rule."""
    levels = [level for level, _ in points]
    if len(points) < 2 or abs(levels[0]) > 1e-9 or abs(levels[-1] - vdd) > 1e-6 * vdd or levels != sorted(levels):
        raise JobError(f"{job_name}: the levels do not run from 0 to {vdd:g} V")
    farads = [susceptance / (2 * math.pi * deck.PIN_HZ) for _, susceptance in points]
    for level, capacitance in zip(levels, farads):
        if capacitance <= 0:
            raise JobError(f"{job_name}: the pin has a capacitance of {capacitance * 1e15:.4g} fF at {level:g} V, "
                           "which is not positive")
    charge = sum((high - low) * (first + second) / 2
                 for (low, first), (high, second) in zip(zip(levels, farads), zip(levels[1:], farads[1:])))
    capacitance = charge / vdd * 1e12
    return {"rise_capacitance": capacitance, "fall_capacitance": capacitance}


def results(plan, texts, corner):
    cells = []
    for name, circuit in plan.circuits.items():
        chains = {chain.kind: chain.alpha for chain in stack.CHAINS if chain.cell == name}
        if circuit.kind == "flop":
            tagged = {job.name: job.flop[1] for job in plan.jobs
                      if job.kind == "flop" and job.flop[0] == name and job.flop[2] is corner}
            cells.append({"name": name, "area": plan.areas[name], "alpha": chains, "outputs": dict(circuit.function),
                          "state": dict(circuit.state),
                          **flop.results(name, tagged, texts, corner, plan.slews, plan.loads, LEAKAGE_FLOOR_NW)})
            continue
        entry = {"name": name, "area": plan.areas[name], "alpha": chains,
                 "inputs": {pin: {} for pin in circuit.inputs}, "outputs": dict(circuit.function),
                 "arcs": [], "leakage": []}
        for job in plan.jobs:
            if job.kind == "arc" and job.arc[0] == name and job.arc[4] is corner:
                _, pin, output, sides, _ = job.arc
                senses = {sense for _, sense in sides}
                if len(senses) != 1:
                    raise JobError(f"{job.name}: side states of both senses")
                sense = senses.pop()
                per_state = parse_arc(texts[job.name], job.name, len(sides), plan.slews, plan.loads, corner["vdd"])
                tables, capacitance = arc_tables(per_state, sense, corner, plan.slews, plan.loads, job.name)
                for key, value in capacitance.items():
                    entry["inputs"][pin][key] = max(entry["inputs"][pin].get(key, 0.0), value)
                entry["arcs"].append({"related": pin, "output": output, "sense": sense, **tables})
            if job.kind == "pins" and job.pins[0] == name and job.pins[2] is corner:
                levels = job.pins[1]
                values = parse_pins(texts[job.name], job.name, len(levels))
                entry["output_capacitance"] = held_outputs(values, list(levels), corner["vdd"], job.name)
            if job.kind == "input" and job.input[0] == name and job.input[2] is corner:
                points = parse_sweep(texts[job.name], job.name, deck.SWEEP_STEPS + 1)
                entry["inputs"][job.input[1]] = input_capacitance(points, corner["vdd"], job.name)
            if job.kind == "leakage" and job.states[0] == name and job.states[2] is corner:
                states = job.states[1]
                currents = parse_leakage(texts[job.name], job.name, len(states))
                for state, current in zip(states, currents):
                    power = -current * corner["vdd"] * 1e9
                    if power < -LEAKAGE_FLOOR_NW:
                        raise JobError(f"{job.name}: the supply takes in {-power:.3g} nW in state {logic.when(state)}")
                    entry["leakage"].append({"when": logic.when(state), "value": abs(power)})
        missing = [pin for pin, figures in entry["inputs"].items() if not figures]
        if missing:
            raise JobError(f"{name}: no arc gave a capacitance for {', '.join(missing)}")
        cells.append(entry)
    return {"library": f"keel_hv_{corner['name']}", "corner": corner["name"], "process": corner["process"],
            "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
            "slews_ns": list(plan.slews), "loads_pf": list(plan.loads), "cells": cells}


def inside_slew_index(data):
    """Every output transition of the tables lies within the slew index, so that no table that a
    keel_hv cell drives is read outside its range."""
    low, high = data["slews_ns"][0], data["slews_ns"][-1]
    for entry in data["cells"]:
        for arc in entry["arcs"]:
            for table in ("rise_transition", "fall_transition"):
                for i, row in enumerate(arc[table]):
                    for j, value in enumerate(row):
                        if not low <= value <= high:
                            raise JobError(f"{data['corner']}/{entry['name']}/{arc['related']}_{arc['output']}: "
                                           f"{table} {value:.5g} ns at ({i}, {j}) lies outside the slew index, "
                                           f"{low:g} to {high:g} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", default=ROOT / "build", type=pathlib.Path)
    parser.add_argument("--config", default=CONFIG, type=pathlib.Path)
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error(f"--workers {options.workers} is less than 1")
    from keel import liberty

    names = options.cells or list(circuits())
    plan = Plan(options.build, corners(options.config, options.corners), names, grid.SLEWS_NS, grid.LOADS_PF)
    texts, wall = run_all(plan, options.workers)
    for corner in plan.corners:
        data = results(plan, texts, corner)
        inside_slew_index(data)
        folder = options.build / "characterise"
        (folder / f"{corner['name']}.json").write_text(json.dumps(data, indent=1) + "\n")
        (options.build / "lib").mkdir(parents=True, exist_ok=True)
        liberty.write(data, options.build / "lib" / f"keel_hv_{corner['name']}.lib")
        print(f"{corner['name']}: {len(data['cells'])} cells written to {options.build / 'lib'}/keel_hv_{corner['name']}.lib")
    for name, circuit in plan.circuits.items():
        if circuit.kind == "flop":
            for corner in plan.corners:
                mine = [job for job in plan.jobs if job.kind == "flop" and job.flop[0] == name and job.flop[2] is corner]
                print(f"{corner['name']}: {name}: {len(mine)} ngspice jobs, ngspice CPU "
                      f"{sum(job.cpu_seconds for job in mine):.1f} s")
    cpu = sum(job.cpu_seconds for job in plan.jobs)
    print(f"characterise: {len(plan.jobs)} ngspice jobs on {options.workers} workers, wall {wall:.1f} s, "
          f"ngspice CPU {cpu:.1f} s, core use {100 * cpu / (wall * options.workers):.0f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JobError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
