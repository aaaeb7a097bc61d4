import pathlib
import re

import pytest

from conftest import draw_gds
from keel.characterise import deck, flop, grid, search
from keel.characterise.__main__ import Plan
from keel.characterise.run import Job, JobError, execute, records
from keel.characterise.search import Run, bisect, replay, runs, works

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
VDD = 3.3
CELL = "keel_hv_dff_1"
# The schematic that keel/netlist.py writes, standing in for the extracted netlist in these tests
NETLIST = pathlib.Path(__file__).parent / "cases" / "characterise" / f"{CELL}.spice"
REFERENCE = 0.4


def run(offset=0.1, delay=REFERENCE, before=0.0, after=VDD, back=3.0):
    return Run(offset, delay, before, after, back)


# CRITERION
@pytest.mark.parametrize("share, expected", [(1.0999, True), (1.1001, False)])
def test_push_out_just_past_the_limit(share, expected):
    assert works(run(delay=share * REFERENCE), REFERENCE, True, VDD) is expected
    falling = run(delay=share * REFERENCE, before=VDD, after=0.0, back=0.3)
    assert works(falling, REFERENCE, False, VDD) is expected


@pytest.mark.parametrize("miss, expected", [(0.0329, True), (0.0331, False)])
def test_new_level_just_past_the_settled_band(miss, expected):
    assert works(run(after=VDD - miss), REFERENCE, True, VDD) is expected
    assert works(run(before=VDD, after=miss, back=0.3), REFERENCE, False, VDD) is expected


@pytest.mark.parametrize("back, rises, expected", [(1.6501, True, True), (1.6499, True, False),
                                                    (1.6499, False, True), (1.6501, False, False)])
def test_return_past_half_the_swing_fails(back, rises, expected):
    before, after = (0.0, VDD) if rises else (VDD, 0.0)
    assert works(run(before=before, after=after, back=back), REFERENCE, rises, VDD) is expected


def test_missing_delay_fails_the_run():
    assert not works(run(delay=-1e-9), REFERENCE, True, VDD)


@pytest.mark.parametrize("before", [0.0331, -0.0331])
def test_q_away_from_its_old_level_before_the_edge_is_an_error(before):
    with pytest.raises(JobError, match="before the capturing edge"):
        works(run(before=before), REFERENCE, True, VDD)
    works(run(before=before * 0.99), REFERENCE, True, VDD)


# BISECTION
def threshold(limit, calls=None):
    def passes(offset):
        if calls is not None:
            calls.append(offset)
        return offset >= limit
    return passes


@pytest.mark.parametrize("limit", [0.0371, -0.2004, 0.2559, 0.0])
def test_bisection_ends_on_the_passing_side_within_its_resolution(limit):
    value = bisect(threshold(limit), -0.256, 0.256)
    assert limit <= value < limit + 0.512 / 2 ** search.STEPS


def test_bisection_runs_both_ends_and_the_fixed_steps():
    calls = []
    bisect(threshold(0.1, calls), -0.256, 0.256)
    assert calls[:2] == [-0.256, 0.256]
    assert len(calls) == 2 + search.STEPS == 10


@pytest.mark.parametrize("limit, message", [(-0.3, "already works at -0.2560"), (0.3, "still fails at 0.2560")])
def test_search_that_never_brackets_fails(limit, message):
    with pytest.raises(JobError, match=message):
        bisect(threshold(limit), -0.256, 0.256)


def test_bracket_that_does_not_rise_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bisect(threshold(0.0), 0.1, 0.1)


# SEARCH LOGS
# Q's transition in the fake reference run at the ceiling and at the search's step, ns
FIRST = 0.1
STEP = FIRST / deck.STEPS_PER_EDGE


