from keel import stack
from keel.template import snap

# WEIGHTS
# Each figure is taken over the pins at its worst and divided by the alpha = 1 figure at the same corner and
# slew, except the spread, which is divided by the alpha = 1 delay there (review R12).
WEIGHTS = {"delay": 0.30, "transition": 0.15, "short_circuit": 0.20, "area": 0.15, "spread": 0.20}
NORMALISED_BY = {"delay": "delay", "transition": "transition", "short_circuit": "short_circuit", "area": "area",
                 "spread": "delay"}
REFERENCE = 1.0


def figures_of(rows, areas):
    """Each scored figure of one stack, alpha, corner and slew from its rows, one per input pin."""
    if not rows:
        raise ValueError("no rows to score")
    delays = [row["delay_chain_ns"] for row in rows]
    return {"delay": max(delays), "transition": max(row["transition_chain_ns"] for row in rows),
            "short_circuit": max(row["short_circuit_fj"] for row in rows),
            "area": areas[rows[0]["cell"]]["chain_activ_um2"], "spread": max(delays) - min(delays)}


def score(found, reference):
    """Weighted sum of the figures over the reference's."""
    total = 0.0
    for name, weight in WEIGHTS.items():
        base = reference[NORMALISED_BY[name]]
        if not base > 0:
            raise ValueError(f"the alpha = 1 {NORMALISED_BY[name]} is {base}, so {name} cannot be scaled by it")
        total += weight * found[name] / base
    return total


def table(figures):
    """Stack to alpha to (corner, slew) to the scored figures, from the rows of figures.json."""
    groups = {}
    for row in figures["rows"]:
        groups.setdefault(row["stack"], {}).setdefault(row["alpha"], {}).setdefault(
            (row["corner"], row["slew_ns"]), []).append(row)
    return {name: {alpha: {point: figures_of(rows, figures["areas"]) for point, rows in points.items()}
                   for alpha, points in alphas.items()} for name, alphas in groups.items()}


def scores(figures):
    """Stack to alpha to (corner, slew) to score."""
    found = {}
    for name, alphas in table(figures).items():
        if REFERENCE not in alphas:
            raise ValueError(f"{name}: no alpha = 1 reference to score against")
        reference = alphas[REFERENCE]
        found[name] = {}
        for alpha, points in alphas.items():
            if set(points) != set(reference):
                raise ValueError(f"{name}: alpha {alpha:g} has corners and slews {sorted(points)}, "
                                 f"the reference {sorted(reference)}")
            found[name][alpha] = {point: score(values, reference[point]) for point, values in points.items()}
    return found


def worst(points):
    """Largest score over the corners and slews, with its point."""
    point = max(sorted(points), key=lambda key: points[key])
    return points[point], point


# PICK
# Each chain takes the smallest alpha whose worst score is at most BUDGET above the untapered chain's, so the
# taper may spend that share of the score on its area. The worst score rises as alpha falls at the rated load,
# so the least tapered alpha would always score best and a best-score pick would only follow the alpha grid.
BUDGET = 0.05
CONTEXT_BUDGETS = (0.03, 0.08)
# Bisection steps over the drawn layouts between two measured alphas. The widest bracket of the first pass,
# nor3 from 1 to 0.9, holds 152 layouts, so eight steps end on two neighbouring layouts.
STEPS = 8
# Alphas of the search carry at most this many decimals, which the variant names hold.
DECIMALS = 4


def widths(chain, alpha):
    return [snap(chain.w0 * alpha ** index) for index in range(chain.height)]


