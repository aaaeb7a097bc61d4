import math
import shutil

import numpy as np
import pytest

from keel.characterise import deck
from keel.characterise.run import Job, JobError, execute, records
from keel.taper import chains
from keel.taper.__main__ import extract
from conftest import corner

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25}
NAND = "keel_hv_nand3_1_a070"
NAND_NETLIST = f"""* {NAND}, extracted by Magic
.subckt {NAND} A B C Y VDD VSS
X0 VDD B Y VDD sg13_hv_pmos ad=0.342p pd=2.18u as=0.342p ps=2.18u w=1.8u l=0.4u pre_layout=0
X1 n1 B n0 VSS sg13_hv_nmos ad=0.11725p pd=1.14u as=0.1674p ps=1.5u w=0.84u l=0.45u pre_layout=0
X2 n0 C VSS VSS sg13_hv_nmos ad=0.1674p pd=1.5u as=0.408p ps=3.08u w=1.2u l=0.45u pre_layout=0
X3 Y C VDD VDD sg13_hv_pmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.4u pre_layout=0
X4 Y A VDD VDD sg13_hv_pmos ad=0.612p pd=4.28u as=0.342p ps=2.18u w=1.8u l=0.4u pre_layout=0
X5 Y A n1 VSS sg13_hv_nmos ad=0.2006p pd=1.86u as=0.11725p ps=1.14u w=0.59u l=0.45u pre_layout=0
Cw0 A B 2.984e-16
.ends {NAND}
"""
NOR = "keel_hv_nor3_1_a070"
NOR_NETLIST = f"""* {NOR}, extracted by Magic
.subckt {NOR} A B C Y VDD VSS
X0 Y C VSS VSS sg13_hv_nmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.45u pre_layout=0
X1 VSS B Y VSS sg13_hv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.45u pre_layout=0
X2 p1 B p0 VDD sg13_hv_pmos ad=0.26372p pd=2.19u as=0.37665p ps=3u w=1.89u l=0.4u pre_layout=0
X3 p0 C VDD VDD sg13_hv_pmos ad=0.37665p pd=3u as=0.918p ps=6.08u w=2.7u l=0.4u pre_layout=0
X4 Y A p1 VDD sg13_hv_pmos ad=0.4505p pd=3.33u as=0.26372p ps=2.19u w=1.325u l=0.4u pre_layout=0
X5 Y A VSS VSS sg13_hv_nmos ad=0.272p pd=2.28u as=0.152p ps=1.18u w=0.8u l=0.45u pre_layout=0
.ends {NOR}
"""


# CATEGORIES

def at(delay, transition):
    return {"delay_ns": delay, "transition_ns": transition}


REF = at(1.0, 1.0)


@pytest.mark.parametrize("tapered, expected", [
    ({0.9: at(0.99, 1.2)}, 1),
    ({0.9: at(1.01, 0.99)}, 2),
    ({0.9: at(1.01, 1.01)}, 3),
    # just past each boundary, and exactly on it (equal is not shorter)
    ({0.9: at(1 - 1e-9, 2.0)}, 1),
    ({0.9: at(1.0, 1 - 1e-9)}, 2),
    ({0.9: at(1.0, 1.0)}, 3),
    # unequal values in both orders
    ({0.9: at(0.95, 1.3), 0.7: at(1.2, 1.3)}, 1),
    ({0.9: at(1.2, 1.3), 0.7: at(0.95, 1.3)}, 1),
    ({0.9: at(1.1, 0.9), 0.7: at(1.2, 1.3)}, 2),
    ({0.9: at(1.2, 1.3), 0.7: at(1.1, 0.9)}, 2),
    ({0.9: at(1.1, 1.3), 0.7: at(1.2, 1.05)}, 3),
    ({0.9: at(1.2, 1.05), 0.7: at(1.1, 1.3)}, 3),
])
def test_category_rule(tapered, expected):
    assert chains.category({1.0: REF, **tapered}) == expected
    assert chains.category({**tapered, 1.0: REF}) == expected


@pytest.mark.parametrize("figures, message", [
    ({0.9: at(0.9, 0.9)}, "no alpha = 1"),
    ({1.0: REF}, "no tapered alpha"),
    ({1.0: REF, 0.9: at(math.nan, 0.9)}, r"alpha 0.9: delay_ns = nan is not a positive number"),
    ({1.0: REF, 0.9: at(0.9, -0.1)}, r"alpha 0.9: transition_ns = -0.1"),
    ({1.0: at(0.0, 1.0), 0.9: at(0.9, 0.9)}, r"alpha 1: delay_ns = 0.0"),
    ({1.0: REF, 0.9: {"delay_ns": 0.9}}, "transition_ns = None"),
    ({1.0: REF, 0.9: at("0.9", 0.9)}, "delay_ns = '0.9'"),
    ([REF], "figures by alpha"),
])
def test_category_refuses_garbled_figures(figures, message):
    with pytest.raises(ValueError, match=message):
        chains.category(figures)


