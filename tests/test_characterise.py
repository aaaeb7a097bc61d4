import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from conftest import draw_gds
from keel.characterise import deck, grid, logic
from keel.characterise.__main__ import Plan, arc_tables, corners, inside_slew_index, worst
from keel.characterise.run import FIGURES, Job, JobError, execute, parse_arc, parse_leakage, records

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
CASES = pathlib.Path(__file__).parent / "cases" / "corners" / "signoff"
INPUTS = pathlib.Path(__file__).parent / "cases" / "characterise"
ROOT = pathlib.Path(__file__).resolve().parents[1]
SLEWS = (0.1, 0.2)
LOADS = (0.001, 0.01)


# GRID
def test_library_grid_is_valid():
    assert grid.check_grid(grid.SLEWS_NS, grid.LOADS_PF) == (grid.SLEWS_NS, grid.LOADS_PF)
    assert grid.middle(grid.SLEWS_NS, grid.LOADS_PF) == grid.MIDDLE


@pytest.mark.parametrize("slews", [(0.00399, 0.1), (0.1, 3.2001)])
def test_slew_just_past_the_range_fails(slews):
    with pytest.raises(ValueError, match="outside"):
        grid.check_grid(slews, LOADS)
    grid.check_grid((0.004, 3.2), LOADS)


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
def line(state, i, j, rise=(1e-11, 2e-11, -1e-14, -1e-12, 0.0, -1e-14), fall=(1.5e-11, 2.5e-11, 1e-15, -1e-12, 3.3, 1e-14),
         step=5e-13):
    return "keel " + " ".join(str(value) for value in (state, i, j, step, *rise, *fall))


def full_output(states=1, skip=None):
    rows = [line(state, i, j) for state in range(states) for i in range(2) for j in range(2)]
    return "\n".join(row for k, row in enumerate(rows) if k != skip) + "\n"


def test_parse_reads_every_point():
    tables = parse_arc(full_output(), "job", 1, SLEWS, LOADS, 3.3)
    assert tables[0]["r"]["d"] == [[1e-11, 1e-11], [1e-11, 1e-11]]
    assert tables[0]["f"]["v"] == [[3.3, 3.3], [3.3, 3.3]]
    assert tables[0]["r"]["t"] == tables[0]["f"]["t"] == [[5e-13, 5e-13], [5e-13, 5e-13]]


@pytest.mark.parametrize("step", ["0", "-1e-12"])
def test_step_that_is_not_positive_fails(step):
    text = full_output().replace("keel 0 0 0 5e-13", f"keel 0 0 0 {step}", 1)
    with pytest.raises(JobError, match="time step"):
        parse_arc(text, "job", 1, SLEWS, LOADS, 3.3)


def test_missing_output_fails():
    with pytest.raises(JobError, match="no result"):
        parse_arc("", "job", 1, SLEWS, LOADS, 3.3)


def test_missing_grid_point_fails():
    with pytest.raises(JobError, match="no result for state 0 at \\(1, 1\\)"):
        parse_arc(full_output(skip=3), "job", 1, SLEWS, LOADS, 3.3)


def test_failed_measure_leaves_a_short_line_and_fails():
    text = full_output().replace(line(0, 1, 0), "keel 0 1 0 5e-13 1e-11 2e-11")
    with pytest.raises(JobError, match="garbled"):
        parse_arc(text, "job", 1, SLEWS, LOADS, 3.3)


@pytest.mark.parametrize("bad", ["nan", "inf", "1.2.3", "x"])
def test_garbled_number_fails(bad):
    text = full_output().replace("keel 0 0 0 5e-13 1e-11", f"keel 0 0 0 5e-13 {bad}", 1)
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
def per_state(delays, transition=2e-11, step=5e-13):
    constant = {"v": 0.0, "s": transition, "t": step}
    states = [{edge: {figure: [[delay if figure == "d" else constant.get(figure, 0.0) for _ in LOADS] for _ in SLEWS]
                      for figure in FIGURES + ("t",)} for edge in "rf"} for delay in delays]
    for state in states:
        state["f"]["v"] = [[3.3 for _ in LOADS] for _ in SLEWS]
    return states


