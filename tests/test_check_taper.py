import dataclasses
import os
import pathlib
import random

import klayout.db as db
import pytest

from keel import check_taper, circuits, layers, stack
from conftest import draw_gds
from keel.check_taper import TaperError, fresh, inputs, judge, measure

CELL = "keel_test_chain"
NAND3 = stack.Chain(CELL, "nmos", ("A", "B", "C"), w0=1.20, alpha=0.85)
NOR3 = stack.Chain(CELL, "pmos", ("A", "B", "C"), w0=2.70, alpha=0.85)


def table(w0, alpha, height=3, kind="nmos"):
    return stack.Chain(CELL, kind, tuple("ABCD"[:height]), w0=w0, alpha=alpha)


def verdict(path, chain):
    return judge(chain, measure(path, chain), inputs(path, chain))


def draw(path, widths, kind="nmos", rail="left", between=(), cell=CELL, boundary=True, pins=None):
    """One strip with the given widths from left to right, a contact at each end and in the gaps listed in between.

    The Metal1 of the contact on the rail side runs into the rail (VSS for nmos, VDD for pmos). Each gate
    has a poly pad in the gap between the bands, with a contact, Metal1 and a pin label from pins, which
    are given from left to right and default to the table's order from the rail."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(pair, x0, y0, x1, y1):
        top.shapes(layout.layer(*pair)).insert(db.Box(x0, y0, x1, y1))

    heights = [round(width * 1000) for width in widths]
    if pins is None:
        pins = list("ABCD"[:len(widths)])
        pins = pins if rail == "right" else pins[::-1]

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
        pad = 2160 if kind == "nmos" else 1900
        box(layers.GATPOLY, x, min(y0 - 180, pad - 80), x + 450, max(y1 + 180, pad + 240))
        box(layers.CONT, x + 145, pad, x + 305, pad + 160)
        box(layers.METAL1, x + 95, pad - 50, x + 355, pad + 210)
        top.shapes(layout.layer(*layers.METAL1_TEXT)).insert(db.Text(pins[index], db.Trans(x + 225, pad + 80)))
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


def edit(path, change):
    """Reads a drawn GDS, lets change(layer) alter the shapes of its top cell and writes it back."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    change(lambda pair: top.shapes(layout.layer(*pair)))
    layout.write(str(path))
    return path


def relabel(path, names, pair=layers.METAL1_TEXT):
    """Renames pin labels on Metal1 (or texts on another layer), old name to new, or deletes them where the
    new name is None."""
    def change(layer):
        for shape in list(layer(pair).each()):
            if shape.is_text() and shape.text.string in names:
                if names[shape.text.string] is None:
                    shape.delete()
                else:
                    shape.text = db.Text(names[shape.text.string], shape.text.trans)
    return edit(path, change)


# WIDTHS ON THE TABLE
def test_nand3_widths_on_the_table_pass(tmp_path):
    path = draw(tmp_path, [1.2, 1.02, 0.865])
    assert measure(path, NAND3) == [1.2, 1.02, 0.865]
    assert inputs(path, NAND3) == ["C", "B", "A"]
    assert verdict(path, NAND3) == []
    with pytest.raises(TaperError, match="no chain found"):
        measure(tmp_path / f"{CELL}.gds", NOR3)


@pytest.mark.parametrize("index, width, ok", [
    (0, 1.202, True), (0, 1.203, False), (0, 1.198, True), (0, 1.197, False),
    (2, 0.869, True), (2, 0.870, False), (2, 0.865, True), (2, 0.864, False),
])
def test_rounding_limit(tmp_path, index, width, ok):
    drawn = [1.2, 1.02, 0.865]
    drawn[index] = width
    failures = verdict(draw(tmp_path, drawn), NAND3)
    if ok:
        assert failures == []
    else:
        assert len(failures) == 1
        assert f"W{index} " in failures[0] and f"{width:.3f} um" in failures[0]
        assert f"{NAND3.w0 * NAND3.alpha ** index:.4f} um" in failures[0]


