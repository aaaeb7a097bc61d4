import argparse
import dataclasses
import math
import os
import pathlib
import sys
import time

from keel.characterise import deck, grid, logic
from keel.characterise.__main__ import CONFIG, ROOT, arc_tables, corners
from keel.characterise.run import RECORDS, Job, JobError, parse_arc, run_jobs
from keel.circuits import Diode, circuits

# BOUND
# A delay or transition passes within either of its two limits of the reference, and so does an energy.
TIME_PS = 0.5
TIME_SHARE = 0.005
ENERGY_FJ = 0.2
ENERGY_SHARE = 0.01

# REFERENCE DECK
# One pass at a fixed 0.25 ps step over the long windows of the earlier rule (1.5 ns plus 200 ns/pF).
REFERENCE_STEP_NS = 0.00025
REFERENCE_SETTLE = (1.5, 200.0)

TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
FIGURES = TIMES + ENERGIES

ARCS = (("keel_hv_inv_1", "A", "Y"), ("keel_hv_nand3_1", "A", "Y"))
CORNERS = ("tt", "ss")
FOLDER = "step_reference"
REPORT = "report.txt"


def allowed(figure, reference):
    """Largest deviation from the reference (ns or pJ, as in the tables) within the bound."""
    if figure in TIMES:
        return max(TIME_PS * 1e-3, TIME_SHARE * abs(reference))
    if figure in ENERGIES:
        return max(ENERGY_FJ * 1e-3, ENERGY_SHARE * abs(reference))
    raise ValueError(f"{figure}: not a figure of the step reference")


@dataclasses.dataclass(frozen=True)
class Deviation:
    arc: str            # CORNER/CELL/PIN_OUTPUT
    slew: float         # ns
    load: float         # pF
    figure: str
    new: float          # table units, ns or pJ
    reference: float

    @property
    def share(self):
        """Deviation over the bound; the figure passes at 1 or less."""
        return abs(self.new - self.reference) / allowed(self.figure, self.reference)

    @property
    def passes(self):
        return self.share <= 1.0

    def text(self):
        unit, scale = ("ps", 1e3) if self.figure in TIMES else ("fJ", 1e3)
        difference = (self.new - self.reference) * scale
        relative = f"{(self.new - self.reference) / abs(self.reference):+.2%}" if self.reference else "from zero"
        return (f"{self.arc} at {self.slew:g} ns, {self.load * 1e3:g} fF: {self.figure} {self.new * scale:.3f} {unit} "
                f"against {self.reference * scale:.3f} {unit} ({difference:+.3f} {unit}, {relative}), "
                f"{self.share:.2f} of the bound")


def check_tables(tables, slews, loads, job_name):
    for figure in FIGURES:
        rows = tables.get(figure)
        if not isinstance(rows, list) or len(rows) != len(slews) or any(
                not isinstance(row, list) or len(row) != len(loads) for row in rows):
            raise JobError(f"{job_name}: no {len(slews)} by {len(loads)} table of {figure}")
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise JobError(f"{job_name}: {figure} at ({i}, {j}) is {value!r}, not a number")


def compare(arc, new, reference, slews, loads):
    """Every figure of both edges at every point, the new rule's tables against the reference's."""
    check_tables(new, slews, loads, f"{arc} new")
    check_tables(reference, slews, loads, f"{arc} reference")
    return [Deviation(arc, slew, load, figure, new[figure][i][j], reference[figure][i][j])
            for i, slew in enumerate(slews) for j, load in enumerate(loads) for figure in FIGURES]


def worst(deviations):
    if not deviations:
        raise ValueError("no figure to compare")
    return max(deviations, key=lambda deviation: deviation.share)


def by_point(deviations):
    """The worst deviation of each arc and grid point, in the order first met."""
    points = {}
    for deviation in deviations:
        key = (deviation.arc, deviation.slew, deviation.load)
        if key not in points or deviation.share > points[key].share:
            points[key] = deviation
    return list(points.values())


# JOBS

class Case:
    """One arc at one corner on a part of the grid, as a job of the characteriser's own deck and a job of
    the reference deck."""

    def __init__(self, netlist, corner, cell, pin, output, slews, loads, label=None):
        circuit = circuits().get(cell)
        if circuit is None:
            raise ValueError(f"{cell}: not a cell of keel/circuits.py")
        if output not in circuit.function or pin not in circuit.inputs:
            raise ValueError(f"{cell}: no arc from {pin} to {output}")
        self.sides = logic.sensitising(circuit.function[output], circuit.inputs, pin)
        senses = {sense for _, sense in self.sides}
        if len(senses) != 1:
            raise ValueError(f"{cell}: {output} follows {pin} in {len(senses)} senses, not one")
        self.sense = senses.pop()
        netlist = pathlib.Path(netlist)
        if not netlist.is_file():
            raise JobError(f"{netlist.name}: no extracted netlist; run signoff extract first")
        port_list = deck.ports(netlist.read_text(), cell)
        diodes = any(isinstance(device, Diode) for device in circuit.devices)

        self.corner, self.slews, self.loads = corner, tuple(slews), tuple(loads)
        self.arc = f"{corner['name']}/{cell}/{pin}_{output}"
        self.name = f"{self.arc}/{label}" if label else self.arc
        arguments = (cell, netlist.resolve(), port_list, corner, pin, output, self.sides, self.slews, self.loads, diodes)
        self.new = Job(f"{self.name}/new", deck.arc_deck(*arguments), "arc")
        self.reference = Job(f"{self.name}/reference",
                             deck.arc_deck(*arguments, settle=REFERENCE_SETTLE, fixed_step_ns=REFERENCE_STEP_NS),
                             "reference")

    def tables(self, texts, job, settle):
        text = texts.get(job.name)
        if text is None:
            raise JobError(f"{job.name}: no run")
        per_state = parse_arc(text, job.name, len(self.sides), self.slews, self.loads, self.corner["vdd"])
        tables, _ = arc_tables(per_state, self.sense, self.corner, self.slews, self.loads, job.name, settle=settle)
        return tables

    def deviations(self, texts):
        return compare(self.arc, self.tables(texts, self.new, None),
                       self.tables(texts, self.reference, REFERENCE_SETTLE), self.slews, self.loads)


