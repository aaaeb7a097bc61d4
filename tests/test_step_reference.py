import os
import pathlib

import pytest

from keel.characterise import deck, grid
from keel.characterise.__main__ import corners
from keel.characterise.reference import (ENERGY_FJ, FIGURES, REFERENCE_SETTLE, TIME_PS, Case, Deviation, by_point,
                                         compare, report, run, worst)
from keel.characterise.run import JobError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "keel_hv.toml"

# FIXED POINTS
# keel_hv_nor3_1 and keel_hv_nand4_1 switch the pin at the rail (C and D): their edge moves the charge
# of every inner node of the stack, and the committed ss tables give them the longest delay of the gate
# at the sharpest slew.
ARCS = (
    *(("keel_hv_inv_1", "A", corner) for corner in ("tt", "ss", "ff")),
    *(("keel_hv_nand3_1", "A", corner) for corner in ("tt", "ss", "ff")),
    ("keel_hv_nor3_1", "C", "ss"),
    ("keel_hv_nand4_1", "D", "ss"),
)
SHARPEST, SLOWEST = grid.SLEWS_NS[0], grid.SLEWS_NS[-1]
SMALLEST, LARGEST = grid.LOADS_PF[0], grid.LOADS_PF[-1]
POINTS = ((SHARPEST, SMALLEST), (SHARPEST, LARGEST), (SLOWEST, LARGEST))
# Points past the bound, (cell, pin, corner, slew, load) to the figures that put them there
MISSES = {}


def label(slew, load):
    return f"{slew:g}ns_{load * 1e3:g}fF"


@pytest.fixture(scope="module")
def compared(extract, tmp_path_factory):
    """The worst deviation of every fixed point, with the report of the run."""
    netlists = {cell: extract(cell) / "extracted" / f"{cell}.spice" for cell in dict.fromkeys(arc[0] for arc in ARCS)}
    cases = [Case(netlists[cell], corners(CONFIG, [corner])[0], cell, pin, "Y", (slew,), (load,), label(slew, load))
             for cell, pin, corner in ARCS for slew, load in POINTS]
    deviations = run(cases, tmp_path_factory.mktemp("step_reference"), len(os.sched_getaffinity(0)))
    text = report(cases, deviations, ["Step reference at the fixed points"])
    print(text)
    return {(point.arc, point.slew, point.load): point for point in by_point(deviations)}, text


def fixed_points():
    found = []
    for cell, pin, corner in ARCS:
        for slew, load in POINTS:
            reason = MISSES.get((cell, pin, corner, slew, load))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            found.append(pytest.param(cell, pin, corner, slew, load, marks=marks,
                                      id=f"{corner}-{cell}-{pin}-{label(slew, load)}"))
    return found


@pytest.mark.parametrize("cell, pin, corner, slew, load", fixed_points())
def test_fixed_point_within_bound(compared, cell, pin, corner, slew, load):
    points, _ = compared
    point = points[(f"{corner}/{cell}/{pin}_Y", slew, load)]
    assert point.passes, point.text()


def test_report_names_the_worst_point(compared):
    points, text = compared
    assert len(points) == len(ARCS) * len(POINTS)
    assert f"Worst overall: {worst(list(points.values())).text()}" in text


# BOUND

def tables(value, slews=(SHARPEST,), loads=(SMALLEST,)):
    return {figure: [[value] * len(loads) for _ in slews] for figure in FIGURES}


def moved(figure, reference, new):
    """Deviations of one point whose figure is new against reference, every other figure equal."""
    new_tables, reference_tables = tables(reference), tables(reference)
    new_tables[figure][0][0] = new
    return compare("tt/cell/A_Y", new_tables, reference_tables, (SHARPEST,), (SMALLEST,))


def failing(deviations):
    return [deviation.figure for deviation in deviations if not deviation.passes]


@pytest.mark.parametrize("figure, reference, limit", [
    # table units: ns and pJ
    ("cell_rise", 0.05, TIME_PS * 1e-3),                # 0.5 % is 0.25 ps, so 0.5 ps holds
    ("fall_transition", 1.0, 0.005),                     # 0.5 % is 5 ps
    ("rise_power", 0.005, ENERGY_FJ * 1e-3),             # 1 % is 0.05 fJ, so 0.2 fJ holds
    ("fall_power", 0.1, 0.001),                          # 1 % is 1 fJ
    ("fall_power", -0.1, 0.001),                         # a negative energy takes 1 % of its size
])
def test_bound_on_each_side(figure, reference, limit):
    for sign in (1, -1):
        assert failing(moved(figure, reference, reference + sign * 0.998 * limit)) == []
        assert failing(moved(figure, reference, reference + sign * 1.002 * limit)) == [figure]