@pytest.mark.parametrize("delays, expected", [((1e-11, 3e-11), 1), ((3e-11, 1e-11), 0)])
def test_worst_side_state_in_both_orders(delays, expected):
    assert worst(per_state(delays), "r", SLEWS, LOADS) == [[expected, expected], [expected, expected]]
    tables, _ = arc_tables(per_state(delays), "negative_unate", TT, SLEWS, LOADS, "job")
    assert tables["cell_fall"] == [[0.03, 0.03], [0.03, 0.03]]


@pytest.mark.parametrize("share, settles", [(0.99, True), (1.01, False)])
def test_output_just_inside_and_past_the_settle_tolerance(share, settles):
    states = per_state((1e-11,))
    states[0]["f"]["v"][1][1] = 3.3 - share * deck.settle_tolerance(LOADS[1], 3.3)
    if settles:
        arc_tables(states, "negative_unate", TT, SLEWS, LOADS, "job")
    else:
        with pytest.raises(JobError, match="past the settle tolerance of 2.02 mV"):
            arc_tables(states, "negative_unate", TT, SLEWS, LOADS, "job")


@pytest.mark.parametrize("load, vdd, millivolts", [(0.12, 3.0, 0.2667), (0.001, 3.3, 5.051), (0.015, 3.6, 1.389)])
def test_settle_tolerance_is_the_energy_bound(load, vdd, millivolts):
    # 0.1 fJ over the load and the cell's own 5 fF at vdd
    assert deck.settle_tolerance(load, vdd) * 1e3 == pytest.approx(millivolts, rel=1e-3)


@pytest.mark.parametrize("steps", [9.99, 10.01])
def test_transition_of_too_few_steps_fails(steps):
    states = per_state((1e-11,), transition=steps * 1e-12, step=1e-12)
    if steps < deck.LEAST_STEPS:
        with pytest.raises(JobError, match="spans 10.0 steps of 1.0000 ps at \\(0, 0\\), fewer than 10"):
            arc_tables(states, "negative_unate", TT, SLEWS, LOADS, "job")
    else:
        tables, _ = arc_tables(states, "negative_unate", TT, SLEWS, LOADS, "job")
        assert tables["fall_transition"][0][0] == pytest.approx(steps * 1e-3)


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


def test_deck_ramps_are_twenty_equal_pieces():
    text = deck.arc_deck("keel_hv_inv_1", "inv.spice", ["A", "Y", "VDD", "VSS"], TT, "A", "Y",
                         [({}, "negative_unate")], (0.06,), (0.001,))
    values = [row for row in text.splitlines() if row.startswith("alter @VIN[pwl]")][0].split()[4:-1]
    corners = [(float(time.rstrip("p")) * 1e-3, float(level)) for time, level in zip(values[2::2], values[3::2])]
    held = len(deck.TAIL_PS)
    rise, fall = corners[:21], corners[21 + held:42 + held]
    assert len(corners) == 2 * (21 + held)
    # flat corners 1 ps to 128 ps after each ramp
    assert corners[21:21 + held] == [pytest.approx((0.2 + after * 1e-3, 3.3)) for after in deck.TAIL_PS]
    assert corners[42 + held:] == [pytest.approx((fall[-1][0] + after * 1e-3, 0.0)) for after in deck.TAIL_PS]
    # 0.06 ns of 20 % to 80 % is a 0.1 ns ramp from rail to rail
    assert rise[0] == (0.1, 0.0) and rise[-1] == pytest.approx((0.2, 3.3))
    assert fall[0][1] == pytest.approx(3.3) and fall[-1][1] == 0.0
    window = deck.window_ns(0.06, 0.001)
    assert fall[0][0] == pytest.approx(0.1 + window, abs=1e-7)
    for ramp in (rise, fall):
        times = [time for time, _ in ramp]
        pieces = [later - earlier for earlier, later in zip(times, times[1:])]
        assert len(pieces) == deck.RAMP_PIECES and max(pieces) - min(pieces) < 2e-7
        levels = [level for _, level in ramp]
        assert [later - earlier for earlier, later in zip(levels, levels[1:])] == pytest.approx([(levels[-1] - levels[0]) / 20] * 20)
    # ngspice's alter keeps the instance line's number of values
    instance = [row for row in text.splitlines() if row.startswith("VIN ")][0]
    assert len(instance.split()) - 3 == len(values)