def layouts(chain):
    """One alpha for each distinct drawn chain, from alpha = 1 down to alpha_min on the 5 nm grid.

    Each layout is named by the alpha of fewest decimals that draws it, the largest of those on a tie, so the
    first pass's alphas name their own layouts."""
    least = stack.alpha_min(chain.w0, chain.height)
    scale = 10 ** DECIMALS
    found, order = {}, []
    for count in range(scale, 0, -1):
        alpha = count / scale
        if alpha < least:
            break
        key = tuple(widths(chain, alpha))
        digits = len(f"{alpha:.{DECIMALS}f}".rstrip("0").rstrip("."))
        if key not in found:
            order.append(key)
            found[key] = (digits, alpha)
        elif digits < found[key][0]:
            found[key] = (digits, alpha)
    return [found[key][1] for key in order]


def worst_scores(alphas):
    """Alpha to its worst score over the corners and slews."""
    return {alpha: worst(points)[0] for alpha, points in alphas.items()}


def limit_of(alphas, budget=BUDGET):
    """The largest worst score that a tapered alpha may have."""
    if REFERENCE not in alphas:
        raise ValueError("no alpha = 1 reference to score against")
    if isinstance(budget, bool) or not isinstance(budget, (int, float)) or not 0 <= budget < 1:
        raise ValueError(f"budget {budget!r} is not a share from 0 to 1")
    return (1 + budget) * worst(alphas[REFERENCE])[0]


def bracket(order, worst_by_alpha, limit):
    """Indexes into order of the smallest measured alpha within the limit above the first that is not, and
    of that first alpha (len(order) while every measured alpha is within the limit)."""
    unknown = [alpha for alpha in worst_by_alpha if alpha not in order]
    if unknown:
        raise ValueError(f"alpha {unknown[0]:g} names no drawn layout of the chain")
    if order[0] not in worst_by_alpha:
        raise ValueError("no alpha = 1 figures to bracket from")
    failing = [index for index, alpha in enumerate(order) if alpha in worst_by_alpha and worst_by_alpha[alpha] > limit]
    low = min(failing, default=len(order))
    high = max(index for index, alpha in enumerate(order[:low]) if alpha in worst_by_alpha)
    return high, low


def next_alpha(order, worst_by_alpha, limit):
    """The layout halfway between the bracket's ends, or None once they are neighbours."""
    high, low = bracket(order, worst_by_alpha, limit)
    middle = (high + low) // 2
    return None if middle == high else order[middle]


def search(order, worst_of, limit, steps=STEPS, measured=None):
    """Bisection over the layouts, worst_of(alpha) giving each new worst score. Returns every worst score."""
    found = dict(measured or {})
    for _ in range(steps):
        alpha = next_alpha(order, found, limit)
        if alpha is None:
            break
        found[alpha] = worst_of(alpha)
    return found


def choose(order, worst_by_alpha, limit):
    """The pick from measured worst scores: the smallest alpha within the limit or, where no tapered alpha is,
    the least tapered layout. Returns {alpha, worst, within, above, below, settled}: above and below are the
    bracket's alphas (below None where every measured alpha is within), settled that no layout lies between."""
    high, low = bracket(order, worst_by_alpha, limit)
    if len(order) < 2:
        raise ValueError("the chain has no tapered layout above alpha_min")
    chosen = order[high] if high > 0 else order[1]
    if chosen not in worst_by_alpha:
        raise ValueError(f"no tapered alpha lies within the limit and the least tapered layout, alpha {chosen:g}, "
                         "was not measured")
    return {"alpha": chosen, "worst": worst_by_alpha[chosen], "within": worst_by_alpha[chosen] <= limit,
            "above": order[high], "below": order[low] if low < len(order) else None, "settled": low == high + 1}


def inversions(worst_by_alpha, limit):
    """Pairs (larger alpha over the limit, smaller alpha within it), which a worst score that rises as alpha
    falls never gives. The bisection assumes that there are none."""
    ordered = sorted(worst_by_alpha, reverse=True)
    return [(upper, lower) for position, upper in enumerate(ordered) if worst_by_alpha[upper] > limit
            for lower in ordered[position + 1:] if worst_by_alpha[lower] <= limit]


