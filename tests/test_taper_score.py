import pytest

from keel import stack
from keel.taper import score

POINTS = [("tt", 0.02), ("tt", 0.3), ("ss", 0.02), ("ss", 0.3)]


def figures(delays, spread=0.01, area=3.0, cell="keel_hv_nand3_1", name="nand3"):
    """figures.json content of one stack: alpha to the chain edge delay, the same at every point, with two pins."""
    rows, areas = [], {}
    for alpha, delay in delays.items():
        variant = stack.variant(cell, alpha)
        areas[variant] = {"chain_activ_um2": area * alpha, "cell_um2": 18.346}
        for corner, slew in POINTS:
            for pin, extra in (("A", 0.0), ("B", spread)):
                rows.append({"stack": name, "cell": variant, "alpha": alpha, "corner": corner, "slew_ns": slew,
                             "pin": pin, "chain_edge": "fall", "delay_chain_ns": delay + extra,
                             "delay_other_ns": 0.1, "transition_chain_ns": 2 * delay, "fall_time_ns": 2 * delay,
                             "short_circuit_fj": 10 * delay})
    return {"rows": rows, "areas": areas, "stacks": {name: cell}}


def test_reference_scores_its_weights():
    found = score.scores(figures({1.0: 0.2}, spread=0.0))
    assert found["nand3"][1.0][("tt", 0.02)] == pytest.approx(1 - score.WEIGHTS["spread"])
    assert sum(score.WEIGHTS.values()) == pytest.approx(1.0)


def test_zero_reference_spread_is_scaled_by_the_delay():
    """Review R12: the reference's own spread is zero here, and a tapered spread of 0.02 ns on a 0.2 ns delay
    adds 0.2 x 0.1 to the score instead of growing without limit."""
    data = figures({1.0: 0.2, 0.9: 0.2}, spread=0.0)
    for row in data["rows"]:
        if row["alpha"] == 0.9 and row["pin"] == "B":
            row["delay_chain_ns"] += 0.02
    found = score.scores(data)["nand3"]
    # delay 0.22/0.2, transition and energy unchanged (taken from the nominal delay), area 0.9
    expected = 0.30 * 1.1 + 0.15 + 0.20 + 0.15 * 0.9 + 0.20 * 0.1
    assert found[0.9][("tt", 0.02)] == pytest.approx(expected)


def test_worst_point_decides():
    alphas = {1.0: {("tt", 0.02): 1.0, ("ss", 0.3): 1.0},
              0.9: {("tt", 0.02): 0.9, ("ss", 0.3): 1.10},
              0.8: {("tt", 0.02): 1.05, ("ss", 0.3): 1.06}}
    assert score.worst(alphas[0.9]) == (1.10, ("ss", 0.3))
    assert score.worst_scores(alphas) == {1.0: 1.0, 0.9: 1.10, 0.8: 1.06}


@pytest.mark.parametrize("first, second, point", [(1.0000, 1.0001, ("ss", 0.3)), (1.0001, 1.0000, ("tt", 0.02))])
def test_worst_point_in_both_orders(first, second, point):
    assert score.worst({("tt", 0.02): first, ("ss", 0.3): second})[1] == point


def test_missing_or_zero_reference_fails():
    with pytest.raises(ValueError, match="no alpha = 1 reference"):
        score.scores(figures({0.9: 0.2}))
    data = figures({1.0: 0.2, 0.9: 0.2})
    for row in data["rows"]:
        row["short_circuit_fj"] = 0.0
    with pytest.raises(ValueError, match="alpha = 1 short_circuit is 0.0"):
        score.scores(data)
    with pytest.raises(ValueError, match="no alpha = 1 reference"):
        score.limit_of({0.9: {("tt", 0.02): 1.0}})


# DRAWN LAYOUTS
NAND3 = stack.chain("keel_hv_nand3_1", "nmos")
NOR3 = stack.chain("keel_hv_nor3_1", "pmos")


@pytest.mark.parametrize("chain", [NAND3, NOR3], ids=["nand3", "nor3"])
def test_layouts_are_distinct_and_named_by_the_first_pass(chain):
    order = score.layouts(chain)
    drawn = [tuple(score.widths(chain, alpha)) for alpha in order]
    assert order[0] == 1.0 and len(set(drawn)) == len(drawn)
    assert all(later < earlier for earlier, later in zip(order, order[1:]))
    assert all(alpha in order for alpha in (0.9, 0.85, 0.8, 0.7))
    assert order[-1] >= stack.alpha_min(chain.w0, chain.height)
    # alpha = 0.9996 draws the untapered nand3 on the 5 nm grid, so the first tapered layout is 0.998
    if chain is NAND3:
        assert order[1] == 0.998 and score.widths(chain, 0.9996) == [1.2, 1.2, 1.2]