def test_grid_is_spaced_by_ratio():
    loads = chains.grid()
    assert len(loads) == 18 and loads[0] == pytest.approx(0.02) and loads[-1] == pytest.approx(20)
    ratios = [high / low for low, high in zip(loads, loads[1:])]
    # 1000 ** (1 / 17) = 1.5013
    assert ratios == pytest.approx([1.5013107] * 17)
    for arguments in ((0.5, 20, 1), (20, 0.5, 10), (0, 20, 10)):
        with pytest.raises(ValueError, match="load grid"):
            chains.grid(*arguments)


# A made chain: the tapered delay is shorter below R1 and the tapered transition below R2. R1 and R2
# lie inside one interval of the grid (1.163 to 1.747), so the grid sees category 1 and then 3.
R1, R2 = 1.30, 1.36


def made(r, first=R1, second=R2):
    figures = {1.0: at(1 + r, 1 + r)}
    for alpha, gain in ((0.9, 0.1), (0.7, 0.05)):
        figures[alpha] = at((1 + r) * (1 + gain * math.log(r / first)), (1 + r) * (1 + gain * math.log(r / second)))
    return figures


class Made:
    def __init__(self, **limits):
        self.limits, self.rounds = limits, []

    def __call__(self, requests):
        self.rounds.append(requests)
        return {key: {r: made(r, **self.limits.get(key, {})) for r in loads} for key, loads in requests.items()}


def test_bisection_finds_a_narrow_category_2():
    measure = Made()
    loads = chains.grid()
    points = chains.sweep(measure, ["nand3 tt"], loads)
    assert [chains.category(points["nand3 tt"][r]) for r in loads] == [1] * 11 + [3] * 7

    points, found = chains.boundaries(measure, points, steps=chains.STEPS)
    edges = found["nand3 tt"]
    assert [(edge["from"], edge["to"]) for edge in edges] == [(1, 2), (2, 3)]
    last = (loads[1] / loads[0]) ** (1 / 2 ** chains.STEPS)
    for edge, limit in zip(edges, (R1, R2)):
        assert edge["r_low"] <= limit <= edge["r_high"]
        assert edge["r_high"] / edge["r_low"] <= last * (1 + 1e-9)
    assert chains.absent(points) == {}
    # one sweep, then every open bracket of a round in one request
    assert len(measure.rounds) == 1 + chains.STEPS
    assert all(len(round_["nand3 tt"]) <= 2 for round_ in measure.rounds[1:])


def test_too_few_steps_step_over_category_2():
    measure = Made()
    points = chains.sweep(measure, ["nand3 tt"], chains.grid())
    points, found = chains.boundaries(measure, points, steps=1)
    assert [(edge["from"], edge["to"]) for edge in found["nand3 tt"]] == [(1, 3)]
    assert chains.absent(points) == {"nand3 tt": ["category 2 does not appear for r from 0.02 to 20 (19 loads)"]}


def test_each_stack_keeps_its_own_boundaries():
    measure = Made(a={"first": 0.8, "second": 3.0}, b={"first": 3.0, "second": 12.0})
    points = chains.sweep(measure, ["a", "b"], chains.grid())
    points, found = chains.boundaries(measure, points)
    for key, limits in (("a", (0.8, 3.0)), ("b", (3.0, 12.0))):
        assert [(edge["from"], edge["to"]) for edge in found[key]] == [(1, 2), (2, 3)]
        for edge, limit in zip(found[key], limits):
            assert edge["r_low"] <= limit <= edge["r_high"]


def test_category_that_never_appears_is_a_miss_with_its_range():
    measure = Made(only={"first": 100, "second": 100})
    points = chains.sweep(measure, ["only"], chains.grid())
    points, found = chains.boundaries(measure, points)
    assert found == {"only": []}
    assert chains.absent(points) == {"only": [
        "category 2 does not appear for r from 0.02 to 20 (18 loads)",
        "category 3 does not appear for r from 0.02 to 20 (18 loads)"]}


def test_measurement_without_a_load_fails():
    with pytest.raises(ValueError, match="no figures at r = 0.02"):
        chains.sweep(lambda requests: {"a": {}}, ["a"], chains.grid())


# PAPER SCALE