def fake_log(limit, bracket, reference_offset, race=None, step=(STEP, FIRST, 0.098)):
    """A search's log as the deck prints it, for a cell that works from limit ns on."""
    lines = [f"keel step {step[0] * 1e-9:.6g} {step[1] * 1e-9:.6g} {step[2] * 1e-9:.6g}"]
    lines += [] if race is None else [f"keel race {race[0] * 1e-9:.6g} {race[1] * 1e-9:.6g}"]
    offsets = [reference_offset]
    bisect(threshold(limit, offsets), *bracket)
    for index, offset in enumerate(offsets):
        delay = REFERENCE * 1e-9 if offset >= limit else -1
        after = VDD if offset >= limit else 0.0
        lines.append(f"keel run {index} {offset * 1e-9:.6g} {delay:.6g} 1e-07 {after:g} 2.9 {step[0] * 1e-9:.6g}")
    return "\n".join(lines) + "\n"


BRACKET = (-0.1, 0.3)


def test_replay_of_a_search_log():
    value, reference, step = replay(fake_log(0.1234, BRACKET, 1.5), "job", BRACKET, 1.5, True, VDD)
    assert reference == pytest.approx(REFERENCE)
    assert step == pytest.approx(STEP)
    assert 0.1234 <= value < 0.1234 + 0.4 / 2 ** search.STEPS


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("keel run 5 ", "keel kept 5 "), "10 runs, expected 11 \\(no run 5\\)"),
    (lambda text: text.replace("keel run 0 ", "keel run 0 1e-09 "), "garbled result line"),
    (lambda text: re.sub(r"(keel run 4 .*) \S+$", r"\1 4.9e-12", text, flags=re.MULTILINE), "run 4 took a step of 4.9000 ps"),
    (lambda text: re.sub(r"keel step .*\n", "", text), "no step line"),
    (lambda text: re.sub(r"(keel run 3 \S+) \S+", r"\1 nan", text), "is not finite"),
    (lambda text: re.sub(r"(keel run 3 \S+) \S+", r"\1 x", text), "'x' is not a number"),
    (lambda text: text + "keel run 4 1e-10 4e-10 0 3.3 2.9 5e-12\n", "unexpected run 4"),
    (lambda text: re.sub(r"keel run 4 \S+", "keel run 4 1.3e-10", text), "ngspice ran 0.13000 ns where the bisection asks"),
    (lambda text: re.sub(r"keel run 0 (\S+) \S+ \S+ \S+", r"keel run 0 \1 -1 1e-07 0", text), "does not reach its new level"),
    (lambda text: re.sub(r"keel run 0 \S+", "keel run 0 1.4e-09", text), "the reference ran at 1.40000 ns"),
    (lambda text: re.sub(r"(keel run 2 \S+ \S+) \S+", r"\1 1.2", text), "before the capturing edge, not at its old level 0 V at 0.3000"),
])
def test_garbled_or_missing_search_result_fails(edit, message):
    with pytest.raises(JobError, match=message):
        replay(edit(fake_log(0.1234, BRACKET, 1.5)), "job", BRACKET, 1.5, True, VDD)


# SEARCH STEP
@pytest.mark.parametrize("text, message", [
    ("", "no step line"), ("keel step 5e-12 1e-10\n", "a garbled step line"),
    ("keel step 5e-12 1e-10 9.8e-11\nkeel step 5e-12 1e-10 9.8e-11\n", "2 step lines"),
    ("keel step 5e-12 x 9.8e-11\n", "'x' is not a number"),
])
def test_missing_or_garbled_step_line_fails(text, message):
    with pytest.raises(JobError, match=message):
        search.step(text, "job")


def step_line(step, first, transition):
    return f"keel step {step * 1e-9:.6g} {first * 1e-9:.6g} {transition * 1e-9:.6g}\n"


@pytest.mark.parametrize("share, expected", [(1.0, True), (1 - 2e-5, False), (1 + 2e-5, False)])
def test_step_is_a_twentieth_of_the_first_transition(share, expected):
    text = step_line(STEP * share, FIRST, 0.098)
    if expected:
        assert search.step(text, "job") == pytest.approx(STEP)
    else:
        with pytest.raises(JobError, match="not 5.0000 ps from Q's transition of 100.000 ps"):
            search.step(text, "job")