# SEARCH
def rising(threshold):
    """A worst score that rises as alpha falls and crosses 1.05 at the given alpha."""
    return lambda alpha: 1.0 + 0.05 * (1 - alpha) / (1 - threshold)


def exact(order, worst_of, limit):
    return min(alpha for alpha in order if worst_of(alpha) <= limit)


@pytest.mark.parametrize("chain, threshold", [(NAND3, 0.9437), (NOR3, 0.9437), (NOR3, 0.9007), (NAND3, 0.7123)],
                         ids=["nand3", "nor3", "nor3-near-0.9", "nand3-low"])
def test_search_ends_on_the_smallest_alpha_within_the_budget(chain, threshold):
    order, worst_of = score.layouts(chain), rising(threshold)
    first = {alpha: worst_of(alpha) for alpha in (1.0, 0.9, 0.85, 0.8, 0.7)}
    found = score.search(order, worst_of, 1.05, measured=first)
    chosen = score.choose(order, found, 1.05)
    assert chosen["alpha"] == exact(order, worst_of, 1.05) and chosen["within"] and chosen["settled"]
    assert score.next_alpha(order, found, 1.05) is None


def test_answer_does_not_depend_on_the_first_pass():
    order, worst_of = score.layouts(NAND3), rising(0.9437)
    coarse = score.search(order, worst_of, 1.05, steps=20, measured={1.0: 1.0})
    fine = score.search(order, worst_of, 1.05, measured={alpha: worst_of(alpha) for alpha in (1.0, 0.9, 0.85)})
    assert score.choose(order, coarse, 1.05)["alpha"] == score.choose(order, fine, 1.05)["alpha"]


@pytest.mark.parametrize("nudge, within", [(0.0, True), (1e-9, False)])
def test_worst_score_just_past_the_limit(nudge, within):
    order = score.layouts(NAND3)
    measured = {1.0: 1.0, order[1]: 1.05 + nudge, order[2]: 1.2}
    assert score.choose(order, measured, score.limit_of({1.0: {("tt", 0.02): 1.0}}))["within"] is within


def test_every_tapered_alpha_past_the_limit_takes_the_least_tapered_layout():
    order = score.layouts(NAND3)
    worst_of = lambda alpha: 1.0 if alpha == 1.0 else 1.2
    found = score.search(order, worst_of, 1.05, measured={1.0: 1.0, 0.9: 1.2})
    chosen = score.choose(order, found, 1.05)
    assert chosen["alpha"] == order[1] and not chosen["within"] and chosen["settled"]


def test_every_alpha_within_takes_alpha_min():
    order = score.layouts(NAND3)
    found = score.search(order, lambda alpha: 1.0, 1.05, measured={1.0: 1.0, 0.7: 1.0})
    chosen = score.choose(order, found, 1.05)
    assert chosen["alpha"] == order[-1] and chosen["below"] is None


@pytest.mark.parametrize("scores_by_alpha, broken", [
    ({1.0: 1.0, 0.9: 1.06, 0.85: 1.04, 0.8: 1.2}, [(0.9, 0.85)]),
    ({1.0: 1.0, 0.9: 1.04, 0.85: 1.06, 0.8: 1.2}, []),
])
def test_inversions_in_both_orders(scores_by_alpha, broken):
    assert score.inversions(scores_by_alpha, 1.05) == broken
    # the bracket ends at the first alpha past the limit, whatever lies below it
    high, low = score.bracket(score.layouts(NAND3), scores_by_alpha, 1.05)
    assert score.layouts(NAND3)[low] == (0.9 if broken else 0.85)


@pytest.mark.parametrize("measured, message", [
    ({0.9: 1.0}, "no alpha = 1 figures"),
    ({1.0: 1.0, 0.9996: 1.0}, "names no drawn layout"),
    ({1.0: 1.0, 0.9: 1.2}, "was not measured"),
])
def test_bad_search_input_fails(measured, message):
    with pytest.raises(ValueError, match=message):
        score.choose(score.layouts(NAND3), measured, 1.05)


