import dataclasses

from keel.characterise.deck import LEAST_STEPS, LONGEST_STEP_NS, STEPS_PER_EDGE
from keel.characterise.run import SETTLED, JobError, number

# Halvings of the bracket in every constraint search
STEPS = 8
# CLK to Q may grow by this share of its value with a long setup, hold or pulse.
PUSH_OUT = 0.10
# Offsets printed by ngspice carry six digits, so a step may lie this far (ns) from the exact midpoint.
OFFSET_DIGITS_NS = 1e-5
# Time steps are printed with six digits too, so two prints of one step agree to this share.
STEP_DIGITS = 1e-5


@dataclasses.dataclass(frozen=True)
class Run:
    """Figures of one transient of a search: the offset and the CLK to Q delay in ns (negative where Q
    never reached its new level), Q before the capturing edge, at the end and at its furthest excursion
    back towards the old level after it crossed half the swing, in V, and the time step in ns."""
    offset: float
    delay: float
    before: float
    after: float
    back: float
    step: float = 0.0


def works(run, reference, rises, vdd):
    """The pass criterion: Q starts at the old level, crosses half the swing once, ends within SETTLED of
    the new level, and its CLK to Q delay is at most PUSH_OUT above the reference."""
    old, new = (0.0, vdd) if rises else (vdd, 0.0)
    if abs(run.before - old) > SETTLED * vdd:
        raise JobError(f"Q is at {run.before:.3f} V before the capturing edge, not at its old level {old:g} V")
    if abs(run.after - new) > SETTLED * vdd or run.delay <= 0:
        return False
    returned = run.back < vdd / 2 if rises else run.back > vdd / 2
    return not returned and run.delay <= (1 + PUSH_OUT) * reference


def bisect(passes, fail_end, pass_end, steps=STEPS):
    """Least passing offset within STEPS halvings of a bracket, whose ends must fail and pass in that order.

    Returns the passing end of the last interval, so that the figure never lies on the failing side."""
    if not fail_end < pass_end:
        raise ValueError(f"bracket {fail_end:g} to {pass_end:g} ns does not rise")
    if passes(fail_end):
        raise JobError(f"the bracket does not hold the constraint: the cell already works at {fail_end:.4f} ns")
    if not passes(pass_end):
        raise JobError(f"the bracket does not hold the constraint: the cell still fails at {pass_end:.4f} ns")
    for _ in range(steps):
        middle = (fail_end + pass_end) / 2
        if passes(middle):
            pass_end = middle
        else:
            fail_end = middle
    return pass_end


def runs(text, job_name):
    """Figures of a search's 'keel run INDEX OFFSET DELAY BEFORE AFTER BACK STEP' lines, in index order, in
    ns and V."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("keel run"):
            continue
        fields = line.split()[2:]
        if len(fields) != 7:
            raise JobError(f"{job_name}: garbled result line {line.strip()!r} ({len(fields)} fields, 7 expected)")
        index, offset, delay, before, after, back, step = (number(field, job_name) for field in fields)
        if index != int(index) or index in found:
            raise JobError(f"{job_name}: unexpected run {fields[0]}")
        found[int(index)] = Run(offset * 1e9, delay * 1e9, before, after, back, step * 1e9)
    expected = STEPS + 3
    missing = [index for index in range(expected) if index not in found]
    if missing or len(found) != expected:
        raise JobError(f"{job_name}: {len(found)} runs, expected {expected}"
                       + (f" (no run {missing[0]})" if missing else ""))
    return [found[index] for index in range(expected)]


def step(text, job_name):
    """The time step (ns) of a search, from its 'keel step STEP FIRST TRANSITION' line: the step, and Q's
    20 % to 80 % transition in the reference run at the ceiling and at the step, in seconds. The step
    must be a STEPS_PER_EDGE-th of the first transition or the ceiling, whichever is finer, and the
    transition must span LEAST_STEPS steps or more."""
    found = [line.split()[2:] for line in text.splitlines() if line.startswith("keel step")]
    if len(found) != 1 or len(found[0]) != 3:
        raise JobError(f"{job_name}: {'no' if not found else 'a garbled' if len(found) == 1 else len(found)} step line"
                       + ("s" if len(found) > 1 else ""))
    value, first, transition = (number(field, job_name) * 1e9 for field in found[0])
    rule = min(LONGEST_STEP_NS, first / STEPS_PER_EDGE)
    if first <= 0 or abs(value - rule) > STEP_DIGITS * rule:
        raise JobError(f"{job_name}: the search ran at a step of {value * 1e3:.4f} ps, not "
                       f"{rule * 1e3:.4f} ps from Q's transition of {first * 1e3:.3f} ps at the ceiling")
    if transition < LEAST_STEPS * value:
        raise JobError(f"{job_name}: Q's transition of {transition * 1e3:.3f} ps in the reference run spans "
                       f"{transition / value:.1f} steps of {value * 1e3:.4f} ps, fewer than {LEAST_STEPS}")
    return value


def replay(text, job_name, bracket, reference_offset, rises, vdd):
    """The constraint (ns), the reference CLK to Q delay (ns) and the step (ns) of a search that ngspice
    ran: its reference run, both ends of the bracket and STEPS midpoints, each judged again here and
    required to sit at the offset the bisection asks for and to run at the search's step."""
    found = runs(text, job_name)
    search_step = step(text, job_name)
    for index, run in enumerate(found):
        if abs(run.step - search_step) > STEP_DIGITS * search_step:
            raise JobError(f"{job_name}: run {index} took a step of {run.step * 1e3:.4f} ps, not the search's "
                           f"{search_step * 1e3:.4f} ps")
    reference = found[0]
    if abs(reference.offset - reference_offset) > OFFSET_DIGITS_NS:
        raise JobError(f"{job_name}: the reference ran at {reference.offset:.5f} ns, not {reference_offset:.5f} ns")
    if not works(reference, float("inf"), rises, vdd):
        raise JobError(f"{job_name}: Q does not reach its new level in the reference run")
    order = iter(found[1:])

    def passes(offset):
        run = next(order)
        if abs(run.offset - offset) > OFFSET_DIGITS_NS:
            raise JobError(f"{job_name}: ngspice ran {run.offset:.5f} ns where the bisection asks for {offset:.5f} ns")
        try:
            return works(run, reference.delay, rises, vdd)
        except JobError as error:
            raise JobError(f"{job_name}: {error} at {offset:.4f} ns") from None

    try:
        value = bisect(passes, *bracket)
    except JobError as error:
        raise JobError(f"{job_name}: {error}") from None
    return value, reference.delay, search_step