def test_paper_ratio_worked():
    # r = 0.43 on C_0 = 2.56 fF is 1.1008 fF, with C_out = 0.87 fF 1.9708 fF, over 0.352 fF 5.59886
    assert chains.paper_ratio(0.43 * 2.56, 0.87, 0.352) == pytest.approx(5.598864, abs=1e-6)


def made_result():
    return {"categories": [{"stack": "nand3", "corner": "tt", "r": r, "load_ff": 2.56 * r, "category": 1}
                           for r in (0.02, 20.0)],
            "boundaries": [{"stack": "nand3", "corner": "tt", "from": 1, "to": 2, "r_low": 0.4, "r_high": 0.5,
                            "r": math.sqrt(0.2)}],
            "jobs": 4}


def test_paper_scale_of_the_rows():
    found = chains.paper_scale(made_result(), {"nand3": 2.56}, {("nand3", "tt"): 0.87}, {"nand3": 0.352})
    # 0.02 x 2.56 = 0.0512 fF, (0.0512 + 0.87) / 0.352 = 2.61705; 20 x 2.56 = 51.2 fF, 52.07 / 0.352 = 147.926
    assert [row["paper"] for row in found["categories"]] == pytest.approx([2.617045, 147.926136], abs=1e-6)
    edge = found["boundaries"][0]
    assert (edge["paper_low"], edge["paper_high"]) == pytest.approx(((1.024 + 0.87) / 0.352, (1.28 + 0.87) / 0.352))
    assert edge["paper"] == pytest.approx((math.sqrt(0.2) * 2.56 + 0.87) / 0.352)
    assert found["jobs"] == 4 and "paper" not in made_result()["categories"][0]


@pytest.mark.parametrize("output, eq3, message", [
    ({}, {"nand3": 0.352}, "C_out = None fF"),
    ({"nand3": math.nan}, {"nand3": 0.352}, "C_out = nan fF"),
    ({"nand3": 0.87}, {("nand3", "ss"): 0.352}, "C_0 of equation [(]3[)] = None fF"),
    ({"nand3": 0.87}, {"nand3": "0.352"}, "C_0 of equation [(]3[)] = '0.352' fF"),
    ({"nand3": 0.87}, {"nand3": 0.0}, "C_0 of equation [(]3[)] = 0.0 fF"),
])
def test_paper_scale_without_a_figure_fails(output, eq3, message):
    with pytest.raises(ValueError, match=f"nand3 at tt: {message}"):
        chains.paper_scale(made_result(), {"nand3": 2.56}, output, eq3)


# PLATEAU FINDER

NS = 1e-9
TIME = np.arange(0, 1001) * 1e-3 * NS
GATE, VT = 3.3, 0.7


def falling(rate_per_ns):
    return GATE - rate_per_ns * TIME / NS


def test_plateau_of_a_made_waveform():
    # V_X peaks at 1.0 V at 0.4 ns; Y leaves saturation (2.6 V) at 0.7 ns
    v_x = 1.0 - 0.5 * ((TIME - 0.4 * NS) / (0.3 * NS)) ** 2
    voltage, moment = chains.plateau(TIME, v_x, falling(1.0), GATE, VT, start=0.05 * NS)
    assert voltage == pytest.approx(1.0, abs=1e-6) and moment == pytest.approx(0.4 * NS, abs=2e-12)


@pytest.mark.parametrize("depths, moment_ns", [((0.05, 0.2), 0.3), ((0.2, 0.05), 0.6)])
def test_plateau_takes_the_least_of_two_slopes(depths, moment_ns):
    # |dV_X/dt| in V/ns has two dips, at 0.3 and 0.6 ns, the shallower one read in both orders
    slope = np.minimum(depths[0] + 4 * np.abs(TIME / NS - 0.3), depths[1] + 4 * np.abs(TIME / NS - 0.6))
    v_x = np.concatenate([[0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(TIME / NS))])
    _, moment = chains.plateau(TIME, v_x, falling(0.5), GATE, VT)
    assert moment == pytest.approx(moment_ns * NS, abs=2e-12)


def test_coupling_spike_is_not_the_plateau():
    # A 1.5 V spike 20 ps wide at 0.15 ns, then the bump of the made waveform with its flat top at 0.4 ns
    v_x = 1.0 - 0.5 * ((TIME - 0.4 * NS) / (0.3 * NS)) ** 2 + 1.5 * np.exp(-((TIME - 0.15 * NS) / (0.01 * NS)) ** 2)
    voltage, moment = chains.plateau(TIME, v_x, falling(1.0), GATE, VT, start=0.05 * NS)
    assert moment == pytest.approx(0.4 * NS, abs=5e-12) and voltage == pytest.approx(1.0, abs=1e-3)


