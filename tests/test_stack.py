import dataclasses

import pytest

from keel import stack
from keel.circuits import circuits
from keel.netlist import microns, schematic
from keel.template import snap

# Width arithmetic is tested at alpha = 0.85, whatever the study picked.
NAND3 = dataclasses.replace(stack.chain("keel_hv_nand3_1", "nmos"), alpha=0.85)


def with_values(**changes):
    return dataclasses.replace(NAND3, **changes)


# WIDTH TABLE
def test_nand3_widths_from_the_rail():
    assert (NAND3.w0, NAND3.alpha) == (1.2, 0.85)
    assert 1.2 * 0.85 ** 2 == pytest.approx(0.867)
    assert snap(0.867) == 0.865
    assert NAND3.widths() == [1.2, 1.02, 0.865]


def test_widths_fall_from_the_rail():
    for chain in stack.CHAINS:
        widths = chain.widths()
        assert all(outer < inner for inner, outer in zip(widths, widths[1:])), (chain.name, widths)


def test_gates_from_the_rail():
    assert NAND3.gates() == ["C", "B", "A"]


# ALPHA LIMITS
def test_alpha_min_of_nand3():
    assert stack.alpha_min(1.2, 3) == pytest.approx((0.30 / 1.2) ** 0.5)


def test_alpha_just_under_alpha_min_raises():
    with pytest.raises(ValueError, match="under alpha_min"):
        with_values(alpha=stack.alpha_min(1.2, 3) - 1e-6).widths()


def test_alpha_just_over_alpha_min_passes():
    assert with_values(alpha=stack.alpha_min(1.2, 3) + 1e-6).widths() == [1.2, 0.6, 0.3]


def test_output_device_just_under_the_narrowest_width_raises():
    with pytest.raises(ValueError, match="output device would be 0.295 um"):
        with_values(alpha=0.4965).widths()
    assert with_values(alpha=stack.alpha_min(1.2, 3)).widths()[-1] == 0.3


@pytest.mark.parametrize("alpha, drawable", [(0.78, False), (0.7937, False), (0.7938, True)])
def test_seven_high_chain_against_the_contacted_width(alpha, drawable):
    # At alpha 0.78 the output device is 0.27 um, which a 0.26 um bound let through and no contact fits.
    chain = with_values(inputs=tuple("ABCDEFG"), alpha=alpha)
    if drawable:
        assert chain.widths()[-1] >= 0.30
    else:
        with pytest.raises(ValueError, match="under alpha_min"):
            chain.widths()


def test_alpha_over_one_raises():
    with pytest.raises(ValueError, match="widens the chain"):
        with_values(alpha=1.001).widths()
    assert with_values(alpha=1.0).widths() == [1.2, 1.2, 1.2]


def test_negative_alpha_raises():
    with pytest.raises(ValueError, match="under alpha_min"):
        with_values(alpha=-0.85).widths()


def test_zero_alpha_raises():
    with pytest.raises(ValueError, match="under alpha_min"):
        with_values(alpha=0.0).widths()


# W0 LIMITS
def test_w0_past_the_nmos_band_raises():
    with pytest.raises(ValueError, match="outside the nmos band"):
        with_values(w0=1.205).widths()
    assert with_values(w0=1.2).widths()[0] == 1.2


@pytest.mark.parametrize("w0", [0.0, -1.2])
def test_w0_not_positive_raises(w0):
    with pytest.raises(ValueError, match="outside the nmos band"):
        with_values(w0=w0).widths()


def test_pmos_chain_uses_the_pmos_band():
    nor3 = stack.Chain("keel_hv_nor3_1", "pmos", ("A", "B", "C"), w0=2.70, alpha=0.85)
    assert stack.band_width("pmos") == 2.7
    assert nor3.widths() == [2.7, 2.295, 1.95]
    with pytest.raises(ValueError, match="outside the pmos band"):
        dataclasses.replace(nor3, w0=2.705).widths()
    with pytest.raises(ValueError, match="outside the nmos band"):
        dataclasses.replace(nor3, kind="nmos").widths()