# WRONG TAPERS
def test_reversed_chain_fails(tmp_path):
    failures = verdict(draw(tmp_path, [0.865, 1.02, 1.2]), NAND3)
    assert len(failures) == 1 and "reversed chain" in failures[0]


def test_equal_widths_fail(tmp_path):
    failures = verdict(draw(tmp_path, [1.02, 1.02, 1.02]), NAND3)
    assert len(failures) == 1 and "equal widths" in failures[0]


def test_device_wider_than_the_one_before_fails():
    chain = table(1.2, 0.999)
    assert judge(chain, [1.198, 1.2, 1.197], ["C", "B", "A"]) == [
        f"{CELL}.nmos: W1 (1.200 um) is wider than W0 (1.198 um) next to it towards VSS"]


@pytest.mark.parametrize("drawn_alpha, table_alpha", [(0.85, 0.7), (0.7, 0.85)])
def test_unequal_ratios_judged_against_each_other(tmp_path, drawn_alpha, table_alpha):
    drawn, other = table(1.2, drawn_alpha), table(1.2, table_alpha)
    path = draw(tmp_path, [stack.snap(1.2 * drawn_alpha ** i) for i in range(3)])
    assert verdict(path, drawn) == []
    failures = verdict(path, other)
    assert [failure.split()[1] for failure in failures] == ["W1", "W2"]


# BROKEN INPUTS
def test_widths_and_pins_of_unequal_count_fail():
    assert judge(NAND3, [1.2, 1.02, 0.865], ["C", "B"]) == [f"{CELL}.nmos: 3 widths but 2 pins read"]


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
    failures = verdict(draw(tmp_path, drawn), NAND3)
    assert failures == [f"{CELL}.nmos: found {len(drawn)} devices in series, the table has 3"]


@pytest.mark.parametrize("rail, match", [("neither", "neither end"), ("both", "both ends")])
def test_rail_end_not_told_fails(tmp_path, rail, match):
    with pytest.raises(TaperError, match=f"cannot tell the rail end.*{match}"):
        measure(draw(tmp_path, [1.2, 1.02, 0.865], rail=rail), NAND3)


def test_missing_boundary_fails(tmp_path):
    with pytest.raises(TaperError, match="no DigiBnd"):
        measure(draw(tmp_path, [1.2, 1.02, 0.865], boundary=False), NAND3)


# INPUT ORDER
@pytest.mark.parametrize("kind, chain", [("nmos", NAND3), ("pmos", NOR3)])
def test_inputs_wired_in_reverse_fail(tmp_path, kind, chain):
    widths = chain.widths()
    path = draw(tmp_path, widths, kind=kind, pins=["A", "B", "C"])
    rail = check_taper.RAILS[kind]
    assert measure(path, chain) == widths
    assert inputs(path, chain) == ["A", "B", "C"]
    assert verdict(path, chain) == [
        f"{CELL}.{kind}: device 1 from {rail} is driven by pin A, the table gives input C",
        f"{CELL}.{kind}: device 3 from {rail} is driven by pin C, the table gives input A"]


def test_width_failure_names_the_pin_as_drawn(tmp_path):
    failures = verdict(draw(tmp_path, [1.2, 1.02, 0.870], pins=["A", "B", "C"]), NAND3)
    assert len(failures) == 3
    assert failures[2].startswith(f"{CELL}.nmos: W2 (pin C, device 3 from VSS) is 0.870 um")


def test_gate_without_a_pin_label_fails(tmp_path):
    path = relabel(draw(tmp_path, [1.2, 1.02, 0.865]), {"B": None})
    with pytest.raises(TaperError, match=r"device 2 from VSS \(gate at x = 1\.675 um\) reaches no pin label"):
        inputs(path, NAND3)