def test_no_plateau_when_the_least_slope_is_at_the_window_end():
    v_x = 1.0 - np.exp(-TIME / (0.2 * NS))
    assert chains.plateau(TIME, v_x, falling(1.0), GATE, VT) is None


@pytest.mark.parametrize("leaves_ns, found", [(0.401, True), (0.399, False)])
def test_plateau_just_inside_and_just_past_saturation(leaves_ns, found):
    v_x = 1.0 - 0.5 * ((TIME - 0.4 * NS) / (0.3 * NS)) ** 2
    read = chains.plateau(TIME, v_x, falling(VT / leaves_ns), GATE, VT)
    assert (read is not None) == found


def test_no_plateau_when_never_saturated():
    assert chains.plateau(TIME, TIME / NS, np.full_like(TIME, 2.0), GATE, VT) is None


@pytest.mark.parametrize("arguments, message", [
    ((TIME, TIME[:-1], falling(1.0), GATE, VT), "equal length"),
    ((TIME, np.where(TIME > 0.5 * NS, np.nan, 0.5), falling(1.0), GATE, VT), "finite"),
    ((TIME[::-1], TIME, falling(1.0), GATE, VT), "rises throughout"),
    ((TIME, TIME, falling(1.0), GATE, 3.4), "outside 0 to V_G"),
    ((TIME, TIME, falling(1.0), GATE, "0.7"), "V_T = '0.7' is not a number"),
    ((TIME[:2], TIME[:2], falling(1.0)[:2], GATE, VT), "three finite samples"),
])
def test_garbled_waveform_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        chains.plateau(*arguments)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


GOOD_WAVEFORM = (" time v(x1.n1) v(n_Y)\n 0.0e+00 0.0e+00 3.3e+00\n 1.0e-12 1.0e-03 3.3e+00\n"
                 " 2.0e-12 2.0e-02 3.2e+00\n")