# GARBLED ENTRIES
@pytest.mark.parametrize("alpha", ["0.85", float("nan"), float("inf"), True, None])
def test_garbled_alpha_raises(alpha):
    with pytest.raises(ValueError, match="is not a number"):
        with_values(alpha=alpha).widths()


@pytest.mark.parametrize("w0", ["1.2", float("nan"), True])
def test_garbled_w0_raises(w0):
    with pytest.raises(ValueError, match="is not a number"):
        with_values(w0=w0).widths()


def test_unknown_kind_raises():
    with pytest.raises(ValueError, match="unknown device kind"):
        with_values(kind="nokind").widths()


def test_chain_of_one_device_raises():
    with pytest.raises(ValueError, match="two devices or more"):
        with_values(inputs=("A",)).widths()


# LOOK-UPS
@pytest.mark.parametrize("cell, kind", [("keel_hv_nand3_1", "pmos"), ("keel_hv_nand9_1", "nmos")])
def test_unknown_chain_raises(cell, kind):
    with pytest.raises(KeyError):
        stack.chain(cell, kind)


@pytest.mark.parametrize("cell, kind", [("keel_hv_nand3_1", "nmos"), ("keel_hv_nand9_1", "pmos")])
def test_unknown_width_raises(cell, kind):
    with pytest.raises(KeyError):
        stack.single(cell, kind)


def test_single_widths():
    assert stack.single("keel_hv_inv_1", "nmos") == 0.8
    assert stack.single("keel_hv_inv_1", "pmos") == 1.8


@pytest.mark.parametrize("width", [True, "1.8", 2.705, 0.0])
def test_garbled_single_width_raises(monkeypatch, width):
    monkeypatch.setitem(stack.SINGLE, "keel_hv_inv_1", {"nmos": 0.8, "pmos": width})
    with pytest.raises(ValueError, match="outside the pmos band"):
        stack.single("keel_hv_inv_1", "pmos")


def test_single_width_at_the_band_passes(monkeypatch):
    monkeypatch.setitem(stack.SINGLE, "keel_hv_inv_1", {"nmos": 1.2, "pmos": 2.7})
    assert stack.single("keel_hv_inv_1", "nmos") == 1.2
    assert stack.single("keel_hv_inv_1", "pmos") == 2.7


# SCHEMATIC
def devices(text, model):
    return [line.split() for line in text.splitlines() if line.startswith("X") and line.split()[5] == model]


def drawn(cell, kind):
    """w= fields of the chain from the rail, as the width table gives them at the picked alpha."""
    return [f"w={microns(width)}" for width in stack.chain(cell, kind).widths()]


def test_nand3_schematic():
    text = schematic(circuits()["keel_hv_nand3_1"])
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert subckt == [".subckt keel_hv_nand3_1 A B C Y VDD VSS"]
    assert text.startswith("* keel_hv_nand3_1, generated by keel/netlist.py")
    assert " m=" not in text

    nmos = devices(text, "sg13_hv_nmos")
    assert [device[0] for device in nmos] == ["XN0", "XN1", "XN2"]
    assert [device[6] for device in nmos] == drawn("keel_hv_nand3_1", "nmos")
    assert [device[2] for device in nmos] == ["C", "B", "A"]
    assert nmos[0][3] == "VSS" and nmos[2][1] == "Y"
    assert nmos[0][1] == nmos[1][3] and nmos[1][1] == nmos[2][3]
    assert all(device[4] == "VSS" and device[7] == "l=0.45u" for device in nmos)

    pmos = devices(text, "sg13_hv_pmos")
    assert len(pmos) == 3
    assert sorted(device[2] for device in pmos) == ["A", "B", "C"]
    assert all(device[1] == "Y" and device[3] == device[4] == "VDD" for device in pmos)
    assert len(nmos) + len(pmos) == sum(line.startswith("X") for line in text.splitlines())


