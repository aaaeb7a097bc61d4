import random

import klayout.db as db
import pytest

from keel import check_taper, layers, stack
from keel.check_taper import TaperError, judge, measure

CELL = "keel_test_chain"
NAND3 = stack.Chain(CELL, "nmos", ("A", "B", "C"), w0=1.20, alpha=0.85)
NOR3 = stack.Chain(CELL, "pmos", ("A", "B", "C"), w0=2.70, alpha=0.85)


def table(w0, alpha, height=3, kind="nmos"):
    return stack.Chain(CELL, kind, tuple("ABCD"[:height]), w0=w0, alpha=alpha)


def draw(path, widths, kind="nmos", rail="left", between=(), cell=CELL, boundary=True):
    """One strip with the given widths from left to right, a contact at each end and in the gaps listed in between.

    The Metal1 of the contact on the rail side runs into the rail (VSS for nmos, VDD for pmos)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(pair, x0, y0, x1, y1):
        top.shapes(layout.layer(*pair)).insert(db.Box(x0, y0, x1, y1))

    heights = [round(width * 1000) for width in widths]

    def span(height):
        return (360, 360 + height) if kind == "nmos" else (5060 - height, 5060)

    def activ(x, length, height):
        y0, y1 = span(height)
        box(layers.ACTIV, x, y0, x + length, y1)

    def contact(x, height, on_rail):
        activ(x, 300, height)
        y0, y1 = span(height)
        bottom = y0 + 70 if kind == "nmos" else y1 - 230
        box(layers.CONT, x + 70, bottom, x + 230, bottom + 160)
        if not on_rail:
            box(layers.METAL1, x + 70, bottom - 50, x + 230, bottom + 210)
        elif kind == "nmos":
            box(layers.METAL1, x + 70, 0, x + 230, bottom + 210)
        else:
            box(layers.METAL1, x + 70, bottom - 50, x + 230, 5460)

    # STRIP
    x = 400
    contact(x, heights[0], rail in ("left", "both"))
    x += 300
    for index, height in enumerate(heights):
        y0, y1 = span(height)
        activ(x, 450, height)
        box(layers.GATPOLY, x, y0 - 180, x + 450, y1 + 180)
        x += 450
        if index + 1 < len(heights):
            wider = max(height, heights[index + 1])
            if index in between:
                contact(x, wider, False)
            else:
                activ(x, 300, wider)
            x += 300
    contact(x, heights[-1], rail in ("right", "both"))
    width = x + 700

    # ROW FRAME
    if boundary:
        box(layers.DIGIBND, 0, 0, width, 5460)
    box(layers.METAL1, 0, -220, width, 220)
    box(layers.METAL1, 0, 5240, width, 5680)
    box(layers.NWELL, -310, 1960, width + 310, 5770)
    path = path / f"{cell}.gds"
    layout.write(str(path))
    return path


# WIDTHS ON THE TABLE
def test_nand3_widths_on_the_table_pass(tmp_path):
    widths = measure(draw(tmp_path, [1.2, 1.02, 0.865]), NAND3)
    assert widths == [1.2, 1.02, 0.865]
    assert judge(NAND3, widths) == []
    with pytest.raises(TaperError, match="no chain found"):
        measure(tmp_path / f"{CELL}.gds", NOR3)


@pytest.mark.parametrize("index, width, ok", [
    (0, 1.202, True), (0, 1.203, False), (0, 1.198, True), (0, 1.197, False),
    (2, 0.869, True), (2, 0.870, False), (2, 0.865, True), (2, 0.864, False),
])
def test_rounding_limit(tmp_path, index, width, ok):
    drawn = [1.2, 1.02, 0.865]
    drawn[index] = width
    failures = judge(NAND3, measure(draw(tmp_path, drawn), NAND3))
    if ok:
        assert failures == []
    else:
        assert len(failures) == 1
        assert f"W{index} " in failures[0] and f"{width:.3f} um" in failures[0]
        assert f"{NAND3.w0 * NAND3.alpha ** index:.4f} um" in failures[0]


# WRONG TAPERS
def test_reversed_chain_fails(tmp_path):
    failures = judge(NAND3, measure(draw(tmp_path, [0.865, 1.02, 1.2]), NAND3))
    assert len(failures) == 1 and "reversed chain" in failures[0]


def test_equal_widths_fail(tmp_path):
    failures = judge(NAND3, measure(draw(tmp_path, [1.02, 1.02, 1.02]), NAND3))
    assert len(failures) == 1 and "equal widths" in failures[0]


def test_device_wider_than_the_one_before_fails():
    chain = table(1.2, 0.999)
    assert judge(chain, [1.198, 1.2, 1.197]) == [
        f"{CELL}.nmos: W1 (1.200 um) is wider than W0 (1.198 um) next to it towards VSS"]


@pytest.mark.parametrize("drawn_alpha, table_alpha", [(0.85, 0.7), (0.7, 0.85)])
def test_unequal_ratios_judged_against_each_other(tmp_path, drawn_alpha, table_alpha):
    drawn, other = table(1.2, drawn_alpha), table(1.2, table_alpha)
    widths = measure(draw(tmp_path, [stack.snap(1.2 * drawn_alpha ** i) for i in range(3)]), drawn)
    assert judge(drawn, widths) == []
    failures = judge(other, widths)
    assert [failure.split()[1] for failure in failures] == ["W1", "W2"]


# BROKEN INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(TaperError, match="no such file"):
        measure(tmp_path / f"{CELL}.gds", NAND3)


@pytest.mark.parametrize("garble", ["random", "empty", "truncated"])
def test_garbled_file_fails(tmp_path, garble):
    path = draw(tmp_path, [1.2, 1.02, 0.865])
    data = {"random": random.Random(7).randbytes(4096), "empty": b"",
            "truncated": path.read_bytes()[:len(path.read_bytes()) // 2]}[garble]
    path.write_bytes(data)
    with pytest.raises(TaperError, match="unreadable"):
        measure(path, NAND3)


def test_other_top_cell_fails(tmp_path):
    path = draw(tmp_path, [1.2, 1.02, 0.865], cell="keel_test_other")
    with pytest.raises(TaperError, match=f"no top cell {CELL}"):
        measure(path, NAND3)


def test_single_gate_has_no_chain(tmp_path):
    with pytest.raises(TaperError, match="no chain found"):
        measure(draw(tmp_path, [0.8]), NAND3)


def test_contact_between_gates_breaks_the_chain(tmp_path):
    with pytest.raises(TaperError, match="no chain found"):
        measure(draw(tmp_path, [1.2, 1.02], between=[0]), NAND3)


@pytest.mark.parametrize("drawn", [[1.2, 1.02], [1.2, 1.02, 0.865, 0.735]])
def test_device_count_off_the_table_fails(tmp_path, drawn):
    failures = judge(NAND3, measure(draw(tmp_path, drawn), NAND3))
    assert failures == [f"{CELL}.nmos: found {len(drawn)} devices in series, the table has 3"]


@pytest.mark.parametrize("rail, match", [("neither", "neither end"), ("both", "both ends")])
def test_rail_end_not_told_fails(tmp_path, rail, match):
    with pytest.raises(TaperError, match=f"cannot tell the rail end.*{match}"):
        measure(draw(tmp_path, [1.2, 1.02, 0.865], rail=rail), NAND3)


def test_missing_boundary_fails(tmp_path):
    with pytest.raises(TaperError, match="no DigiBnd"):
        measure(draw(tmp_path, [1.2, 1.02, 0.865], boundary=False), NAND3)


# ORDER FROM THE RAIL
def test_rail_on_the_right(tmp_path):
    widths = measure(draw(tmp_path, [0.865, 1.02, 1.2], rail="right"), NAND3)
    assert widths == [1.2, 1.02, 0.865]
    assert judge(NAND3, widths) == []


def test_reversed_chain_with_the_rail_on_the_right(tmp_path):
    failures = judge(NAND3, measure(draw(tmp_path, [1.2, 1.02, 0.865], rail="right"), NAND3))
    assert "reversed chain" in failures[0]


@pytest.mark.parametrize("rail", ["left", "right"])
def test_pmos_chain_hanging_from_vdd(tmp_path, rail):
    drawn = [2.7, 2.295, 1.95] if rail == "left" else [1.95, 2.295, 2.7]
    widths = measure(draw(tmp_path, drawn, kind="pmos", rail=rail), NOR3)
    assert widths == [2.7, 2.295, 1.95]
    assert judge(NOR3, widths) == []
    with pytest.raises(TaperError, match="no chain found"):
        measure(tmp_path / f"{CELL}.gds", NAND3)


# REAL CELLS
def real_gds(folder, name):
    from keel.cells import draw as draw_cell

    component = draw_cell(name)
    path = folder / f"{name}.gds"
    component.write_gds(path, with_metadata=False)
    # Free the name in gdsfactory's layout, which refuses a second cell of the same name.
    component.delete()
    return path


@pytest.mark.parametrize("chain", stack.CHAINS, ids=lambda chain: chain.name)
def test_real_cell_passes(tmp_path, chain):
    assert judge(chain, measure(real_gds(tmp_path, chain.cell), chain)) == []


@pytest.mark.parametrize("chain", stack.CHAINS, ids=lambda chain: chain.name)
def test_real_cell_with_widths_reversed_fails(tmp_path, monkeypatch, chain):
    honest = stack.Chain.widths
    monkeypatch.setattr(stack.Chain, "widths", lambda self: honest(self)[::-1])
    failures = judge(chain, measure(real_gds(tmp_path, chain.cell), chain))
    assert len(failures) == 1 and "reversed chain" in failures[0]


# COMMAND LINE
def test_main_reports_every_missing_cell(tmp_path, capsys):
    assert check_taper.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    for chain in stack.CHAINS:
        assert f"{chain.name}  alpha {chain.alpha}  no widths  FAILED" in output
        assert f"{chain.cell}.gds: no such file" in output


def test_main_passes_and_fails_per_chain(tmp_path, monkeypatch, capsys):
    chains = [stack.Chain("keel_test_good", "nmos", ("A", "B", "C"), 1.2, 0.85),
              stack.Chain("keel_test_bad", "nmos", ("A", "B", "C"), 1.2, 0.85)]
    monkeypatch.setattr(stack, "CHAINS", chains)
    draw(tmp_path, [1.2, 1.02, 0.865], cell="keel_test_good")
    draw(tmp_path, [1.2, 1.02, 0.860], cell="keel_test_bad")
    assert check_taper.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "keel_test_good.nmos  alpha 0.85  widths from VSS: 1.200 1.020 0.865 um  ok"
    assert lines[1] == "keel_test_bad.nmos  alpha 0.85  widths from VSS: 1.200 1.020 0.860 um  FAILED"
    assert lines[2].startswith("  keel_test_bad.nmos: W2 (input A, device 3 from VSS) is 0.860 um")


def test_main_with_an_empty_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stack, "CHAINS", [])
    assert check_taper.main([str(tmp_path)]) == 1