def test_gate_reaching_two_pins_fails(tmp_path):
    def short(layer):
        layer(layers.METAL1).insert(db.Box(1545, 2110, 2555, 2370))

    path = edit(draw(tmp_path, [1.2, 1.02, 0.865]), short)
    with pytest.raises(TaperError, match="device 2 from VSS .* reaches the pins A and B"):
        inputs(path, NAND3)


def test_pin_reached_through_a_poly_jumper(tmp_path):
    def jumper(layer):
        layer(layers.METAL1).insert(db.Box(1545, 2110, 1805, 3150))
        layer(layers.CONT).insert(db.Box(1595, 2940, 1755, 3100))
        layer(layers.GATPOLY).insert(db.Box(1545, 2890, 1805, 3700))
        layer(layers.CONT).insert(db.Box(1595, 3490, 1755, 3650))
        layer(layers.METAL1).insert(db.Box(1545, 3440, 1805, 3700))
        layer(layers.METAL1_TEXT).insert(db.Text("B", db.Trans(1675, 3570)))

    path = edit(relabel(draw(tmp_path, [1.2, 1.02, 0.865]), {"B": None}), jumper)
    assert inputs(path, NAND3) == ["C", "B", "A"]


# ORDER FROM THE RAIL
def test_rail_on_the_right(tmp_path):
    path = draw(tmp_path, [0.865, 1.02, 1.2], rail="right")
    assert measure(path, NAND3) == [1.2, 1.02, 0.865]
    assert inputs(path, NAND3) == ["C", "B", "A"]
    assert verdict(path, NAND3) == []


def test_reversed_chain_with_the_rail_on_the_right(tmp_path):
    failures = verdict(draw(tmp_path, [1.2, 1.02, 0.865], rail="right"), NAND3)
    assert "reversed chain" in failures[0]


@pytest.mark.parametrize("rail", ["left", "right"])
def test_pmos_chain_hanging_from_vdd(tmp_path, rail):
    drawn = [2.7, 2.295, 1.95] if rail == "left" else [1.95, 2.295, 2.7]
    path = draw(tmp_path, drawn, kind="pmos", rail=rail)
    assert measure(path, NOR3) == [2.7, 2.295, 1.95]
    assert inputs(path, NOR3) == ["C", "B", "A"]
    assert verdict(path, NOR3) == []
    with pytest.raises(TaperError, match="no chain found"):
        measure(tmp_path / f"{CELL}.gds", NAND3)


# REAL CELLS
def real_gds(folder, name):
    return draw_gds(name, folder / f"{name}.gds")


@pytest.mark.parametrize("chain", stack.table(), ids=lambda chain: chain.name)
def test_real_cell_passes(tmp_path, chain):
    assert verdict(real_gds(tmp_path, chain.cell), chain) == []


@pytest.mark.parametrize("chain", stack.CHAINS, ids=lambda chain: chain.name)
def test_real_cell_with_widths_reversed_fails(tmp_path, monkeypatch, chain):
    honest = stack.Chain.widths
    monkeypatch.setattr(stack.Chain, "widths", lambda self: honest(self)[::-1])
    failures = verdict(real_gds(tmp_path, chain.cell), chain)
    assert len(failures) == 1 and "reversed chain" in failures[0]


@pytest.mark.parametrize("chain", stack.CHAINS, ids=lambda chain: chain.name)
def test_real_cell_with_inputs_reversed_fails(tmp_path, monkeypatch, chain):
    # The generator's input order feeds the schematic as well, so LVS agrees with the reversed layout.
    monkeypatch.setattr(stack.Chain, "gates", lambda self: list(self.inputs))
    assert circuits.series(chain.cell, chain.kind, "Y", "X")[0].gate == chain.inputs[0]
    path = real_gds(tmp_path, chain.cell)
    rail = check_taper.RAILS[chain.kind]
    assert inputs(path, chain) == list(chain.inputs)
    assert verdict(path, chain) == [
        f"{chain.name}: device {index + 1} from {rail} is driven by pin {drawn}, the table gives input {table}"
        for index, (drawn, table) in enumerate(zip(chain.inputs, reversed(chain.inputs))) if drawn != table]