@pytest.mark.parametrize("step, expected", [(0.02, True), (0.025, False), (0.0199, False)])
def test_step_stops_at_the_ceiling_for_a_slow_edge(step, expected):
    text = step_line(step, 0.5, 0.5)
    if expected:
        assert search.step(text, "job") == pytest.approx(deck.LONGEST_STEP_NS)
    else:
        with pytest.raises(JobError, match="not 20.0000 ps"):
            search.step(text, "job")


@pytest.mark.parametrize("steps, expected", [(deck.LEAST_STEPS * 1.001, True), (deck.LEAST_STEPS * 0.999, False)])
def test_reference_transition_needs_the_least_steps(steps, expected):
    text = step_line(STEP, FIRST, STEP * steps)
    if expected:
        search.step(text, "job")
    else:
        with pytest.raises(JobError, match=f"fewer than {deck.LEAST_STEPS}"):
            search.step(text, "job")


def test_empty_search_log_fails():
    with pytest.raises(JobError, match="0 runs, expected 11"):
        runs("", "job")


# BRACKETS AND RACES
def test_setup_and_hold_brackets_centre_on_the_race():
    spec = flop.Search("setup", "rise", 0.3, 0.3)
    half = flop.HALF_WIDTH_NS + flop.HALF_WIDTH_PER_RAMP * 2 * 0.3 / 0.6
    low, high = spec.bracket((0.15, 0.17))
    assert (low + high) / 2 == pytest.approx(0.15 - 0.17 + flop.MARGIN_NS["setup"])
    assert high - low == pytest.approx(2 * half)
    low, high = flop.Search("hold", "fall", 0.3, 0.3).bracket((0.15, 0.17))
    assert (low + high) / 2 == pytest.approx(0.17 - 0.15 + flop.MARGIN_NS["hold"])
    assert flop.Search("high", "rise", 0.3, 3.0).bracket() == (flop.RUNT_NS, pytest.approx(5.0 + flop.LONG_NS))


def test_race_takes_the_phase_of_the_pass_gate_device():
    assert flop.Search("setup", "rise", 0.3, 0.3).phase == "clkn"
    assert flop.Search("hold", "fall", 0.3, 0.3).phase == "clkp"


@pytest.mark.parametrize("kind, bracket, message", [("setup", (0.0, 2.0), "past the long setup"),
                                                    ("hold", (-2.0, 0.0), "before D's edge can start")])
def test_bracket_past_the_reference_fails(kind, bracket, message):
    spec = flop.Search(kind, "rise", 0.3, 0.3)
    reference = spec.timeline()[2]
    assert reference == pytest.approx(1.5)
    spec.reaches((bracket[0] / 2, bracket[1] / 2) if kind == "setup" else (-1.5, 0.0))
    with pytest.raises(JobError, match=message):
        spec.reaches(bracket)


@pytest.mark.parametrize("text, message", [("", "no race line"), ("keel race 1e-10\n", "a garbled race line"),
                                           ("keel race 1e-10 2e-10\nkeel race 1e-10 2e-10\n", "2 race lines")])
def test_missing_or_garbled_race_fails(text, message):
    with pytest.raises(JobError, match=message):
        flop.race(text, "job")


@pytest.mark.parametrize("kind, edge, clk, d, q", [
    ("setup", "rise", False, False, False), ("setup", "fall", False, True, True),
    ("hold", "rise", False, False, True), ("hold", "fall", False, True, False),
    ("high", "rise", False, True, False), ("low", "fall", True, False, True),
])
def test_searches_start_from_the_old_level(kind, edge, clk, d, q):
    spec = flop.Search(kind, edge, 0.3, 0.3)
    assert spec.start == flop.State(clk, d, q)
    assert spec.rises is not q


def test_master_follows_d_while_clk_is_low_and_holds_while_high():
    assert flop.State(False, True, False).levels() == {"m": False, "mb": True, "s": False, "sb": True}
    assert flop.State(True, True, False).levels() == {"m": True, "mb": False, "s": False, "sb": True}


