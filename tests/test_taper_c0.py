import re

import pytest

from keel import stack
from keel.characterise.__main__ import CONFIG, corners
from keel.characterise.run import JobError
from keel.taper import c0
from keel.template import TEMPLATE as T
from conftest import read

CELL = stack.variant("keel_hv_nand3_1", 1.0)
TT, SS = corners(CONFIG, ["tt", "ss"])
# Magic's terminal geometry, replaced so that the node keeps no junction bottom and no STI edge. The area
# stays above the model's 1e-50 m2, under which the kit's subcircuit works out its own.
TERMINALS = re.compile(r"ad=\S+ pd=\S+ as=\S+ ps=\S+")
NO_TERMINALS = "ad=1e-30 pd=1e-7 as=1e-30 ps=1e-7"

CHAIN_TEXT = """* chain with its inner nets renamed
.subckt keel_hv_nand3_1_a100 A B C Y VDD VSS
X0 VDD B Y VDD sg13_hv_pmos w=1.8u l=0.4u
X1 upper B lower VSS sg13_hv_nmos w=1.2u l=0.45u
X2 lower C VSS VSS sg13_hv_nmos w=1.2u l=0.45u
X5 Y A upper VSS sg13_hv_nmos w=1.2u l=0.45u
.ends keel_hv_nand3_1_a100
"""


NOR = stack.variant("keel_hv_nor3_1", 1.0)
NOR_TEXT = """* chain with its inner nets renamed
.subckt keel_hv_nor3_1_a100 A B C Y VDD VSS
X0 Y C VSS VSS sg13_hv_nmos w=0.8u l=0.45u
X2 upper B lower VDD sg13_hv_pmos w=2.7u l=0.4u
X3 lower C VDD VDD sg13_hv_pmos w=2.7u l=0.4u
X4 Y A upper VDD sg13_hv_pmos w=2.7u l=0.4u
.ends keel_hv_nor3_1_a100
"""


def chain():
    return stack.chains(CELL)[0]


# EQUATION (3)

def test_equation3_worked_case():
    # 1 fF/um2 on 1.2 x 0.3 um is 0.36 fF, 0.1 fF/um on two 1.2 um and two 0.3 um edges is 0.30 fF.
    assert c0.equation3(1.2, 0.3, 1e-3, 1e-10) == pytest.approx(0.66, rel=1e-9)
    # Gate edges at 0.2 fF/um: 0.36 + 0.48 + 0.06
    assert c0.equation3(1.2, 0.3, 1e-3, 1e-10, 2e-10) == pytest.approx(0.90, rel=1e-9)


def test_hand_takes_our_geometry():
    found = c0.hand(chain(), TT)
    assert found.w0 == chain().w0 == 1.20
    assert found.d == pytest.approx(T.step_past_wider + T.step_short_of_narrower) == 0.30
    assert found.c0 == pytest.approx(c0.equation3(found.w0, found.d, found.bottom, found.sidewall, found.gate_edge))


def test_hand_refuses_a_tapered_chain():
    with pytest.raises(ValueError, match="untapered chain, not at alpha = 0.9"):
        c0.hand(stack.chains(stack.variant("keel_hv_nand3_1", 0.9))[0], TT)


def test_junction_charge_over_swing_worked_case():
    part = c0.Component(cjor=1e-3, vbir=1.0, grading=0.5, bandgap=1.2)
    assert part.zero_bias(21, 21) == pytest.approx(1e-3, rel=1e-9)
    # cjor vbi / (1 - p) ((1 + V / vbi)^(1 - p) - 1) / V with vbi = 1 V, p = 0.5 and V = 0.1 V
    assert part.over_swing(21, 21, 0.1) == pytest.approx(2e-3 * (1.1 ** 0.5 - 1) / 0.1, rel=1e-9)
    assert part.over_swing(21, 21, 1e-6) == pytest.approx(1e-3, rel=1e-6)
    assert part.zero_bias(125, 21) > part.zero_bias(25, 21) > 1e-3


# KIT PARAMETERS