# TWO CHAINS IN ONE CELL
SPARE = "keel_test_spare"
SPARE_CHAINS = [stack.Chain(SPARE, "nmos", ("A1", "B1", "C1"), w0=1.20, alpha=stack.chain("keel_hv_nand3_1", "nmos").alpha),
                stack.Chain(SPARE, "pmos", ("A2", "B2", "C2"), w0=2.70, alpha=stack.chain("keel_hv_nor3_1", "pmos").alpha)]


def spare_gds(folder):
    """The real NAND3 and NOR3 side by side in one cell, their pins numbered 1 and 2, as the spare cell will hold them."""
    layout = db.Layout()
    top = layout.create_cell(SPARE)
    x = 0
    for number, name in ((1, "keel_hv_nand3_1"), (2, "keel_hv_nor3_1")):
        part = db.Layout()
        part.read(str(real_gds(folder, name)))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        for shape in list(cell.shapes(layout.layer(*layers.METAL1_TEXT)).each()):
            if shape.text.string in ("A", "B", "C", "Y"):
                shape.text = db.Text(f"{shape.text.string}{number}", shape.text.trans)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += db.Region(cell.begin_shapes_rec(layout.layer(*layers.DIGIBND))).bbox().width()
    top.flatten(True)
    path = folder / f"{SPARE}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("reversed_kind", [None, "nmos", "pmos"])
def test_two_chains_of_one_cell_are_read_apart(tmp_path, reversed_kind):
    path = spare_gds(tmp_path)
    if reversed_kind:
        number = 1 if reversed_kind == "nmos" else 2
        relabel(path, {f"A{number}": f"C{number}", f"C{number}": f"A{number}"})
    for chain in SPARE_CHAINS:
        rail = check_taper.RAILS[chain.kind]
        first, last = chain.inputs[0], chain.inputs[-1]
        failures = verdict(path, chain)
        if chain.kind == reversed_kind:
            assert failures == [
                f"{SPARE}.{chain.kind}: device 1 from {rail} is driven by pin {first}, the table gives input {last}",
                f"{SPARE}.{chain.kind}: device 3 from {rail} is driven by pin {last}, the table gives input {first}"]
        else:
            assert failures == []


# THE SPARE CELL
SPARE_CELL = "keel_hv_spare_1"


def spare_table(monkeypatch, changed):
    """The spare cell's chains after one library pick is moved off the other, which its copy follows."""
    table = stack.picks()
    other = next(alpha for key, alpha in table.items() if key[1] != changed[1])
    table[changed] = 0.9 if abs(other - 0.9) > 0.01 else 0.85
    monkeypatch.setattr(stack, "CHAINS", stack.width_table(table))
    return [chain for chain in stack.CHAINS if chain.cell == SPARE_CELL]


def report(chain):
    rail = check_taper.RAILS[chain.kind]
    widths = " ".join(f"{width:.3f}" for width in chain.widths())
    return f"{chain.name}  alpha {chain.alpha}  widths from {rail}: {widths} um  pins {' '.join(chain.gates())}  ok"


@pytest.mark.parametrize("changed", [("keel_hv_nand3_1", "nmos"), ("keel_hv_nor3_1", "pmos")], ids=["nand3", "nor3"])
def test_real_spare_with_unequal_alphas_passes(tmp_path, monkeypatch, capsys, changed):
    monkeypatch.setattr(stack, "UNTAPERED", [])
    chains = spare_table(monkeypatch, changed)
    assert [chain.kind for chain in chains] == ["nmos", "pmos"]
    assert chains[0].alpha != chains[1].alpha
    assert {chain.kind: chain.alpha for chain in chains} == {
        "nmos": stack.chain("keel_hv_nand3_1", "nmos").alpha, "pmos": stack.chain("keel_hv_nor3_1", "pmos").alpha}
    real_gds(tmp_path, SPARE_CELL)
    monkeypatch.setattr(stack, "CHAINS", chains)
    assert check_taper.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [report(chain) for chain in chains] + ["taper: 2 chains ok"]