def interpolated(upper, lower, worst_by_alpha, limit):
    """The alpha between two measured alphas where the worst score, taken as linear between them, meets the limit."""
    first, second = worst_by_alpha[upper], worst_by_alpha[lower]
    if not first <= limit < second:
        raise ValueError(f"alphas {upper:g} and {lower:g} do not bracket the limit {limit:.4f} "
                         f"(worst scores {first:.4f} and {second:.4f})")
    return upper + (limit - first) / (second - first) * (lower - upper)


def chain_of(figures, name):
    cell = figures["stacks"][name]
    kinds = [chain.kind for chain in stack.CHAINS if chain.cell == cell]
    if len(kinds) != 1:
        raise ValueError(f"{name}: {cell} has {len(kinds)} chains in the width table, the search takes one")
    return stack.chain(cell, kinds[0])


def next_round(figures, budget=BUDGET):
    """Stack to the next alpha of its search, for every stack whose bracket is still open."""
    found = scores(figures)
    wanted = {}
    for name in sorted(figures["stacks"]):
        alphas = found[name]
        alpha = next_alpha(layouts(chain_of(figures, name)), worst_scores(alphas), limit_of(alphas, budget))
        if alpha is not None:
            wanted[name] = alpha
    return wanted


def picks(figures, budget=BUDGET):
    """Stack to choose()'s answer at the budget, with the limit."""
    found = scores(figures)
    chosen = {}
    for name in sorted(figures["stacks"]):
        alphas = found[name]
        limit = limit_of(alphas, budget)
        chosen[name] = {**choose(layouts(chain_of(figures, name)), worst_scores(alphas), limit), "limit": limit}
    return chosen


# REPORT

NAMES = {"delay": "50 % delay of the chain's edge", "transition": "transition of the chain's edge",
         "short_circuit": "short-circuit energy", "area": "chain Activ area", "spread": "spread of the delay"}