def test_first_pass_runs_at_the_ceiling():
    text = deck.arc_deck("keel_hv_inv_1", "inv.spice", ["A", "Y", "VDD", "VSS"], TT, "A", "Y",
                         [({}, "negative_unate")], (0.005,), (0.001,))
    assert "set step = 2.000000e-11" in text.splitlines()
    reference = deck.arc_deck("keel_hv_inv_1", "inv.spice", ["A", "Y", "VDD", "VSS"], TT, "A", "Y",
                              [({}, "negative_unate")], (0.005,), (0.001,), settle=(1.5, 200.0), fixed_step_ns=0.00025)
    assert "set step = 2.500000e-13" in reference.splitlines() and "let fine" not in reference


def test_stepped_transient_resolves_a_short_output_edge(tmp_path):
    """An RC node driven by a near step rises and falls with 20 % to 80 % in tau ln 4. The first pass at
    20 ps is longer than the edge, so only the second run can measure it."""
    tau = 10e-12
    body = ["* stepped transient on an RC node", "VIN a 0 pwl(0 0 100p 0 100.1p 3.3 600p 3.3 600.1p 0)",
            "R1 a y 10k", f"C1 y 0 {tau / 10e3:g}", *deck.grid_sources(2), ".control",
            *deck.stepped_transient([("y", True, None), ("y", False, None)], 3.3, 1.2),
            deck.transition("rise", "y", 3.3, True), deck.transition("fall", "y", 3.3, False),
            'echo "keel $step $&rise $&fall"', ".endc", ".end"]
    step, rise, fall = records(execute(Job("rc", "\n".join(body) + "\n", "arc"), tmp_path / "rc"), "rc", 3)[0]
    assert step < 1e-12
    assert rise / step > deck.LEAST_STEPS
    # 1 %: the analytic edge, which a 20 ps step misses by far more
    assert rise == pytest.approx(tau * math.log(4), rel=0.01)
    assert fall == pytest.approx(tau * math.log(4), rel=0.01)