def test_real_spare_with_its_alphas_swapped_in_the_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stack, "UNTAPERED", [])
    nmos, pmos = spare_table(monkeypatch, ("keel_hv_nand3_1", "nmos"))
    real_gds(tmp_path, SPARE_CELL)
    monkeypatch.setattr(stack, "CHAINS", [dataclasses.replace(nmos, alpha=pmos.alpha), dataclasses.replace(pmos, alpha=nmos.alpha)])
    assert check_taper.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    for drawn, table in ((nmos, pmos), (pmos, nmos)):
        rail = check_taper.RAILS[drawn.kind]
        assert f"{drawn.name}  alpha {table.alpha}  widths from {rail}: " in output
        assert (f"  {drawn.name}: W1 (pin {drawn.inputs[1]}, device 2 from {rail}) is {drawn.widths()[1]:.3f} um, "
                f"the table gives {drawn.w0 * table.alpha:.4f} um ({drawn.w0} x {table.alpha}^1, within 2.5 nm)") in output
    assert output.splitlines()[-1] == "taper: 2 of 2 chains failed"


def test_real_spare_with_its_inputs_swapped_in_the_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stack, "UNTAPERED", [])
    nmos, pmos = spare_table(monkeypatch, ("keel_hv_nand3_1", "nmos"))
    real_gds(tmp_path, SPARE_CELL)
    monkeypatch.setattr(stack, "CHAINS", [dataclasses.replace(nmos, inputs=pmos.inputs), dataclasses.replace(pmos, inputs=nmos.inputs)])
    assert check_taper.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    for drawn, table in ((nmos, pmos), (pmos, nmos)):
        rail = check_taper.RAILS[drawn.kind]
        for index, (pin, wanted) in enumerate(zip(drawn.gates(), table.gates())):
            assert (f"  {drawn.name}: device {index + 1} from {rail} is driven by pin {pin}, "
                    f"the table gives input {wanted}") in output
    assert "W1" not in output


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_real_spare_with_a_chain_missing_from_the_table_fails(tmp_path, monkeypatch, capsys, kind):
    monkeypatch.setattr(stack, "UNTAPERED", [])
    real_gds(tmp_path, SPARE_CELL)
    kept = [chain for chain in stack.CHAINS if chain.cell == SPARE_CELL and chain.kind != kind]
    monkeypatch.setattr(stack, "CHAINS", kept)
    assert check_taper.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == report(kept[0])
    assert lines[1] == f"{SPARE_CELL}.{kind}  not in the table  FAILED"
    assert lines[2].startswith(f"  {SPARE_CELL}.{kind}: series {kind} chain drawn in ")
    assert lines[2].endswith(f"(3 gates from x = {lines[2].split('x = ')[1].split(' ')[0]} um), "
                             f"but the width table has no {SPARE_CELL}.{kind}")
    assert lines[3:] == ["taper: 0 of 1 chains failed, 1 drawn outside the table"]


@pytest.mark.parametrize("listed", [True, False])
def test_garbled_layout_is_reported_once(tmp_path, listed):
    # A cell in the table has its read failure reported by its own chain.
    (tmp_path / f"{CELL}.gds").write_bytes(random.Random(7).randbytes(4096))
    found = check_taper.unlisted(tmp_path, [NAND3] if listed else [])
    if listed:
        assert found == []
    else:
        assert len(found) == 1 and found[0][0] == f"{CELL}  not read  FAILED" and "unreadable" in found[0][1][0]