@pytest.mark.parametrize("text, message", [
    (GOOD_WAVEFORM.replace("3.2e+00", "3.2e+0x"), "line 4 is garbled"),
    (GOOD_WAVEFORM.replace("2.0e-02 3.2e+00", "2.0e-02"), "line 4 is garbled"),
    (GOOD_WAVEFORM.replace("2.0e-02", "nan"), "line 4 is garbled"),
    (GOOD_WAVEFORM.replace(" time v(x1.n1) v(n_Y)", " time v(n_Y)"), "no header of 3 columns"),
    (GOOD_WAVEFORM.replace("2.0e-12", "1.0e-12"), "does not rise"),
    ("\n".join(GOOD_WAVEFORM.splitlines()[:3]), "holds 2 samples"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    with pytest.raises(JobError, match=message):
        chains.read_waveform(write(tmp_path / "region1.txt", text), "job")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(JobError, match="region1.txt cannot be read"):
        chains.read_waveform(tmp_path / "region1.txt", "job")


@pytest.mark.parametrize("start, message", [(" 0.0e+00 0.034e+00 3.3e+00", "V_X at 0.034 V"),
                                            (" 0.0e+00 0.0e+00 3.266e+00", "Y at 3.266 V")])
def test_waveform_that_misses_the_ic_fails(tmp_path, start, message):
    lines = GOOD_WAVEFORM.splitlines()
    lines[1] = start
    write(tmp_path / chains.WAVEFORM, "\n".join(lines) + "\n")
    found = chains.wiring(NAND_NETLIST, NAND)
    with pytest.raises(JobError, match=message):
        chains.region1_waveform(tmp_path, found, 3.3, "job")
    lines[1] = " 0.0e+00 0.032e+00 3.268e+00"
    write(tmp_path / chains.WAVEFORM, "\n".join(lines) + "\n")
    chains.region1_waveform(tmp_path, found, 3.3, "job")


# THRESHOLD

def test_threshold_of_a_made_curve():
    # A logistic current has its greatest slope Imax / 4s at its middle c, where it is Imax / 2, so the
    # tangent there meets zero at c - 2s: 1.0 - 0.2 = 0.8 V, less half the drain bias, 0.75 V.
    v_gs = np.arange(0, 661) * 0.005
    current = 1e-4 / (1 + np.exp(-(v_gs - 1.0) / 0.1))
    assert chains.threshold(v_gs, current, 0.1) == pytest.approx(0.75, abs=1e-4)


@pytest.mark.parametrize("heights, expected", [((1e-4, 0.5e-4), 0.75), ((0.5e-4, 1e-4), 2.05)])
def test_threshold_takes_the_greater_of_two_slopes(heights, expected):
    # Two logistic steps at 1.0 and 2.5 V, the taller one's tangent read in both orders: at 2.5 V the
    # current is 0.5e-4 + 0.5e-4 A and the slope 1e-4 / 0.4, so 2.5 - 0.4 - 0.05 = 2.05 V.
    v_gs = np.arange(0, 661) * 0.005
    current = sum(height / (1 + np.exp(-(v_gs - middle) / 0.1)) for height, middle in zip(heights, (1.0, 2.5)))
    assert chains.threshold(v_gs, current, 0.1) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("v_gs, current, message", [
    (np.linspace(0, 3.3, 100), 1e-9 * np.exp(np.linspace(0, 3.3, 100)), "end of the sweep"),
    (np.linspace(0, 3.3, 100), np.zeros(100), "not positive"),
    (np.linspace(3.3, 0, 100), np.linspace(0, 1e-4, 100), "rises"),
    (np.linspace(0, 3.3, 100), np.full(100, np.nan), "finite"),
    (np.linspace(0, 3.3, 4), np.linspace(0, 1e-4, 4), "five points"),
])
def test_threshold_refuses_bad_sweeps(v_gs, current, message):
    with pytest.raises(ValueError, match=message):
        chains.threshold(v_gs, current)


# EQUATION (A.4) AND THE TAPERED BALANCE

def test_a4_worked():
    # n = 2: (3.3 - 0.7) (1 - 1 / sqrt(3)) = 2.6 x 0.4226497 = 1.0988893 V
    assert chains.a4(3.3, 0.7, 2) == pytest.approx(1.0988893, abs=1e-6)


def test_balance_worked_for_the_070_nand3():
    # Widths 1.2, 0.84 and 0.59 um at L = 0.45 um. The linear pair in series:
    # 1 / beta = 0.45 / 1.2 + 0.45 / 0.84 = 0.9107143, so beta = 1.0980392; the output device 0.59 / 0.45 = 1.3111111.
    # k = 1.0980392 / 1.3111111 = 0.8374875, and (A.3) gives 1 - x = sqrt(k / (1 + k)) = sqrt(0.4557786) = 0.6751138,
    # so V = 2.6 x 0.3248862 = 0.8447042 V.
    assert chains.balance(3.3, 0.7, [(1.2, 0.45), (0.84, 0.45)], (0.59, 0.45)) == pytest.approx(0.8447042, abs=1e-6)


@pytest.mark.parametrize("n", [1, 2, 3])
def test_balance_of_an_untapered_chain_is_a4(n):
    assert chains.balance(3.0, 0.6, [(1.2, 0.45)] * n, (1.2, 0.45)) == pytest.approx(chains.a4(3.0, 0.6, n))


@pytest.mark.parametrize("call, message", [
    (lambda: chains.a4(3.3, 3.3, 2), "outside 0 to V_DD"),
    (lambda: chains.a4(3.3, 0.7, 0), "count of linear devices"),
    (lambda: chains.a4(3.3, 0.7, 2.0), "count of linear devices"),
    (lambda: chains.a4(math.nan, 0.7, 2), "V_DD = nan"),
    (lambda: chains.balance(3.3, 0.7, [], (0.59, 0.45)), "positive"),
    (lambda: chains.balance(3.3, 0.7, [(1.2, 0.45), (0.0, 0.45)], (0.59, 0.45)), "positive"),
    (lambda: chains.balance(3.3, 0.7, [(1.2, 0.45)], (0.59,)), "positive"),
])
def test_bad_levels_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


@pytest.mark.parametrize("share, missed", [(0.0999, False), (0.1001, True), (-0.0999, False), (-0.1001, True)])
def test_plateau_error_limit(share, missed):
    expected = 1.1
    fields, miss = chains.judge("cell at tt, run r", (expected * (1 + share), 2e-10), expected, 0.9)
    assert fields["error_a4"] == pytest.approx(share)
    assert fields["error_balance"] == pytest.approx(expected * (1 + share) / 0.9 - 1)
    assert (miss is not None) == missed
    if missed:
        assert miss.startswith("cell at tt, run r: plateau") and "(A.4)" in miss


def test_no_plateau_is_a_miss_without_a_number():
    fields, miss = chains.judge("cell at tt, run r", None, 1.1, 0.9)
    assert fields == {"plateau_v": None, "plateau_ns": None, "error_a4": None, "error_balance": None}
    assert miss == "cell at tt, run r: no plateau (the least slope of V_X(n-1) lies on an end of the saturated window)"


# WIRING FROM THE EXTRACTED NETLIST

def test_wiring_by_connectivity():
    nand = chains.wiring(NAND_NETLIST, NAND)
    assert (nand.kind, nand.alpha, nand.nodes, nand.source_node, nand.linear) == ("nmos", 0.7, ("n0", "n1"), "n1", 2)
    assert [(device.name, device.gate, device.width, device.length) for device in nand.devices] == [
        ("X2", "C", 1.2, 0.45), ("X1", "B", 0.84, 0.45), ("X5", "A", 0.59, 0.45)]
    nor = chains.wiring(NOR_NETLIST, NOR)
    assert (nor.kind, nor.nodes) == ("pmos", ("p0", "p1"))
    assert [device.width for device in nor.devices] == [2.7, 1.89, 1.325]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("w=0.59u", "w=1.2u").replace("n0 C VSS VSS sg13_hv_nmos ad=0.1674p pd=1.5u as=0.408p "
                                                              "ps=3.08u w=1.2u", "n0 C VSS VSS sg13_hv_nmos ad=0.1674p "
                                                              "pd=1.5u as=0.408p ps=3.08u w=0.59u"),
     "X2 at position 0 from the rail is 0.59 um wide, the width table gives 1.2 um"),
    (lambda text: text.replace("X1 n1 B n0", "X1 n1 B n7"), "0 nmos devices with gate B on node n0"),
    (lambda text: text.replace("X5 Y A n1", "X5 n9 A n1"), "ends on n9"),
    (lambda text: text.replace("A B C Y VDD VSS", "A B Y VDD VSS"), "ports A B Y VDD VSS"),
    (lambda text: text.replace("w=0.84u", "w=0.84q"), "size '0.84q'"),
    (lambda text: text.replace(" l=0.45u pre_layout=0\nX2", " pre_layout=0\nX2"), "X1 has no w or l"),
    (lambda text: text.replace(f".ends {NAND}", ""), "no complete .subckt"),
    (lambda text: "", "no .subckt"),
])
def test_bad_netlist_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        chains.wiring(edit(NAND_NETLIST), NAND)