PARAMETERS = """.model sg13g2_hv_nmos_psp psp103va type = +1
+ swjuncap = 3.0 swjunasym = 0.0 trj = 21.0
+ cjorbot = '0.001*sg13g2_hv_nmos_cjorbot' cjorsti = '2e-11*sg13g2_hv_nmos_cjorsti' cjorgat = 1e-11
+ vbirbot = 0.75 vbirsti = 1.5 vbirgat = 0.65 pbot = 0.3 psti = 0.2 pgat = 0.15
+ phigbot = 1.2 phigsti = 1.0 phiggat = 0.3
"""
CORNER = """.LIB mos_tt
  .param sg13g2_hv_nmos_cjorbot= 1.0000
  .param sg13g2_hv_nmos_cjorsti= 1.0000
.ENDL mos_tt
.LIB mos_ss
  .param sg13g2_hv_nmos_cjorbot= 1.0800
  .param sg13g2_hv_nmos_cjorsti= 1.0800
.ENDL mos_ss
"""


def kit(tmp_path, parameters=PARAMETERS, corner=CORNER):
    (tmp_path / c0.PARAMETER_FILE).write_text(parameters)
    (tmp_path / c0.CORNER_FILE).write_text(corner)
    return tmp_path


def test_junction_reads_the_card_and_the_corner(tmp_path):
    found = c0.junction("sg13_hv_nmos", "ss", kit(tmp_path))
    assert (found.bottom.cjor, found.sti.cjor, found.gate.cjor) == pytest.approx((1.08e-3, 2.16e-11, 1e-11))
    assert (found.bottom.vbir, found.sti.grading, found.gate.bandgap, found.reference) == (0.75, 0.2, 0.3, 21.0)


@pytest.mark.parametrize("parameters, corner, process, message", [
    (PARAMETERS.replace(" cjorgat = 1e-11", ""), CORNER, "tt", "sg13g2_hv_nmos_psp has no cjorgat"),
    (PARAMETERS.replace("sg13g2_hv_nmos_cjorsti", "sg13g2_hv_nmos_cjorstx"), CORNER, "tt", "neither a number"),
    (PARAMETERS.replace("swjuncap = 3.0", "swjuncap = 2.0"), CORNER, "tt", "not swjuncap = 3"),
    (PARAMETERS.replace("sg13g2_hv_nmos_psp", "sg13g2_hv_nmos"), CORNER, "tt", "no .model sg13g2_hv_nmos_psp"),
    (PARAMETERS, CORNER, "ff", "no section mos_ff"),
])
def test_garbled_kit_fails(tmp_path, parameters, corner, process, message):
    with pytest.raises(ValueError, match=message):
        c0.junction("sg13_hv_nmos", process, kit(tmp_path, parameters, corner))


def test_missing_kit_file_fails(tmp_path):
    (tmp_path / c0.PARAMETER_FILE).write_text(PARAMETERS)
    with pytest.raises(ValueError, match=f"{c0.CORNER_FILE}: cannot be read"):
        c0.junction("sg13_hv_nmos", "tt", tmp_path)


# BOUND

@pytest.mark.parametrize("ratio", [c0.BOUND * 0.999, 1 / c0.BOUND * 1.001])
def test_bound_just_inside_passes(ratio):
    assert c0.check(0.4 * ratio, 0.4) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [c0.BOUND * 1.001, 1 / c0.BOUND * 0.999, 2.0, 0.5])
def test_bound_just_past_fails(ratio):
    with pytest.raises(ValueError, match="times equation"):
        c0.check(0.4 * ratio, 0.4)


@pytest.mark.parametrize("simulated, expected", [(0.0, 0.4), (float("nan"), 0.4), (0.4, -0.4)])
def test_no_capacitance_fails(simulated, expected):
    with pytest.raises(ValueError, match="not a positive capacitance"):
        c0.check(simulated, expected)


# NODES AND RESULT LINES

def test_nodes_are_traced_by_connectivity():
    assert c0.nodes(c0.body(CHAIN_TEXT, CELL), chain()) == ["lower", "upper", "Y"]