@pytest.mark.parametrize("table", [[], [NOR3]], ids=["no chain", "other kind"])
def test_chain_of_a_cell_missing_from_the_table_fails(tmp_path, table):
    draw(tmp_path, [1.2, 1.02, 0.865])
    assert check_taper.unlisted(tmp_path, [NAND3]) == []
    found = check_taper.unlisted(tmp_path, table)
    assert [line for line, _ in found] == [f"{CELL}.nmos  not in the table  FAILED"]
    assert found[0][1] == [f"{CELL}.nmos: series nmos chain drawn in {tmp_path / CELL}.gds (3 gates from x = 0.700 um), "
                           f"but the width table has no {CELL}.nmos"]


# FINGERS
def test_chain_in_parallel_fingers_is_refused(tmp_path):
    # The NAND3 chain twice at half width, mirrored about a shared output contact.
    path = draw(tmp_path, [0.6, 0.51, 0.435, 0.435, 0.51, 0.6], between=[2], rail="both", pins=list("CBAABC"))
    with pytest.raises(TaperError, match="2 series nmos chains .* parallel fingers is not read"):
        measure(path, NAND3)


def test_device_in_fingers_is_refused(tmp_path):
    assert verdict(draw(tmp_path, [1.2, 1.2, 1.02, 0.865], pins=list("CCBA")), NAND3) == [
        f"{CELL}.nmos: found 4 devices in series, the table has 3 "
        f"(pin C drives 2 of them, and a device drawn as fingers is not read)"]


# UNTAPERED CHAINS
KEEPER = stack.Chain(CELL, "nmos", ("A", "B"), w0=0.30, alpha=1.0, part="keeper", tapered=False)
DFF = "keel_hv_dff_1"
KEEPERS = [chain for chain in stack.UNTAPERED if chain.cell == DFF]


def test_untapered_chain_passes(tmp_path):
    path = draw(tmp_path, [0.3, 0.3])
    assert measure(path, KEEPER) == [0.3, 0.3]
    assert inputs(path, KEEPER) == ["B", "A"]
    assert verdict(path, KEEPER) == []


@pytest.mark.parametrize("drawn", [[0.35, 0.3], [0.3, 0.35]], ids=["tapered", "reversed"])
def test_untapered_chain_drawn_unequal_fails(tmp_path, drawn):
    failures = verdict(draw(tmp_path, drawn), KEEPER)
    assert failures == [f"{CELL}.keeper.nmos: widths {drawn[0]:.3f} {drawn[1]:.3f} um from VSS where the table "
                        f"holds the chain untapered (0.300 0.300 um)"]


@pytest.mark.parametrize("step, ok", [(0.0, True), (5e-7, True), (2e-6, False), (-2e-6, False)])
def test_untapered_step_limit(step, ok):
    failures = judge(KEEPER, [0.3, 0.3 + step], ["B", "A"])
    assert (failures == []) == ok, failures


def test_untapered_chain_at_another_width_fails(tmp_path):
    failures = verdict(draw(tmp_path, [0.35, 0.35]), KEEPER)
    assert [failure.split()[1] for failure in failures] == ["W0", "W1"]


def test_untapered_inputs_wired_in_reverse_fail(tmp_path):
    path = draw(tmp_path, [0.3, 0.3], pins=["A", "B"])
    assert verdict(path, KEEPER) == [
        f"{CELL}.keeper.nmos: device 1 from VSS is driven by pin A, the table gives input B",
        f"{CELL}.keeper.nmos: device 2 from VSS is driven by pin B, the table gives input A"]


def test_untapered_report_line(tmp_path):
    draw(tmp_path, [0.3, 0.3])
    line, failures = check_taper.check(tmp_path, KEEPER)
    assert failures == [] or all("older than" in failure for failure in failures)
    assert line.startswith(f"{CELL}.keeper.nmos  untapered  widths from VSS: 0.300 0.300 um  pins B A")