# DECKS AND RESULT LINES

def test_deck_holds_the_far_and_near_rails_without_uic():
    nand = chains.region1_deck(chains.wiring(NAND_NETLIST, NAND), "cell.spice", TT, 20.0)
    assert ".ic v(n_Y)=3.3 v(x1.n0)=0 v(x1.n1)=0" in nand and "uic" not in nand.lower()
    assert "CL n_Y 0 2.000000e-14" in nand and "wrdata region1.txt v(x1.n1) v(n_Y)" in nand
    assert "meas tran edge trig v(n_Y) val=2.97 fall=1 targ v(n_Y) val=0.33 fall=1" in nand
    nor = chains.region1_deck(chains.wiring(NOR_NETLIST, NOR), "cell.spice", TT, 20.0)
    assert ".ic v(n_Y)=0 v(x1.p0)=3.3 v(x1.p1)=3.3" in nor
    assert "meas tran edge trig v(n_Y) val=0.33 rise=1 targ v(n_Y) val=2.97 rise=1" in nor


def test_deck_ramps_in_pieces_and_steps_on_the_output_edge():
    # The run stops 100 ps plus 33.3333 ps of ramp plus 0.5 ns plus 150 ns/pF of 20 fF after time zero.
    nand = chains.region1_deck(chains.wiring(NAND_NETLIST, NAND), "cell.spice", TT, 20.0).splitlines()
    for name in ("A", "B", "C"):
        line = f"V{name} n_{name} 0 pwl({deck.pwl(deck.ramp(0.1, 0.02 / 0.6, 0.0, 3.3), 0.0)})"
        assert line in nand
        values = line.split("pwl(")[1].rstrip(")").split()
        assert len(values) == 2 * (1 + len(deck.ramp(0.0, 1.0, 0.0, 1.0)))
        assert values[:6] == ["0", "0", "100.0000p", "0", "101.6667p", "0.165"]
        assert values[2 * (1 + deck.RAMP_PIECES):2 * (2 + deck.RAMP_PIECES)] == ["133.3333p", "3.3"]
    transient = deck.stepped_transient([("n_Y", False, None)], 3.3, 3.6333333, whole=True)
    start = nand.index(transient[0])
    assert nand[start:start + len(transient)] == transient
    assert "meas tran edge0 trig v(n_Y) val=2.64 fall=1 targ v(n_Y) val=0.66 fall=1" in transient
    assert "tran $step 3633.3333p 0 $step" in transient
    assert "meas tran settled find v(n_Y) at=3623.3333p" in nand and 'echo "keel $step $&delay $&edge $&settled"' in nand

    nor = chains.region1_deck(chains.wiring(NOR_NETLIST, NOR), "cell.spice", TT, 20.0, settle=(1.0, 0.0))
    assert f"VC n_C 0 pwl({deck.pwl(deck.ramp(0.1, 0.02 / 0.6, 3.3, 0.0), 3.3)})" in nor
    assert "\n".join(deck.stepped_transient([("n_Y", True, None)], 3.3, 1.1333333, whole=True)) in nor