def test_broken_chain_fails(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(CHAIN_TEXT.replace("X2 lower C VSS", "X2 lower C other"))
    with pytest.raises(JobError, match="0 sg13_hv_nmos devices with gate C on VSS"):
        c0.measure(path, CELL, chain(), TT, tmp_path / "runs")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(JobError, match=f"{CELL}.spice: no extracted netlist for {CELL}"):
        c0.measure(tmp_path / f"{CELL}.spice", CELL, chain(), TT, tmp_path / "runs")


@pytest.mark.parametrize("text, message", [
    ("", "0 result lines"),
    ("keel -2.5e-16 -8e-14\nkeel -2.5e-16 -8e-14\n", "2 result lines"),
    ("keel -2.5e-16\n", "garbled result line"),
    ("keel -2.5e-1x -8e-14\n", "not a number"),
    ("keel 2.5e-16 -8e-14\n", "not positive"),
])
def test_garbled_result_fails(text, message):
    with pytest.raises(JobError, match=message):
        c0.parse(text, "job", c0.SWING)


def test_result_is_read_in_ff():
    assert c0.parse("keel -2.5e-16 -8e-14\n", "job", c0.SWING) == pytest.approx(2.5)
    assert c0.parse("keel 2.5e-16 8e-14\n", "job", -c0.SWING) == pytest.approx(2.5)


# OUTPUT NODE

def output_sources(text):
    return [line for line in text.splitlines() if line.startswith("V") and line.split()[1] == "Y"]


def test_output_deck_swings_the_output_alone():
    text, away = c0.output_deck(CHAIN_TEXT, CELL, chain(), TT)
    assert away == -3.3
    assert output_sources(text) == ["Vnode Y 0 pwl(0.0000p 3.3 100.0000p 3.3 1100.0000p 0 1200.0000p 0 "
                                    "2200.0000p 3.3 2300.0000p 3.3)"]
    for line in ("Vhold1 lower 0 0", "Vhold2 upper 0 0", "Vgate_A A 0 0", "Vgate_B B 0 0", "Vgate_C C 0 0"):
        assert line in text.splitlines()
    assert "output capacitance of node Y at tt, gates off" in text

    text, away = c0.output_deck(NOR_TEXT, NOR, stack.chains(NOR)[0], SS)
    assert away == 3.0
    assert output_sources(text) == ["Vnode Y 0 pwl(0.0000p 0 100.0000p 0 1100.0000p 3 1200.0000p 3 "
                                    "2200.0000p 0 2300.0000p 0)"]
    for line in ("Vhold1 lower 0 3", "Vhold2 upper 0 3", "Vgate_A A 0 3", "Vgate_B B 0 3", "Vgate_C C 0 3"):
        assert line in text.splitlines()


def test_c0_deck_keeps_the_output_at_the_far_rail():
    text, away = c0.c0_deck(CHAIN_TEXT, CELL, chain(), TT)
    assert away == c0.SWING and output_sources(text) == ["Voutput Y 0 3.3"]
    assert "Vnode lower 0 pwl(0.0000p 0 100.0000p 0 1100.0000p 0.1 1200.0000p 0.1 2200.0000p 0 2300.0000p 0)" in text
    assert "Vhold1 upper 0 0" in text and "Vhold2" not in text


@pytest.mark.parametrize("conduction, passes", [("2.49e-17", True), ("-2.49e-17", True),
                                                ("2.51e-17", False), ("-2.51e-17", False)])
def test_output_conduction_limit(conduction, passes):
    text = f"keel 2.5e-15 {conduction}\n"
    assert c0.parse(text, "job", -3.3) == pytest.approx(2.5e-15 / 3.3 * 1e15)
    if passes:
        c0.parse(text, "job", -3.3, c0.LEAK)
    else:
        with pytest.raises(JobError, match="conducts 2.51e-17 C against a displacement of 2.5e-15 C"):
            c0.parse(text, "job", -3.3, c0.LEAK)


@pytest.mark.parametrize("text, message", [
    ("", "0 result lines"),
    ("keel 2.5e-15\n", "garbled result line"),
    ("keel 2.5e-15 nan\n", "not finite"),
    ("keel -2.5e-15 1e-19\n", "not positive"),
])
def test_garbled_output_result_fails(text, message):
    with pytest.raises(JobError, match=message):
        c0.parse(text, "job", -3.3, c0.LEAK)


def test_missing_or_broken_output_netlist_fails(tmp_path):
    with pytest.raises(JobError, match=f"{CELL}.spice: no extracted netlist for {CELL}"):
        c0.measure_output(tmp_path / f"{CELL}.spice", CELL, chain(), TT, tmp_path / "runs")
    path = tmp_path / f"{CELL}.spice"
    path.write_text(CHAIN_TEXT.replace("X5 Y A upper", "X5 other A upper"))
    with pytest.raises(JobError, match="ends on other, not on a port"):
        c0.measure_output(path, CELL, chain(), TT, tmp_path / "runs")


# SIMULATION

@pytest.fixture(scope="module")
def netlist(extract):
    return extract(CELL) / "extracted" / f"{CELL}.spice"


@pytest.mark.parametrize("name", ["tt", "ss"])
@pytest.mark.xfail(strict=True, raises=ValueError, reason="at the Region 1 bias the node also takes the overlap of both gates and "
                   "the channel charge of its two conducting devices, which equation (3) leaves out: "
                   "2.56 fF against 0.352 fF at tt and 2.54 fF against 0.407 fF at ss")
def test_region1_c0_against_equation3(netlist, tmp_path, name):
    corner = TT if name == "tt" else SS
    simulated = c0.measure(netlist, CELL, chain(), corner, tmp_path)
    c0.check(simulated, c0.hand(chain(), corner).c0)


def test_junction_share_against_equation3(netlist, tmp_path):
    """The charge that the node's junction bottom and STI edges take, as the difference of two runs with the
    gates off, one with Magic's terminal geometry and one without, against those two terms of equation (3)."""
    bare = tmp_path / f"{CELL}.spice"
    text, count = TERMINALS.subn(NO_TERMINALS, netlist.read_text())
    assert count == 6
    bare.write_text(text)
    whole = c0.measure(netlist, CELL, chain(), TT, tmp_path / "whole", gates_on=False)
    rest = c0.measure(bare, CELL, chain(), TT, tmp_path / "rest", gates_on=False)
    found = c0.hand(chain(), TT)
    c0.check(whole - rest, c0.equation3(found.w0, found.d, found.bottom, found.sidewall, 0.0))


def test_ramp_is_slow_enough(netlist, tmp_path, monkeypatch):
    first = c0.measure(netlist, CELL, chain(), TT, tmp_path / "first")
    monkeypatch.setattr(c0, "RAMP_NS", 2 * c0.RAMP_NS)
    assert c0.measure(netlist, CELL, chain(), TT, tmp_path / "second") == pytest.approx(first, rel=0.005)


# OUTPUT NODE BY SIMULATION

@pytest.fixture(scope="module")
def bare(extract):
    return {cell: extract(cell) / "extracted" / f"{cell}.spice"
            for cell in ("keel_hv_chain3n_a100", "keel_hv_chain3p_a100")}


def output_hand(path, corner):
    """The output's drain junctions from Magic's ad and pd with the kit's junction figures over the whole swing,
    the top gate's overlap at its oxide figure and every wiring capacitor on the output."""
    devices, capacitors = read(path)
    junction, overlap = 0.0, 0.0
    for device in devices:
        found = c0.junction(device.model, corner["process"])

        def figure(part):
            return part.over_swing(corner["temp"], found.reference, corner["vdd"])

        for terminal, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                          (device.source, device.source_area, device.source_perimeter)):
            if terminal == "Y":
                junction += (figure(found.bottom) * area + figure(found.sti) * (perimeter - device.width)
                             + figure(found.gate) * device.width)
                overlap += device.overlap
    wiring = sum(farads for nets, farads in capacitors if "Y" in nets)
    return (junction + overlap + wiring) * 1e15