def run(cases, folder, workers):
    """Every case's two jobs in one pool, the reference jobs first since they are the long ones. Returns
    the deviations of every case in order."""
    folder = pathlib.Path(folder)
    (folder / RECORDS).unlink(missing_ok=True)
    jobs = [case.reference for case in cases] + [case.new for case in cases]
    texts = run_jobs(jobs, folder, workers)
    return [deviation for case in cases for deviation in case.deviations(texts)]


def cpu(cases, side):
    jobs = [getattr(case, side) for case in cases]
    return sum(job.cpu_seconds for job in jobs), sum(job.points for job in jobs)


# REPORT

def report(cases, deviations, heading):
    points = by_point(deviations)
    lines = [*heading,
             f"Bound: delay and transition within {TIME_PS:g} ps or {TIME_SHARE:.1%}, "
             f"energy within {ENERGY_FJ:g} fJ or {ENERGY_SHARE:.0%} of the reference.", ""]
    lines += ["Worst figure of each point:"] + [f"  {'ok  ' if point.passes else 'PAST'} {point.text()}"
                                                for point in points]
    misses = [point for point in points if not point.passes]
    lines += ["", f"Worst overall: {worst(deviations).text()}",
              f"Points past the bound: {len(misses)} of {len(points)}"]
    lines += [f"  {point.text()}" for point in misses]
    lines += ["", "ngspice CPU (s) and time points:"]
    for arc in dict.fromkeys(case.arc for case in cases):
        mine = [case for case in cases if case.arc == arc]
        (new, new_points), (old, old_points) = cpu(mine, "new"), cpu(mine, "reference")
        lines.append(f"  {arc}: new {new:.1f} s ({new_points} points), reference {old:.1f} s ({old_points} points)")
    (new, new_points), (old, old_points) = cpu(cases, "new"), cpu(cases, "reference")
    lines.append(f"  all: new {new:.1f} s ({new_points} points), reference {old:.1f} s ({old_points} points)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.characterise.reference",
                                     description="The characteriser's arcs against a 0.25 ps fixed-step reference "
                                                 "over the whole grid.")
    parser.add_argument("--arc", nargs=3, action="append", metavar=("CELL", "PIN", "OUTPUT"),
                        help="an arc in place of the default ones, keel_hv_inv_1 and keel_hv_nand3_1 A to Y")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--build", default=ROOT / "build", type=pathlib.Path)
    parser.add_argument("--config", default=CONFIG, type=pathlib.Path)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error(f"--workers {options.workers} is less than 1")

    arcs = [tuple(arc) for arc in options.arc] if options.arc else list(ARCS)
    slews, loads = grid.check_grid(grid.SLEWS_NS, grid.LOADS_PF)
    # One job a side for each arc, as make lib runs it: a job whose last point ends in an aborted transient
    # fails, where one with the same point inside its sweep does not.
    cases = [Case(options.build / "extracted" / f"{cell}.spice", corner, cell, pin, output, slews, loads)
             for corner in corners(options.config, options.corners) for cell, pin, output in arcs]
    folder = options.build / FOLDER
    start = time.monotonic()
    deviations = run(cases, folder, options.workers)
    wall = time.monotonic() - start

    text = report(cases, deviations, [
        f"Step reference of {', '.join(f'{cell} {pin} to {output}' for cell, pin, output in arcs)} "
        f"at {', '.join(options.corners)}, whole grid",
        f"Reference: fixed {REFERENCE_STEP_NS * 1e3:g} ps step, windows of {REFERENCE_SETTLE[0]:g} ns plus "
        f"{REFERENCE_SETTLE[1]:g} ns/pF; new: the characteriser's own deck.",
        f"{len(cases) * 2} ngspice jobs, {options.workers} workers, wall {wall:.1f} s."])
    (folder / REPORT).write_text(text)
    print(text, end="")
    return 0 if all(deviation.passes for deviation in deviations) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JobError, ValueError, OSError) as error:
        print(f"step reference: {error}", file=sys.stderr)
        sys.exit(1)