def test_net_texts_are_the_kits_text_layer():
    kit = layers.read_lyp(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
    assert layers.mismatches({"TEXT.drawing": stack.NET_TEXT}, kit) == []


def test_keepers_are_in_the_table():
    assert [(chain.part, chain.kind) for chain in KEEPERS] == [
        ("master", "nmos"), ("master", "pmos"), ("slave", "nmos"), ("slave", "pmos")]
    assert all(not chain.tapered and chain.alpha == 1 for chain in KEEPERS)


def test_real_keepers_are_read(tmp_path, monkeypatch, capsys):
    real_gds(tmp_path, DFF)
    monkeypatch.setattr(stack, "CHAINS", [])
    assert check_taper.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{DFF}.master.nmos  untapered  widths from VSS: 0.300 0.300 um  pins mb clkp  ok",
                     f"{DFF}.master.pmos  untapered  widths from VDD: 0.300 0.300 um  pins mb clkn  ok",
                     f"{DFF}.slave.nmos  untapered  widths from VSS: 0.300 0.300 um  pins sb clkn  ok",
                     f"{DFF}.slave.pmos  untapered  widths from VDD: 0.300 0.300 um  pins sb clkp  ok",
                     "taper: 4 chains ok"]


@pytest.mark.parametrize("widths", [[0.35, 0.30], [0.30, 0.35]], ids=["tapered", "reversed"])
@pytest.mark.parametrize("chain", KEEPERS, ids=lambda chain: chain.name)
def test_real_keeper_drawn_unequal_fails(tmp_path, monkeypatch, chain, widths):
    honest = stack.Chain.widths
    monkeypatch.setattr(stack.Chain, "widths", lambda self: widths if self.part == chain.part and self.kind == chain.kind
                        else honest(self))
    path = real_gds(tmp_path, DFF)
    assert measure(path, chain) == widths
    assert verdict(path, chain) == [f"{chain.name}: widths {widths[0]:.3f} {widths[1]:.3f} um from "
                                    f"{check_taper.RAILS[chain.kind]} where the table holds the chain untapered "
                                    f"(0.300 0.300 um)"]


def test_real_keeper_with_its_clock_device_at_the_rail_fails(tmp_path):
    # The generator refuses a swapped stack order (tests/test_dff_layout.py), so the swap is planted in the
    # net texts: the data gate now carries the name clkp and the clock gate mb.
    path = relabel(real_gds(tmp_path, DFF), {"mb": "clkp", "clkp": "mb"}, stack.NET_TEXT)
    chain = next(chain for chain in KEEPERS if chain.name == f"{DFF}.master.nmos")
    assert inputs(path, chain) == ["clkp", "mb"]
    assert verdict(path, chain) == [
        f"{chain.name}: device 1 from VSS is driven by pin clkp, the table gives input mb",
        f"{chain.name}: device 2 from VSS is driven by pin mb, the table gives input clkp"]


def test_real_keeper_missing_from_the_table_fails(tmp_path, monkeypatch, capsys):
    real_gds(tmp_path, DFF)
    monkeypatch.setattr(stack, "CHAINS", [])
    monkeypatch.setattr(stack, "UNTAPERED", [chain for chain in KEEPERS if chain.name != f"{DFF}.slave.nmos"])
    assert check_taper.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert (f"{DFF}.master.nmos: 2 series nmos chains in {tmp_path / DFF}.gds, the table holds one "
            f"(a chain drawn as parallel fingers is not read)") in output
    assert output.splitlines()[-1] == "taper: 1 of 3 chains failed"


@pytest.mark.parametrize("names", [{"sb": None}, {"sb": "mb", "clkn": "clkp"}], ids=["missing", "alike"])
def test_real_keeper_whose_nets_are_not_told_apart_fails(tmp_path, names):
    path = relabel(real_gds(tmp_path, DFF), names, stack.NET_TEXT)
    master, _, slave, _ = KEEPERS
    with pytest.raises(TaperError, match="none of the 2 series nmos chains .* are driven by clkn and sb"):
        measure(path, slave)
    if "clkn" in names:
        with pytest.raises(TaperError, match="2 of the 2 series nmos chains .* are driven by clkp and mb"):
            measure(path, master)
    else:
        assert verdict(path, master) == []