@pytest.mark.parametrize("first, second", [([0.24, 0.34], [0.25, 0.33]), ([0.25, 0.33], [0.24, 0.34])])
def test_pulse_width_is_the_wider_of_both_levels_in_either_order(first, second):
    assert flop.wider(first, second) == [0.25, 0.34]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_capacitance_is_the_larger_of_both_states_in_either_order(order):
    states = [{"r": {"charge": [0.0, -3.3e-15]}, "f": {"charge": [0.0, 4.0e-15]}},
              {"r": {"charge": [0.0, -4.0e-15]}, "f": {"charge": [0.0, 3.3e-15]}}]
    found = flop.pin_capacitance([states[index] for index in order], 1, VDD)
    assert found == {"rise_capacitance": pytest.approx(4.0e-3 / 3.3), "fall_capacitance": pytest.approx(4.0e-3 / 3.3)}


def test_constraint_index_is_first_middle_and_last_slew():
    assert flop.constraint_slews(grid.SLEWS_NS) == (0.005, 0.3, 3.0)


# DECK RESULTS
@pytest.mark.parametrize("net", ["sb", "dn"])
def test_netlist_without_a_latch_or_driven_net_fails(net):
    text = NETLIST.read_text()
    flop.latch_nets(text, CELL)
    with pytest.raises(JobError, match=f"no net {net}\\b"):
        flop.latch_nets(re.sub(rf"\b{net}\b", f"{net}x", text), CELL)


def leakage_text(levels):
    return "".join(f"keel {index} -1e-12 {level}\n" for index, level in enumerate(levels))


def test_leakage_needs_q_at_every_state_level():
    levels = [VDD if state.q else 0.0 for state in flop.LEAKAGE_STATES]
    assert flop.parse_leakage(leakage_text(levels), "job", VDD) == [-1e-12] * 8
    levels[3] = 1.6
    with pytest.raises(JobError, match="Q rests at 1.600 V in state !CLK & D & Q"):
        flop.parse_leakage(leakage_text(levels), "job", VDD)
    with pytest.raises(JobError, match="no leakage result for state 7"):
        flop.parse_leakage(leakage_text(levels[:7]), "job", VDD)


def arc_text(slews, loads, skip=None):
    rows = [f"keel {i} {j} 1e-12 4e-10 5e-11 -1e-13 3.3 4.1e-10 5e-11 5e-14 0"
            for i in range(len(slews)) for j in range(len(loads))]
    return "\n".join(row for k, row in enumerate(rows) if k != skip) + "\n"


def test_arc_parse_and_tables():
    figures = flop.parse_arc(arc_text((0.1, 0.2), (0.001, 0.01)), "job", (0.1, 0.2), (0.001, 0.01))
    tables = flop.arc_tables(figures, [0.05, 0.05], [0.0, 0.0], TT, (0.1, 0.2), (0.001, 0.01), "job")
    assert tables["cell_rise"][1][1] == pytest.approx(0.4)
    assert tables["cell_fall"][0][0] == pytest.approx(0.41)
    # Q rises: the supplies' charge less the load's C V2 and the clock's own energy
    assert tables["rise_power"][0][1] == pytest.approx(3.3 * 1e-13 * 1e12 - 0.01 * 3.3 ** 2 - 0.05)
    assert tables["fall_power"][0][1] == pytest.approx(-3.3 * 5e-14 * 1e12 - 0.05)
    with pytest.raises(JobError, match="no result at \\(1, 0\\)"):
        flop.parse_arc(arc_text((0.1, 0.2), (0.001, 0.01), skip=2), "job", (0.1, 0.2), (0.001, 0.01))


# Settle tolerance of Q into 1 fF at 3.3 V, about 5.05 mV
ARC_TOLERANCE = deck.settle_tolerance(0.001, VDD)


