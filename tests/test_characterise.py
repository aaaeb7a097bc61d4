import math

import pytest

from keel.characterise import deck, grid, logic
from keel.characterise.__main__ import arc_tables, worst
from keel.characterise.run import FIGURES, Job, JobError, execute, parse_arc, parse_leakage, records

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
SLEWS = (0.1, 0.2)
LOADS = (0.001, 0.01)


# GRID
def test_library_grid_is_valid():
    assert grid.check_grid(grid.SLEWS_NS, grid.LOADS_PF) == (grid.SLEWS_NS, grid.LOADS_PF)
    assert grid.middle(grid.SLEWS_NS, grid.LOADS_PF) == grid.MIDDLE


@pytest.mark.parametrize("slews", [(0.0099, 0.1), (0.1, 3.2001)])
def test_slew_just_past_the_range_fails(slews):
    with pytest.raises(ValueError, match="outside"):
        grid.check_grid(slews, LOADS)
    grid.check_grid((0.01, 3.2), LOADS)


@pytest.mark.parametrize("loads", [(0.000499, 0.01), (0.01, 0.2001)])
def test_load_just_past_the_range_fails(loads):
    with pytest.raises(ValueError, match="outside"):
        grid.check_grid(SLEWS, loads)
    grid.check_grid(SLEWS, (0.0005, 0.2))


@pytest.mark.parametrize("value", [0.0, -0.1])
def test_zero_or_negative_slew_and_load_fail(value):
    with pytest.raises(ValueError, match="not positive"):
        grid.check_grid((value, 0.1), LOADS)
    with pytest.raises(ValueError, match="not positive"):
        grid.check_grid(SLEWS, (value, 0.01))


@pytest.mark.parametrize("value", [float("nan"), "0.1", None, True])
def test_garbled_grid_value_fails(value):
    with pytest.raises(ValueError, match="not a number"):
        grid.check_grid((value, 0.1), LOADS)


def test_grid_must_rise():
    with pytest.raises(ValueError, match="does not rise"):
        grid.check_grid((0.2, 0.1), LOADS)
    with pytest.raises(ValueError, match="does not rise"):
        grid.check_grid(SLEWS, (0.01, 0.01))


# ARCS AND STATES
def test_nand_side_inputs_are_high():
    assert logic.sensitising("!(A & B & C)", ("A", "B", "C"), "B") == [({"A": True, "C": True}, "negative_unate")]


def test_nor_side_inputs_are_low():
    assert logic.sensitising("!(A | B | C)", ("A", "B", "C"), "C") == [({"A": False, "B": False}, "negative_unate")]


def test_buffer_is_positive_unate():
    assert logic.arc_sense("A", ("A",), "A") == "positive_unate"


def test_xor_has_two_senses_and_is_refused():
    assert len(logic.sensitising("A ^ B", ("A", "B"), "A")) == 2
    with pytest.raises(ValueError, match="both senses"):
        logic.arc_sense("A ^ B", ("A", "B"), "A")


def test_leakage_conditions():
    assert [logic.when(state) for state in logic.states(["A", "B"])] == ["!A & !B", "!A & B", "A & !B", "A & B"]


# PARSING
def line(state, i, j, rise=(1e-11, 2e-11, -1e-14, -1e-12, 0.0, -1e-14), fall=(1.5e-11, 2.5e-11, 1e-15, -1e-12, 3.3, 1e-14)):
    return "keel " + " ".join(str(value) for value in (state, i, j, *rise, *fall))


def full_output(states=1, skip=None):
    rows = [line(state, i, j) for state in range(states) for i in range(2) for j in range(2)]
    return "\n".join(row for k, row in enumerate(rows) if k != skip) + "\n"


def test_parse_reads_every_point():
    tables = parse_arc(full_output(), "job", 1, SLEWS, LOADS, 3.3)
    assert tables[0]["r"]["d"] == [[1e-11, 1e-11], [1e-11, 1e-11]]
    assert tables[0]["f"]["v"] == [[3.3, 3.3], [3.3, 3.3]]


def test_missing_output_fails():
    with pytest.raises(JobError, match="no result"):
        parse_arc("", "job", 1, SLEWS, LOADS, 3.3)