@pytest.mark.parametrize("budget", [-0.01, 1.0, True, "0.05"])
def test_bad_budget_fails(budget):
    with pytest.raises(ValueError, match="is not a share"):
        score.limit_of({1.0: {("tt", 0.02): 1.0}}, budget)


def test_next_round_from_figures():
    data = figures({1.0: 0.2, 0.9: 0.24})
    wanted = score.next_round(data)
    order = score.layouts(NAND3)
    assert wanted == {"nand3": order[order.index(0.9) // 2]}


# ALPHA FILE
def test_alpha_file_names_each_chain(tmp_path):
    text = score.alpha_file(figures({1.0: 0.2, 0.9: 0.2005, 0.85: 0.24}))
    assert text.startswith("# Generated by keel/taper (make study)")
    path = tmp_path / "alpha.toml"
    path.write_text(text)
    assert stack.picks(path) == {("keel_hv_nand3_1", "nmos"): 0.9}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[chain\\]\\] entries"),
    ("[[chain]\n", "cannot be read"),
    ('[[chain]]\ncell = "keel_hv_nand3_1"\nkind = "nmos"\nalpha = "0.9"\n', "numeric alpha"),
    ('[[chain]]\ncell = "keel_hv_nand3_1"\nkind = "nmos"\nalpha = 0.9\n'
     '[[chain]]\ncell = "keel_hv_nand3_1"\nkind = "nmos"\nalpha = 0.8\n', "its own cell"),
])
def test_bad_alpha_file_fails(tmp_path, text, message):
    path = tmp_path / "alpha.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        stack.picks(path)


def test_missing_alpha_file_and_chain_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        stack.picks(tmp_path / "alpha.toml")
    with pytest.raises(ValueError, match="no alpha for keel_hv_nor3_1.pmos"):
        stack.picked({("keel_hv_nand3_1", "nmos"): 0.9}, "keel_hv_nor3_1", "pmos")


# REPORT
def test_section_states_the_pick_and_the_context_budgets():
    # worst scores 0.80952 at alpha = 1 and 0.84087 at 0.9, which is 3.87 % above: within 5 % and 8 %, past 3 %
    text = "\n".join(score.section(figures({1.0: 0.2, 0.9: 0.21458}), (1.0, 0.9)))
    assert "The pick for nand3 is alpha = 0.90" in text
    # 3 % puts the limit at 0.83381, so the line from (1, 0.80952) to (0.9, 0.84087) meets it at 0.9225
    assert ("A budget of 3 % would give about alpha = 0.923, by linear interpolation of the worst score between the "
            "measured alphas 1.00 (within it) and 0.90 (outside it).") in text
    assert "Every measured alpha lies within a budget of 8 %." in text
    assert "Every measured alpha lies within the budget." in text


@pytest.mark.parametrize("upper, lower, expected", [(1.0, 0.9, 0.95), (0.9, 1.0, 0.95)])
def test_interpolation_in_both_orders(upper, lower, expected):
    worst_by_alpha = {1.0: 1.0, 0.9: 1.1} if upper == 1.0 else {0.9: 1.0, 1.0: 1.1}
    assert score.interpolated(upper, lower, worst_by_alpha, 1.05) == pytest.approx(expected)


@pytest.mark.parametrize("limit", [0.99, 1.1])
def test_interpolation_outside_the_bracket_fails(limit):
    with pytest.raises(ValueError, match="do not bracket the limit"):
        score.interpolated(1.0, 0.9, {1.0: 1.0, 0.9: 1.1}, limit)


def test_section_and_alpha_file_take_every_stack(tmp_path):
    first = figures({1.0: 0.2, 0.9: 0.21458})
    second = figures({1.0: 0.2, 0.9: 0.2005}, cell="keel_hv_nand4_1", name="nand4")
    both = {"rows": first["rows"] + second["rows"], "areas": {**first["areas"], **second["areas"]},
            "stacks": {**first["stacks"], **second["stacks"]}}
    text = "\n".join(score.section(both, (1.0, 0.9)))
    assert "The pick for nand3 is alpha = 0.90" in text and "The pick for nand4 is alpha = 0.90" in text
    path = tmp_path / "alpha.toml"
    path.write_text(score.alpha_file(both))
    assert stack.picks(path) == {("keel_hv_nand3_1", "nmos"): 0.9, ("keel_hv_nand4_1", "nmos"): 0.9}