@pytest.mark.parametrize("share, expected", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("rail, edge", [(VDD, "rise"), (0.0, "fall")])
def test_q_just_past_the_settle_tolerance_fails_the_arc(share, expected, rail, edge):
    level = rail - share * ARC_TOLERANCE if rail else share * ARC_TOLERANCE
    text = arc_text((0.1,), (0.001,))
    text = text.replace(" 3.3 ", f" {level:.9g} ") if rail else re.sub(r" 0$", f" {level:.9g}", text.rstrip()) + "\n"
    figures = flop.parse_arc(text, "job", (0.1,), (0.001,))
    if expected:
        flop.arc_tables(figures, [0.0], [0.0, 0.0], TT, (0.1,), (0.001,), "job")
    else:
        with pytest.raises(JobError, match=f"at the end of the {edge} window"):
            flop.arc_tables(figures, [0.0], [0.0, 0.0], TT, (0.1,), (0.001,), "job")


def quiet_row(levels=None, step=2e-11):
    """One slew of the clock bench: Q and every driven net at its rail unless levels says otherwise."""
    fields = []
    for index, state in enumerate(flop.CLOCK_STATES, 1):
        for edge in "rf":
            rest = {"v": VDD if state.q else 0.0, **{net: 0.0 for net in flop.DRIVEN_NETS}}
            rest.update((levels or {}).get((index, edge), {}))
            fields += ["-1e-14", "-1e-14", *(f"{rest[name]:.9g}" for name in ("v", *flop.DRIVEN_NETS))]
    return f"keel 0 {step:g} " + " ".join(fields) + "\n"


def parse_clock(row):
    return flop.parse_quiet(row, "job", "CLK", (0.3,), VDD, [0.0, 0.0])


def test_clock_bench_energy():
    found = parse_clock(quiet_row())
    assert found[0]["r"]["energy"] == [pytest.approx(0.033)]


# Settle tolerances of Q into the bench's load and of a driven net, at 3.3 V
Q_TOLERANCE = deck.settle_tolerance(flop.QUIET_LOAD_PF, VDD)
NET_TOLERANCE = deck.settle_tolerance(0.0, VDD)


@pytest.mark.parametrize("share, expected", [(0.99, True), (1.01, False)])
def test_q_that_moves_in_an_energy_bench_fails(share, expected):
    row = quiet_row({(2, "f"): {"v": VDD - share * Q_TOLERANCE}})
    if expected:
        parse_clock(row)
    else:
        with pytest.raises(JobError, match="Q moved to 3.2985 V in state !CLK & D & Q"):
            parse_clock(row)


@pytest.mark.parametrize("share, expected", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("level", [0.0, VDD])
def test_driven_net_off_its_rail_at_the_window_end_fails(share, expected, level):
    away = level + share * NET_TOLERANCE if level == 0.0 else level - share * NET_TOLERANCE
    row = quiet_row({(1, "r"): {"m": away}})
    if expected:
        parse_clock(row)
    else:
        with pytest.raises(JobError, match="m 6.12 mV from a rail at the end of the rising window in state !CLK & !D & !Q"):
            parse_clock(row)


@pytest.mark.parametrize("step, expected", [(2e-11, True), (2.01e-11, False), (0.0, False)])
def test_energy_bench_step_past_the_ceiling_fails(step, expected):
    if expected:
        parse_clock(quiet_row(step=step))
    else:
        with pytest.raises(JobError, match="lies outside 0 to 20 ps"):
            parse_clock(quiet_row(step=step))


# RUNS
def test_runt_pulse_keeps_its_fifty_percent_times(tmp_path):
    """A 0.2 ns high pulse on a 5 ns CLK ramp is a runt, which must still cross half the swing at the capture
    time and 0.2 ns later."""
    spec = flop.Search("high", "rise", 0.3, 3.0)
    capture = spec.timeline()[0]
    lines = ["* runt pulse", "VC1 c 0 pwl(0 0 0.1n 0)", "R1 c 0 1k", ".control", "let x = 2e-10",
             f"let capture = {capture * 1e-9:.9e}", *flop.clock_lines(spec, VDD), f"tran 10p {capture + 2:.3f}n",
             "meas tran up when v(c)=1.65 rise=1", "meas tran down when v(c)=1.65 fall=1",
             "meas tran top max v(c)", 'echo "keel $&up $&down $&top"', ".endc", ".end"]
    up, down, top = records(execute(Job("runt", "\n".join(lines) + "\n", "test"), tmp_path / "runt"), "runt", 3)[0]
    assert up == pytest.approx(capture * 1e-9, abs=1e-13)
    assert down - up == pytest.approx(2e-10, abs=1e-13)
    assert top < VDD * 0.53


@pytest.mark.parametrize("kind, edge, offset", [("setup", "rise", 0.05), ("setup", "rise", -0.08), ("hold", "fall", 0.06),
                                                ("hold", "fall", -0.03), ("high", "rise", 0.4), ("low", "fall", 0.4)])
def test_trial_starts_at_the_first_edge_and_ends_after_the_pushed_settle(kind, edge, offset, tmp_path):
    """A trial's first edge starts at SHARP_NS, and the trial ends TRIAL_MARGIN_NS after its last 50 % time
    of CLK or D plus the reference's settling pushed out by PUSH_OUT. The reference keeps its own times."""
    spec = flop.Search(kind, edge, 0.3, 0.3)
    settled = 0.5
    lines = ["* trial times", "V1 a 0 1", "R1 a 0 1k", ".control", f"set settled = \"{settled * 1e-9:g}\""]
    for k in (0, 1):
        lines += [f"let k = {k}", f"let x = {offset * 1e-9:g}", *flop.time_lines(spec, 2.0, 4.0), 'echo "keel $&capture $&end"']
    lines += ["op", ".endc", ".end"]
    (reference_capture, reference_end), (capture, end) = (
        (value * 1e9 for value in row) for row in records(execute(Job("times", "\n".join(lines) + "\n", "test"), tmp_path / "t"), "t", 2))
    assert (reference_capture, reference_end) == (pytest.approx(2.0), pytest.approx(4.0))

    rd, rc = spec.d_ramp, spec.clk_ramp
    clock = [capture - rc / 2]
    data = {"setup": [capture - offset - rd / 2], "hold": [capture + offset - rd / 2]}.get(kind, [])
    closing = {"high": [capture + offset], "low": [capture - offset - rc / 2]}.get(kind, [])
    assert min(clock + data + closing) == pytest.approx(flop.SHARP_NS)
    last = max([capture] + {"setup": [capture - offset], "hold": [capture + offset], "high": [capture + offset]}.get(kind, []))
    assert end == pytest.approx(last + (1 + search.PUSH_OUT) * settled + flop.TRIAL_MARGIN_NS)


def test_search_on_the_schematic_replays(tmp_path):
    """One setup search through ngspice and the replay, on the stand-in netlist."""
    spec = flop.Search("setup", "rise", 0.005, 0.005)
    ports = deck.ports(NETLIST.read_text(), CELL)
    log = execute(Job("search", flop.search_deck(CELL, NETLIST.resolve(), ports, TT, spec), "flop"), tmp_path / "search")
    value, reference, step, bracket = flop.constraint(log, "search", spec, VDD)
    assert bracket[0] < value <= bracket[1]
    assert 0.2 < reference < 1.0
    assert step < deck.LONGEST_STEP_NS
    assert all(run.step == pytest.approx(step) for run in runs(log, "search"))
    assert len(runs(log, "search")) == search.STEPS + 3


def test_missing_netlist_fails_the_search(tmp_path):
    spec = flop.Search("hold", "fall", 0.005, 0.005)
    text = flop.search_deck(CELL, tmp_path / "absent.spice", ["D", "CLK", "Q", "VDD", "VSS"], TT, spec)
    with pytest.raises(JobError):
        log = execute(Job("absent", text, "flop"), tmp_path / "absent")
        flop.constraint(log, "absent", spec, VDD)


# PLAN
def test_plan_holds_every_flop_job(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "gds").mkdir()
    (build / "extracted" / f"{CELL}.spice").write_text(NETLIST.read_text())
    draw_gds(CELL, build / "gds" / f"{CELL}.gds")
    plan = Plan(build, [TT], [CELL], grid.SLEWS_NS, grid.LOADS_PF)
    names = [job.name.split("/", 2)[2] for job in plan.jobs]
    assert names[:4] == ["CLK_Q", "CLK_energy", "D_energy", "leakage"]
    assert len(names) == 4 + 4 * 9 + 4 * 3
    assert "setup_rise_1_1" in names and "hold_fall_2_0" in names and "low_fall_0_2" in names
    assert all(job.kind == "flop" and job.flop[0] == CELL for job in plan.jobs)