# SOURCES
def test_generator_sources():
    names = {path.relative_to(check_taper.PACKAGE.parent).as_posix() for path in check_taper.generator_sources()}
    assert {"keel/build.py", "keel/cells/__init__.py", "keel/cells/logic.py", "keel/cells/draw.py",
            "keel/stack.py", "keel/template.py", "keel/layers.py", "keel/pdk.py"} <= names
    assert not {"keel/check_taper.py", "keel/liberty.py"} & names


def dated(path, stamp):
    path.touch()
    os.utime(path, ns=(stamp, stamp))
    return path


@pytest.mark.parametrize("newer, ok", [(0, True), (1, False)])
def test_gds_older_than_a_source_fails(tmp_path, newer, ok):
    gds = draw(tmp_path, [1.2, 1.02, 0.865])
    source = dated(tmp_path / "logic.py", gds.stat().st_mtime_ns + newer)
    if ok:
        fresh(gds, [source])
    else:
        with pytest.raises(TaperError, match=r"keel_test_chain\.gds: older than logic\.py, .* \(run make cells\)"):
            fresh(gds, [source])


@pytest.mark.parametrize("newest", ["draw.py", "stack.py"])
def test_newest_source_is_named(tmp_path, newest):
    gds = draw(tmp_path, [1.2, 1.02, 0.865])
    stamp = gds.stat().st_mtime_ns
    sources = [dated(tmp_path / name, stamp + (2 if name == newest else 1)) for name in ("draw.py", "stack.py")]
    with pytest.raises(TaperError, match=f"older than {newest}"):
        fresh(gds, sources)


def test_no_sources_fails(tmp_path):
    with pytest.raises(TaperError, match="no generator sources"):
        fresh(draw(tmp_path, [1.2, 1.02, 0.865]), [])


# COMMAND LINE
def test_main_reports_every_missing_cell(tmp_path, capsys):
    assert check_taper.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    for chain in stack.table():
        head = f"alpha {chain.alpha}" if chain.tapered else "untapered"
        assert f"{chain.name}  {head}  not read  FAILED" in output
        assert f"{chain.cell}.gds: no such file" in output
    assert output.splitlines()[-1] == f"taper: {len(stack.table())} of {len(stack.table())} chains failed"


def test_main_passes_and_fails_per_chain(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stack, "UNTAPERED", [])
    chains = [stack.Chain("keel_test_good", "nmos", ("A", "B", "C"), 1.2, 0.85),
              stack.Chain("keel_test_bad", "nmos", ("A", "B", "C"), 1.2, 0.85)]
    monkeypatch.setattr(stack, "CHAINS", chains)
    draw(tmp_path, [1.2, 1.02, 0.865], cell="keel_test_good")
    draw(tmp_path, [1.2, 1.02, 0.860], cell="keel_test_bad")
    assert check_taper.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "keel_test_good.nmos  alpha 0.85  widths from VSS: 1.200 1.020 0.865 um  pins C B A  ok"
    assert lines[1] == "keel_test_bad.nmos  alpha 0.85  widths from VSS: 1.200 1.020 0.860 um  pins C B A  FAILED"
    assert lines[2].startswith("  keel_test_bad.nmos: W2 (pin A, device 3 from VSS) is 0.860 um")


def test_main_refuses_a_stale_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stack, "CHAINS", [NAND3])
    dated(draw(tmp_path, [1.2, 1.02, 0.865]), 0)
    assert check_taper.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert f"{CELL}.nmos  alpha 0.85  not read  FAILED" in output
    assert f"{CELL}.gds: older than keel/" in output


def test_main_with_an_empty_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stack, "CHAINS", [])
    monkeypatch.setattr(stack, "UNTAPERED", [])
    assert check_taper.main([str(tmp_path)]) == 1
    assert "holds no chains" in capsys.readouterr().out