def test_nand4_schematic():
    text = schematic(circuits()["keel_hv_nand4_1"])
    nmos = devices(text, "sg13_hv_nmos")
    assert [device[6] for device in nmos] == drawn("keel_hv_nand4_1", "nmos")
    assert [device[2] for device in nmos] == ["D", "C", "B", "A"]
    assert nmos[0][3] == "VSS" and nmos[3][1] == "Y"
    assert all(inner[1] == outer[3] for inner, outer in zip(nmos, nmos[1:]))
    pmos = devices(text, "sg13_hv_pmos")
    assert sorted(device[2] for device in pmos) == ["A", "B", "C", "D"]
    assert all(device[1] == "Y" and device[3] == "VDD" and device[6] == "w=1.8u" for device in pmos)


def test_nor3_schematic_tapers_the_pmos_chain_from_vdd():
    text = schematic(circuits()["keel_hv_nor3_1"])
    chain = stack.chain("keel_hv_nor3_1", "pmos")
    widths = " ".join(width[2:] for width in drawn("keel_hv_nor3_1", "pmos"))
    assert f"* pmos chain, alpha = {chain.alpha:g}, widths from the rail: {widths}" in text
    pmos = devices(text, "sg13_hv_pmos")
    assert [device[6] for device in pmos] == drawn("keel_hv_nor3_1", "pmos")
    assert pmos[0][6] == "w=2.7u"
    assert [device[2] for device in pmos] == ["C", "B", "A"]
    assert pmos[0][3] == "VDD" and pmos[2][1] == "Y"
    assert all(inner[1] == outer[3] for inner, outer in zip(pmos, pmos[1:]))
    assert all(device[4] == "VDD" and device[7] == "l=0.4u" for device in pmos)
    nmos = devices(text, "sg13_hv_nmos")
    assert sorted(device[2] for device in nmos) == ["A", "B", "C"]
    assert all(device[1] == "Y" and device[3] == device[4] == "VSS" and device[6] == "w=0.8u" for device in nmos)


def test_buffer_schematic():
    text = schematic(circuits()["keel_hv_buf_1"])
    assert ".subckt keel_hv_buf_1 A X VDD VSS" in text
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert [rows[name][1:4] for name in ("XN0", "XP0")] == [["a_n", "A", "VSS"], ["a_n", "A", "VDD"]]
    assert [rows[name][1:4] for name in ("XN1", "XP1")] == [["X", "a_n", "VSS"], ["X", "a_n", "VDD"]]
    assert [rows[name][6] for name in ("XN0", "XP0", "XN1", "XP1")] == ["w=0.5u", "w=1.1u", "w=0.8u", "w=1.8u"]


# STUDY VARIANTS
@pytest.mark.parametrize("alpha, name", [(1, "keel_hv_nand3_1_a100"), (0.9, "keel_hv_nand3_1_a090"),
                                         (0.85, "keel_hv_nand3_1_a085"), (0.825, "keel_hv_nand3_1_a0825")])
def test_variant_names_carry_their_alpha(alpha, name):
    assert stack.variant("keel_hv_nand3_1", alpha) == name
    assert stack.parse_variant(name) == ("keel_hv_nand3_1", pytest.approx(alpha))
    assert stack.chain(name, "nmos").alpha == pytest.approx(alpha)
    assert stack.chain(name, "nmos").w0 == stack.chain("keel_hv_nand3_1", "nmos").w0


def test_variant_keeps_the_other_widths():
    assert stack.single("keel_hv_nand3_1_a070", "pmos") == stack.single("keel_hv_nand3_1", "pmos")
    assert stack.chain("keel_hv_nor3_1_a070", "pmos").widths() == [2.7, 1.89, 1.325]


def test_variant_under_alpha_min_is_refused():
    least = stack.alpha_min(1.2, 4)
    stack.chain(stack.variant("keel_hv_nand4_1", round(least + 0.0001, 4)), "nmos").widths()
    with pytest.raises(ValueError, match="under alpha_min"):
        stack.chain(stack.variant("keel_hv_nand4_1", round(least - 0.0001, 4)), "nmos")


@pytest.mark.parametrize("alpha", [0, 1.05, True, "0.85", 0.85001])
def test_variant_of_a_bad_alpha_is_refused(alpha):
    with pytest.raises(ValueError):
        stack.variant("keel_hv_nand3_1", alpha)