def result(step=1.6667e-12, delay=1.8e-10, edge=2.8e-10, settled=0.0):
    return f"Note: x\nkeel {step} {delay} {edge} {settled}\n"


# Settle tolerance at 3.3 V and 20 fF: 0.1 fJ over 20 fF plus 5 fF
LOAD_FF = 20.0
TOLERANCE_V = 0.1e-15 / 3.3 / 25e-15


def test_result_line_in_ns():
    assert chains.parse_region1(result(), "job", "nmos", 3.3, LOAD_FF) == pytest.approx({"delay_ns": 0.18,
                                                                                         "transition_ns": 0.28})


@pytest.mark.parametrize("text, kind, message", [
    ("", "nmos", "0 result lines"),
    (result() + result(), "nmos", "2 result lines"),
    (result().replace(" 0.0\n", "\n"), "nmos", "garbled result line"),
    (result().replace("1.8e-10", "1.8e-1x"), "nmos", "not a number"),
    (result().replace("2.8e-10", "inf"), "nmos", "not finite"),
    (result(settled=1.01 * TOLERANCE_V), "nmos",
     "Y 1.22 mV from 0 V at the end of the run, past the settle tolerance of 1.21 mV"),
    (result(settled=-1.01 * TOLERANCE_V), "nmos", "Y 1.22 mV from 0 V at the end of the run"),
    (result(settled=3.3 - 1.01 * TOLERANCE_V), "pmos", "Y 1.22 mV from 3.3 V at the end of the run"),
    (result(delay=-1e-12), "nmos", "50 % delay -1e-12 s is not positive"),
    (result(edge=1.6666e-11), "nmos", "spans fewer than 10 steps"),
])
def test_missing_or_garbled_result_fails(text, kind, message):
    with pytest.raises(JobError, match=message):
        chains.parse_region1(text, "job", kind, 3.3, LOAD_FF)


def test_result_just_inside_passes():
    assert deck.settle_tolerance(LOAD_FF * 1e-3, 3.3) == pytest.approx(TOLERANCE_V)
    chains.parse_region1(result(settled=0.99 * TOLERANCE_V, edge=1.6668e-11), "job", "nmos", 3.3, LOAD_FF)
    chains.parse_region1(result(settled=3.3 - 0.99 * TOLERANCE_V), "job", "pmos", 3.3, LOAD_FF)


def test_missing_chain_netlist_fails_the_run(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / f"{NAND}.spice").write_text(NAND_NETLIST)
    with pytest.raises(JobError, match="keel_hv_nand3_1_a100: no extracted netlist"):
        chains.study(tmp_path, {"nand3": ["keel_hv_nand3_1_a100", NAND]}, [TT], {"nand3": 1.0}, 1)


@pytest.mark.parametrize("c0, message", [({}, "C_0 = None fF"), ({"nand3": -1.0}, "C_0 = -1.0 fF"),
                                         ({("nand3", "ss"): 1.0}, "C_0 = None fF")])
def test_missing_c0_fails(tmp_path, c0, message):
    write(tmp_path / "build" / "extracted" / f"{NAND}.spice", NAND_NETLIST)
    reference = NAND_NETLIST.replace(NAND, "keel_hv_nand3_1_a100").replace("w=0.84u", "w=1.2u").replace(
        "w=0.59u", "w=1.2u")
    write(tmp_path / "build" / "extracted" / "keel_hv_nand3_1_a100.spice", reference)
    with pytest.raises(ValueError, match=message):
        chains.Bench(tmp_path, {"nand3": ["keel_hv_nand3_1_a100", NAND]}, [TT], c0, tmp_path / "runs", 1)


# NGSPICE RUNS