@pytest.mark.parametrize("first, second", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_second_pass_follows_the_shorter_edge_in_both_orders(tmp_path, first, second):
    """Two RC nodes of different time constants; the step is a twentieth of the shorter edge's first-pass reading."""
    body = ["* two RC nodes", "VIN a 0 pwl(0 0 100p 0 100.1p 3.3 2n 3.3 2.0001n 0)",
            "R1 a y 10k", f"C1 y 0 {first / 10e3:g}", "R2 a z 10k", f"C2 z 0 {second / 10e3:g}",
            *deck.grid_sources(2), ".control",
            *deck.stepped_transient([("y", True, None), ("z", False, None)], 3.3, 3.0),
            deck.transition("y_rise", "y", 3.3, True), deck.transition("z_fall", "z", 3.3, False),
            'echo "keel $step $&y_rise $&z_fall"', ".endc", ".end"]
    step, rise, fall = records(execute(Job("rc", "\n".join(body) + "\n", "arc"), tmp_path / "rc"), "rc", 3)[0]
    shorter, longer = sorted((first * math.log(4), second * math.log(4)))
    assert rise == pytest.approx(first * math.log(4), rel=0.01)
    assert fall == pytest.approx(second * math.log(4), rel=0.01)
    # the first pass reads each edge at the 20 ps ceiling, within 15 % here
    assert step == pytest.approx(shorter / 20, rel=0.15) and step < 0.8 * longer / 20


# CORNERS
def test_corners_merge_the_included_file_by_name():
    found = corners(CASES / "merged.toml")
    assert [corner["name"] for corner in found] == ["tt", "ss", "ff"]
    assert found[0] == {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25, "lib": ["lib/tt.lib"]}
    assert found[2]["vdd"] == 3.6 and found[2]["temp"] == -40
    assert corners(CASES / "merged.toml", ["ff", "tt"]) == [found[2], found[0]]


@pytest.mark.parametrize("case, message", [
    ("conflict.toml", "corner tt sets vdd to 3.0 and 3.3"),
    ("novdd.toml", "corner ff has no vdd"),
    ("noinclude.toml", "absent.limits.toml: no such file"),
    ("garbled.toml", "garbled.toml: cannot be read"),
    ("loop.toml", "loop.toml: includes itself"),
    ("badinclude.toml", "include is 3, not a path"),
])
def test_bad_corner_configuration_fails(case, message):
    with pytest.raises(ValueError, match=message):
        corners(CASES / case)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner nokit"):
        corners(CASES / "merged.toml", ["nokit"])


# SLEW INDEX
def library_data(transition):
    table = [[0.05, 0.05], [0.05, transition]]
    arc = {"related": "A", "output": "Y", "rise_transition": table, "fall_transition": [[0.05] * 2] * 2}
    return {"corner": "ff", "slews_ns": [0.005, 3.0], "cells": [{"name": "keel_hv_inv_1", "arcs": [arc]}]}


@pytest.mark.parametrize("transition", [0.00499, 3.0001])
def test_transition_just_outside_the_slew_index_fails(transition):
    with pytest.raises(JobError, match="ff/keel_hv_inv_1/A_Y: rise_transition .* at \\(1, 1\\) lies outside"):
        inside_slew_index(library_data(transition))


@pytest.mark.parametrize("transition", [0.005, 3.0])
def test_transition_at_the_ends_of_the_slew_index_passes(transition):
    inside_slew_index(library_data(transition))


# BAD INPUTS
def characterise(*arguments, cwd):
    """python -m keel.characterise in a folder of its own, with keel importable from the project."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "keel.characterise", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def one_line_error(run, message):
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1 and "Traceback" not in run.stderr, run.stderr
    assert run.stderr.startswith("characterise: ") and message in run.stderr, run.stderr


def test_empty_configuration_fails(tmp_path):
    run = characterise("--config", str(INPUTS / "empty.toml"), "--build", str(tmp_path), cwd=tmp_path)
    one_line_error(run, "no corner to characterise")
    assert not (tmp_path / "lib").exists()


def test_unknown_cell_fails_from_another_folder(tmp_path):
    run = characterise("nokit_inv_1", "--build", str(tmp_path), cwd=tmp_path)
    one_line_error(run, "nokit_inv_1: not a cell of keel/circuits.py")


def test_corner_without_vdd_fails(tmp_path):
    run = characterise("--config", str(CASES / "novdd.toml"), "--corners", "ff", cwd=tmp_path)
    one_line_error(run, "corner ff has no vdd")


def test_empty_build_fails_from_another_folder(tmp_path):
    run = characterise("keel_hv_inv_1", "--build", str(tmp_path / "build"), "--corners", "tt", cwd=tmp_path)
    one_line_error(run, "keel_hv_inv_1.gds: no such layout")


def test_missing_netlist_fails(tmp_path):
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    draw_gds("keel_hv_inv_1", build / "gds" / "keel_hv_inv_1.gds")
    with pytest.raises(JobError, match="keel_hv_inv_1.spice: no extracted netlist"):
        Plan(build, [TT], ["keel_hv_inv_1"], SLEWS, LOADS)


def layout_case(tmp_path, gds_bytes=None):
    build = tmp_path / "build"
    shutil.copytree(INPUTS / "build", build)
    (build / "gds").mkdir()
    if gds_bytes is not None:
        (build / "gds" / "keel_hv_inv_1.gds").write_bytes(gds_bytes)
    return build


def test_missing_layout_fails_before_any_job(tmp_path):
    with pytest.raises(ValueError, match="keel_hv_inv_1.gds: no such layout"):
        Plan(layout_case(tmp_path), [TT], ["keel_hv_inv_1"], SLEWS, LOADS)
    assert not (tmp_path / "build" / "characterise").exists()


def test_truncated_layout_fails_before_any_job(tmp_path):
    content = draw_gds("keel_hv_inv_1", tmp_path / "whole.gds").read_bytes()
    build = layout_case(tmp_path, content[:len(content) // 2])
    with pytest.raises(ValueError, match="keel_hv_inv_1.gds: not a readable GDS"):
        Plan(build, [TT], ["keel_hv_inv_1"], SLEWS, LOADS)
    assert not (build / "characterise").exists()


def test_whole_layout_is_read_into_the_plan(tmp_path):
    build = layout_case(tmp_path)
    draw_gds("keel_hv_inv_1", build / "gds" / "keel_hv_inv_1.gds")
    plan = Plan(build, [TT], ["keel_hv_inv_1"], SLEWS, LOADS)
    assert plan.areas == {"keel_hv_inv_1": pytest.approx(7.8624)}
    assert [job.name for job in plan.jobs] == ["tt/keel_hv_inv_1/A_Y", "tt/keel_hv_inv_1/leakage"]