def section(figures, first_pass):
    """rst lines of the scores, the search, the pick and its cost against alpha = 1, for the end of the report.
    first_pass holds the alphas measured before the search."""
    from keel.taper.report import alpha_text, fixed, heading, list_table

    found, values = scores(figures), table(figures)
    chosen_by_stack = picks(figures)
    lines = heading("Score and pick", "-")
    lines += [
        "Each figure is the worst over the input pins and is divided by the alpha = 1 figure at the same corner "
        "and slew, except the spread, which is divided by the alpha = 1 delay there. The weights are "
        + ", ".join(f"{NAMES[name]} {weight:.2f}" for name, weight in WEIGHTS.items())
        + " (keel/taper/score.py), and each alpha is judged by its worst score over the corners and slews.",
        "",
        "At the rated load the worst score rises as alpha falls, so the best tapered alpha would always be the "
        "measured alpha nearest 1 and would only follow the alpha grid. The library therefore takes, for each "
        f"stack, the smallest alpha whose worst score is at most {100 * BUDGET:g} % above the untapered chain's: we "
        f"spend at most {100 * BUDGET:g} % of the worst score on the taper's area. The alpha is found by bisection "
        f"over the distinct drawn chains on the 5 nm grid, {STEPS} steps at most, from the bracket that the first "
        "pass's alphas ("
        + ", ".join(alpha_text(alpha) for alpha in sorted(first_pass, reverse=True))
        + ") give. The bisection assumes that the worst score rises as alpha falls, and the report lists every "
        "measured alpha that breaks that order. The alphas that budgets of "
        + " and ".join(f"{100 * budget:g} %" for budget in CONTEXT_BUDGETS)
        + " would give are given for context, without a search of their own: each is interpolated linearly in the "
        "worst score between the two measured alphas that bracket it.",
        "",
    ]
    for name in sorted(found):
        alphas = found[name]
        points = sorted(alphas[REFERENCE])
        reference = worst(alphas[REFERENCE])[0]
        limit = chosen_by_stack[name]["limit"]
        body = []
        for alpha in sorted(alphas, reverse=True):
            largest, _ = worst(alphas[alpha])
            body.append([alpha_text(alpha)] + [fixed(alphas[alpha][point]) for point in points]
                        + [fixed(largest), f"{fixed(100 * (largest / reference - 1), 3)} %",
                           "yes" if largest <= limit else "no", "first pass" if alpha in first_pass else "search"])
        lines += list_table(f"{name}: score at each corner and slew",
                            ["alpha"] + [f"{corner}, {slew:g} ns" for corner, slew in points]
                            + ["worst", "above alpha = 1", f"within {100 * BUDGET:g} %", "measured in"], body)
        chosen = chosen_by_stack[name]
        if chosen["within"]:
            lines.append(f"The pick for {name} is alpha = {alpha_text(chosen['alpha'])}, with a worst score of "
                         f"{fixed(chosen['worst'])} against {fixed(reference)} at alpha = 1 "
                         f"({fixed(100 * (chosen['worst'] / reference - 1), 3)} % above it).")
        else:
            lines.append(f"Every drawable tapered alpha of {name} costs more than {100 * BUDGET:g} %, so it takes the "
                         f"least tapered alpha that the grid draws, alpha = {alpha_text(chosen['alpha'])}, with a "
                         f"worst score of {fixed(chosen['worst'])} against {fixed(reference)} at alpha = 1.")
        if chosen["below"] is None:
            lines.append("Every measured alpha lies within the budget.")
        elif chosen["settled"]:
            lines.append(f"The next drawn chain below it, alpha = {alpha_text(chosen['below'])}, lies outside the "
                         "budget, so the search ended on neighbouring layouts.")
        else:
            lines.append(f"The search ended after {STEPS} steps with layouts left between alpha = "
                         f"{alpha_text(chosen['above'])} and {alpha_text(chosen['below'])}.")
        order = layouts(chain_of(figures, name))
        for budget in CONTEXT_BUDGETS:
            other = limit_of(alphas, budget)
            high, low = bracket(order, worst_scores(alphas), other)
            if low == len(order):
                lines.append(f"Every measured alpha lies within a budget of {100 * budget:g} %.")
                continue
            estimate = interpolated(order[high], order[low], worst_scores(alphas), other)
            lines.append(f"A budget of {100 * budget:g} % would give about alpha = {estimate:.3f}, by linear interpolation of "
                         f"the worst score between the measured alphas {alpha_text(order[high])} (within it) and "
                         f"{alpha_text(order[low])} (outside it).")
        broken = inversions(worst_scores(alphas), limit)
        lines.append("The worst score of every measured alpha rises as alpha falls across the limit." if not broken else
                     "Measured alphas that break the order: " + "; ".join(
                         f"{alpha_text(upper)} is outside the limit while {alpha_text(lower)} is within it"
                         for upper, lower in broken) + ".")
        lines.append("")
        body = []
        for key in WEIGHTS:
            row = [NAMES[key]]
            for point in points:
                base = values[name][REFERENCE][point][key]
                row.append(f"{fixed(100 * (values[name][chosen['alpha']][point][key] / base - 1), 3)} %"
                           if base > 0 else "none")
            body.append(row)
        lines += list_table(f"{name}: cost of alpha = {alpha_text(chosen['alpha'])} against alpha = 1",
                            ["figure"] + [f"{corner}, {slew:g} ns" for corner, slew in points], body)
    return lines


def alpha_file(figures):
    """Text of alpha.toml: each library chain's picked alpha and its worst score."""
    chosen = picks(figures)
    lines = ["# Generated by keel/taper (make study) from its score; make views copies it to keel/alpha.toml.", ""]
    for name, cell in sorted(figures["stacks"].items()):
        for chain in stack.CHAINS:
            if chain.cell == cell:
                lines += ["[[chain]]", f'cell = "{cell}"', f'kind = "{chain.kind}"',
                          f"alpha = {chosen[name]['alpha']:g}", f"worst_score = {chosen[name]['worst']:.4f}", ""]
    return "\n".join(lines)