@pytest.fixture(scope="module")
def root(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH, so the chains cannot be extracted"
    folder = tmp_path_factory.mktemp("chains")
    extract(folder, ["keel_hv_nand3_1_a100", NAND, "keel_hv_nor3_1_a100", "keel_hv_chain3n_a070"])
    return folder


def crossing(time_values, values, level):
    """First time values crosses level, interpolated."""
    index = int(np.argmax(np.diff(np.sign(values - level)) != 0))
    return float(np.interp(level, sorted(values[index:index + 2]),
                           time_values[index:index + 2] if values[index] < values[index + 1]
                           else time_values[index:index + 2][::-1]))


def test_region1_runs_of_the_nand3(root):
    tt = corner()
    vdd = tt["vdd"]
    bench = chains.Bench(root, {"nand3": ["keel_hv_nand3_1_a100", NAND]}, [tt], {"nand3": 1.0},
                         root / "runs", 2)
    answers = bench.measure({("nand3", "tt"): [20.0]})[("nand3", "tt")][20.0]
    read = {}
    for cell in bench.groups["nand3"]:
        wiring = bench.wirings[cell]
        run = root / "runs" / chains.job_name("tt", cell, 20.0)
        step = records((run / "job.log").read_text(), cell, 4)[0][0]
        time_values, v_x, v_y = chains.region1_waveform(run, wiring, vdd, cell)
        # the waveform's own crossings: the input crosses half way at the middle of its ramp
        middle = (deck.START_NS + chains.SLEW_NS * deck.RAMP_PER_SLEW / 2) * 1e-9
        delay = crossing(time_values, v_y, 0.5 * vdd) - middle
        edge = crossing(time_values, v_y, 0.1 * vdd) - crossing(time_values, v_y, 0.9 * vdd)
        figures = answers[wiring.alpha]
        assert figures["delay_ns"] * 1e-9 == pytest.approx(delay, abs=2 * step)
        assert figures["transition_ns"] * 1e-9 == pytest.approx(edge, abs=2 * step)
        read[cell] = chains.plateau(time_values, v_x, v_y, vdd, 0.65, start=chains.ramp_end_s())
        assert read[cell] is not None
    # Section IV.A of the tapering paper: the narrower output device lowers the source node's plateau.
    assert read[NAND][0] < read["keel_hv_nand3_1_a100"][0]


def test_region1_run_of_the_nor3(root):
    tt = corner()
    cell = "keel_hv_nor3_1_a100"
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    wiring = chains.wiring(netlist.read_text(), cell)
    job = Job(f"tt/{cell}/r20", chains.region1_deck(wiring, netlist, tt, 20.0), "region1")
    figures = chains.parse_region1(execute(job, root / "runs" / job.name), job.name, "pmos", tt["vdd"], 20.0)
    assert figures["transition_ns"] > figures["delay_ns"] > 0
    waveform = chains.region1_waveform(root / "runs" / job.name, wiring, tt["vdd"], job.name)
    assert chains.plateau(*waveform, tt["vdd"], 0.65, start=chains.ramp_end_s()) is not None


def test_smallest_load_keeps_the_step_rule(root):
    # The shortest edge of the sweep: the bare 3-high NMOS chain at alpha 0.7 and tt, at the lowest r on its
    # C_0 of 2.56 fF. Its 10 % to 90 % edge spans 31 steps of 0.76 ps when run.
    tt = corner()
    cell = "keel_hv_chain3n_a070"
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    wiring = chains.wiring(netlist.read_text(), cell)
    load_ff = chains.R_LOW * 2.56
    job = Job(f"tt/{cell}/lowest", chains.region1_deck(wiring, netlist, tt, load_ff), "region1")
    text = execute(job, root / "runs" / job.name)
    figures = chains.parse_region1(text, job.name, "nmos", tt["vdd"], load_ff)
    step = records(text, job.name, 4)[0][0]
    # The second pass ran, at a twentieth of the 20 % to 80 % edge, so the 10 % to 90 % edge spans 20 steps
    # or more.
    assert step < deck.LONGEST_STEP_NS * 1e-9
    assert figures["transition_ns"] * 1e-9 >= deck.STEPS_PER_EDGE * step


@pytest.mark.parametrize("cell", ["keel_hv_nand3_1_a100", "keel_hv_nor3_1_a100"])
def test_threshold_run(root, cell):
    tt = corner()
    wiring = chains.wiring((root / "build" / "extracted" / f"{cell}.spice").read_text(), cell)
    job = Job(f"tt/{cell}/threshold", chains.threshold_deck(wiring, tt), "dc")
    execute(job, root / "runs" / job.name)
    assert 0 < chains.parse_threshold(root / "runs" / job.name, wiring, tt["vdd"], job.name) < tt["vdd"] / 2


def test_garbled_ngspice_line_fails_the_run(root, monkeypatch):
    tt = corner()
    original = chains.region1_deck
    monkeypatch.setattr(chains, "region1_deck",
                        lambda *arguments: original(*arguments).replace("$&edge $&settled", "$&edge"))
    bench = chains.Bench(root, {"nand3": ["keel_hv_nand3_1_a100", NAND]}, [tt], {"nand3": 1.0},
                         root / "garbled", 2)
    with pytest.raises(JobError, match="garbled result line"):
        bench.measure({("nand3", "tt"): [1.0]})
