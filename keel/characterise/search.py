import dataclasses

from keel.characterise.run import SETTLED, JobError, number

# Halvings of the bracket in every constraint search
STEPS = 8
# CLK to Q may grow by this share of its value with a long setup, hold or pulse.
PUSH_OUT = 0.10
# Offsets printed by ngspice carry six digits, so a step may lie this far (ns) from the exact midpoint.
OFFSET_DIGITS_NS = 1e-5


@dataclasses.dataclass(frozen=True)
class Run:
    """Figures of one transient of a search: the offset and the CLK to Q delay in ns (negative where Q
    never reached its new level), and Q before the capturing edge, at the end and at its furthest
    excursion back towards the old level after it crossed half the swing, in V."""
    offset: float
    delay: float
    before: float
    after: float
    back: float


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
    """Figures of a search's 'keel run INDEX OFFSET DELAY BEFORE AFTER BACK' lines, in index order, in ns and V."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("keel run"):
            continue
        fields = line.split()[2:]
        if len(fields) != 6:
            raise JobError(f"{job_name}: garbled result line {line.strip()!r} ({len(fields)} fields, 6 expected)")
        index, offset, delay, before, after, back = (number(field, job_name) for field in fields)
        if index != int(index) or index in found:
            raise JobError(f"{job_name}: unexpected run {fields[0]}")
        found[int(index)] = Run(offset * 1e9, delay * 1e9, before, after, back)
    expected = STEPS + 3
    missing = [index for index in range(expected) if index not in found]
    if missing or len(found) != expected:
        raise JobError(f"{job_name}: {len(found)} runs, expected {expected}"
                       + (f" (no run {missing[0]})" if missing else ""))
    return [found[index] for index in range(expected)]


def replay(text, job_name, bracket, reference_offset, rises, vdd):
    """The constraint (ns) of a search that ngspice ran: its reference run, both ends of the bracket and
    STEPS midpoints, each judged again here and required to sit at the offset the bisection asks for."""
    found = runs(text, job_name)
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
    return value, reference.delay