@pytest.mark.parametrize("cell", ["keel_hv_chain3n_a100", "keel_hv_chain3p_a100"])
def test_output_against_hand_calculation(bare, tmp_path, cell):
    # When run at tt, 3n: 0.319 fF junction, 0.301 fF overlap and 0.323 fF wiring make 0.942 fF, simulated
    # 0.866 fF. 3p: 0.697 + 0.144 + 0.863 = 1.704 fF, simulated 1.705 fF. The overlap is taken at its oxide
    # figure, while the model depletes the drain under the gate, so the hand figure reads high.
    simulated = c0.measure_output(bare[cell], cell, stack.chains(cell)[0], TT, tmp_path)
    assert 1 / c0.BOUND <= simulated / output_hand(bare[cell], TT) <= c0.BOUND


def test_output_with_the_gates_on_conducts(bare, tmp_path, monkeypatch):
    monkeypatch.setattr(c0, "output_deck", lambda text, cell, chain, corner: c0.swing_deck(
        text, cell, chain, corner, gates_on=True, swing_output=True))
    cell = "keel_hv_chain3n_a100"
    with pytest.raises(JobError, match="conducts"):
        c0.measure_output(bare[cell], cell, stack.chains(cell)[0], TT, tmp_path)


def test_output_ramp_is_slow_enough(bare, tmp_path, monkeypatch):
    cell = "keel_hv_chain3p_a100"
    first = c0.measure_output(bare[cell], cell, stack.chains(cell)[0], TT, tmp_path / "first")
    monkeypatch.setattr(c0, "RAMP_NS", 2 * c0.RAMP_NS)
    assert c0.measure_output(bare[cell], cell, stack.chains(cell)[0], TT, tmp_path / "second") == pytest.approx(
        first, rel=0.005)