def test_missing_grid_point_fails():
    with pytest.raises(JobError, match="no result for state 0 at \\(1, 1\\)"):
        parse_arc(full_output(skip=3), "job", 1, SLEWS, LOADS, 3.3)


def test_failed_measure_leaves_a_short_line_and_fails():
    text = full_output().replace(line(0, 1, 0), "keel 0 1 0 1e-11 2e-11")
    with pytest.raises(JobError, match="garbled"):
        parse_arc(text, "job", 1, SLEWS, LOADS, 3.3)


@pytest.mark.parametrize("bad", ["nan", "inf", "1.2.3", "x"])
def test_garbled_number_fails(bad):
    text = full_output().replace("keel 0 0 0 1e-11", f"keel 0 0 0 {bad}", 1)
    with pytest.raises(JobError):
        parse_arc(text, "job", 1, SLEWS, LOADS, 3.3)


def test_point_outside_the_grid_and_repeated_point_fail():
    with pytest.raises(JobError, match="outside the grid"):
        parse_arc(full_output() + line(0, 2, 0) + "\n", "job", 1, SLEWS, LOADS, 3.3)
    with pytest.raises(JobError, match="two results"):
        parse_arc(full_output() + line(0, 1, 1) + "\n", "job", 1, SLEWS, LOADS, 3.3)


def test_leakage_parse():
    assert parse_leakage("keel 0 -1e-12\nkeel 1 -2e-12\n", "job", 2) == [-1e-12, -2e-12]
    with pytest.raises(JobError, match="no leakage result for state 1"):
        parse_leakage("keel 0 -1e-12\n", "job", 2)
    with pytest.raises(JobError):
        parse_leakage("keel 0 nan\nkeel 1 0\n", "job", 2)


def test_records_ignore_other_lines():
    assert records("Note: x\nkeel 1 2\nkeeper\n", "job", 2) == [[1.0, 2.0]]


# WORST SIDE STATE
def per_state(delays):
    return [{edge: {figure: [[delay if figure == "d" else (3.3 if figure == "v" and edge == "f" else 0.0)
                              for _ in LOADS] for _ in SLEWS] for figure in FIGURES} for edge in "rf"}
            for delay in delays]


@pytest.mark.parametrize("delays, expected", [((1e-11, 3e-11), 1), ((3e-11, 1e-11), 0)])
def test_worst_side_state_in_both_orders(delays, expected):
    assert worst(per_state(delays), "r", SLEWS, LOADS) == [[expected, expected], [expected, expected]]
    tables, _ = arc_tables(per_state(delays), "negative_unate", TT, SLEWS, LOADS, "job")
    assert tables["cell_fall"] == [[0.03, 0.03], [0.03, 0.03]]


def test_unsettled_output_fails():
    states = per_state((1e-11,))
    states[0]["f"]["v"][1][1] = 3.2
    with pytest.raises(JobError, match="not settled"):
        arc_tables(states, "negative_unate", TT, SLEWS, LOADS, "job")


def test_energy_takes_the_load_off_the_rising_output_only():
    states = per_state((1e-11,))
    for edge in "rf":
        for row in states[0][edge]["q"]:
            row[:] = [-1e-13, -1e-13]
    tables, _ = arc_tables(states, "negative_unate", TT, SLEWS, LOADS, "job")
    assert tables["fall_power"][0][0] == pytest.approx(3.3 * 1e-13 * 1e12)
    assert tables["rise_power"][0][0] == pytest.approx((3.3 * 1e-13 - 1e-15 * 3.3 ** 2) * 1e12)


# RUNS
def test_ngspice_error_fails_the_job(tmp_path):
    job = Job("tt/nokit/broken", "* broken deck\nX1 a b nokit_cell\n.control\nop\n.endc\n.end\n", "arc")
    with pytest.raises(JobError):
        execute(job, tmp_path / "broken")


def test_deck_ramp_matches_the_slew():
    text = deck.arc_deck("keel_hv_inv_1", "inv.spice", ["A", "Y", "VDD", "VSS"], TT, "A", "Y",
                         [({}, "negative_unate")], (0.06,), (0.001,))
    ramp = [row for row in text.splitlines() if row.startswith("alter @VIN[pwl]")][0].split()
    assert ramp[6:10] == ["100.0000p", "0", "200.0000p", "3.3"]
    assert math.isclose(0.06 * deck.RAMP_PER_SLEW, 0.1)