def test_cell_without_chain_has_no_variant():
    with pytest.raises(KeyError, match="no chain"):
        stack.variant("keel_hv_inv_1", 0.85)
    assert stack.chains("keel_hv_inv_1_a085") == []
    assert stack.parse_variant("nokit_nand3_1_a085") == ("nokit_nand3_1_a085", None)


def test_variant_circuit_and_layout():
    from keel.cells import draw
    from keel.circuits import circuit

    found = circuit("keel_hv_nor3_1_a070")
    assert found.name == "keel_hv_nor3_1_a070" and found.inputs == ("A", "B", "C")
    assert [device.width for device in found.devices if device.kind == "pmos"] == [2.7, 1.89, 1.325]
    for name in ("keel_hv_inv_1_a085", "nokit_nand3_1_a085"):
        with pytest.raises(KeyError):
            circuit(name)
        with pytest.raises(KeyError):
            draw(name)


# UNTAPERED CHAINS
DFF = "keel_hv_dff_1"


def test_keepers_are_untapered_chains_of_the_table():
    keepers = [chain for chain in stack.table() if chain.cell == DFF]
    assert [chain.name for chain in keepers] == [f"{DFF}.master.nmos", f"{DFF}.master.pmos",
                                                 f"{DFF}.slave.nmos", f"{DFF}.slave.pmos"]
    assert keepers == stack.chains(DFF)
    for chain in keepers:
        assert not chain.tapered and chain.alpha == 1.0
        assert chain.widths() == [0.3, 0.3]
    assert [chain.gates() for chain in keepers] == [["mb", "clkp"], ["mb", "clkn"], ["sb", "clkn"], ["sb", "clkp"]]
    assert not any(chain.cell == DFF for chain in stack.CHAINS)


def test_keepers_take_no_pick():
    assert not any(cell == DFF for cell, _ in stack.picks())
    with pytest.raises(KeyError, match="no chain"):
        stack.variant(DFF, 0.9)
    assert stack.chains(f"{DFF}_a090") == []
    with pytest.raises(KeyError):
        stack.chain(f"{DFF}_a090", "nmos", "master")


def test_chain_of_a_cell_with_several_needs_its_part():
    assert stack.chain(DFF, "pmos", "slave").inputs == ("clkp", "sb")
    for part in (None, "nopart"):
        with pytest.raises(KeyError, match=f"no chain {DFF}"):
            stack.chain(DFF, "nmos", part)
    with pytest.raises(KeyError):
        stack.chain("keel_hv_nand3_1", "nmos", "master")


@pytest.mark.parametrize("alpha", [0.999, 0.9])
def test_untapered_chain_at_another_alpha_raises(alpha):
    keeper = dataclasses.replace(stack.chain(DFF, "nmos", "master"), alpha=alpha)
    with pytest.raises(ValueError, match="holds untapered"):
        keeper.widths()


def test_untapered_chain_under_the_narrowest_width_raises():
    keeper = dataclasses.replace(stack.chain(DFF, "nmos", "master"), w0=0.295)
    with pytest.raises(ValueError, match="under alpha_min"):
        keeper.widths()


def test_dff_schematic_keepers():
    text = schematic(circuits()[DFF])
    assert "* nmos chain master, untapered, widths from the rail: 0.3u 0.3u" in text
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert len(rows) == 24
    assert rows["XNMK0"][1:5] == ["mkn", "mb", "VSS", "VSS"] and rows["XNMK1"][1:4] == ["m", "clkp", "mkn"]
    assert rows["XPMK0"][1:5] == ["mkp", "mb", "VDD", "VDD"] and rows["XPMK1"][1:4] == ["m", "clkn", "mkp"]
    assert rows["XNSK0"][1:4] == ["skn", "sb", "VSS"] and rows["XNSK1"][1:4] == ["s", "clkn", "skn"]
    assert rows["XPSK0"][1:4] == ["skp", "sb", "VDD"] and rows["XPSK1"][1:4] == ["s", "clkp", "skp"]
    assert all(rows[name][6] == "w=0.3u" for name in rows if "K" in name[2:])