def test_bound_taken_from_the_reference():
    # 1.01 fJ apart: within 1 % of the larger figure, past 1 % of the smaller
    larger = Deviation("tt/cell/A_Y", SHARPEST, SMALLEST, "rise_power", 0.1, 0.10101)
    smaller = Deviation("tt/cell/A_Y", SHARPEST, SMALLEST, "rise_power", 0.10101, 0.1)
    assert larger.passes and not smaller.passes


def test_worst_in_either_order():
    small = Deviation("tt/cell/A_Y", SHARPEST, SMALLEST, "cell_rise", 0.0502, 0.05)
    large = Deviation("tt/cell/A_Y", SHARPEST, SMALLEST, "fall_power", 0.0103, 0.01)
    other = Deviation("tt/cell/A_Y", SLOWEST, LARGEST, "rise_transition", 1.0, 1.0)
    assert worst([small, large]) is large and worst([large, small]) is large
    assert by_point([small, large, other]) == [large, other]
    assert by_point([large, small, other]) == [large, other]
    with pytest.raises(ValueError):
        worst([])


def test_unequal_tables_fail():
    good = tables(0.05)
    for broken in ({key: value for key, value in good.items() if key != "cell_fall"},
                   {**good, "cell_fall": [[0.05, 0.05]]},
                   {**good, "cell_fall": [[float("nan")]]},
                   {**good, "cell_fall": [["0.05"]]}):
        with pytest.raises(JobError):
            compare("tt/cell/A_Y", good, broken, (SHARPEST,), (SMALLEST,))
        with pytest.raises(JobError):
            compare("tt/cell/A_Y", broken, good, (SHARPEST,), (SMALLEST,))


# RUN LOGS

@pytest.fixture
def inverter(tmp_path):
    netlist = tmp_path / "keel_hv_inv_1.spice"
    netlist.write_text(".subckt keel_hv_inv_1 A Y VDD VSS\n.ends\n")
    return Case(netlist, corners(CONFIG, ["tt"])[0], "keel_hv_inv_1", "A", "Y", (SHARPEST,), (SMALLEST,), "point")


def log(step, vdd=3.3, settled=0.0):
    """A run's result line for the inverter: 20 ps delays and transitions, the output at its rail plus settled."""
    rising = [20e-12, 20e-12, -1e-14, 0.0, settled, -1e-15]
    falling = [20e-12, 20e-12, -2e-14, 0.0, vdd - settled, 1e-15]
    return "Circuit: keel_hv_inv_1\nkeel 0 0 0 " + " ".join(f"{value:g}" for value in [step, *rising, *falling]) + "\n"


def test_reference_deck(inverter):
    stop = deck.ps(deck.START_NS + 2 * deck.window_ns(SHARPEST, SMALLEST, *REFERENCE_SETTLE) + 0.01)
    assert "set step = 2.500000e-13" in inverter.reference.deck
    assert f"tran $step {stop} 0 $step" in inverter.reference.deck
    assert "let fine" not in inverter.reference.deck and "let fine" in inverter.new.deck


def test_equal_runs_pass(inverter):
    texts = {inverter.new.name: log(1e-12), inverter.reference.name: log(0.25e-12)}
    deviations = inverter.deviations(texts)
    assert len(deviations) == len(FIGURES) and all(deviation.share == 0 for deviation in deviations)


@pytest.mark.parametrize("text", [
    None,                                                                       # no run
    "",                                                                         # no result line
    log(0.25e-12).replace("keel 0 0 0", "keel 0 0"),                            # a field short
    log(0.25e-12).replace("2e-11", "nan", 1),                                   # not a number
    log(0.25e-12) + log(0.25e-12),                                              # two results for the point
    log(0.25e-12, settled=0.05),                                                # output not settled
    log(0.25e-12).replace("keel 0 0 0", "keel 0 1 0"),                          # off the grid
])
def test_missing_or_garbled_reference_fails(inverter, text):
    texts = {inverter.new.name: log(1e-12)}
    if text is not None:
        texts[inverter.reference.name] = text
    with pytest.raises(JobError):
        inverter.deviations(texts)
