import argparse
import ast
import pathlib
import sys

import klayout.db as db

from keel import layers, stack
from keel.template import snap

ROUNDING = 0.0025
SLACK = 1e-6
RAILS = {"nmos": "VSS", "pmos": "VDD"}
WIRING = (layers.GATPOLY, layers.CONT, layers.METAL1)    # conductor, cut, conductor
LABELS = (layers.METAL1_TEXT, stack.NET_TEXT)            # pins, and inner nets that drive a chain
PACKAGE = pathlib.Path(__file__).resolve().parent    # keel/


class TaperError(Exception):
    pass


def expected(chain):
    """W0 alpha^i from the rail, before rounding to the grid.

    Worked out from w0 and alpha rather than through Chain.widths(), so a fault in the list that
    feeds the cell generators cannot pass here as well."""
    return [chain.w0 * chain.alpha ** i for i in range(chain.height)]


def expected_inputs(chain):
    """Input of each device from the rail, taken from the table's inputs rather than Chain.gates()
    for the same reason."""
    return list(reversed(chain.inputs))


# SOURCES

def generator_sources():
    """keel/build.py, which writes the GDS, the generators in keel/cells/ with every keel module they
    import, directly or through others, and keel/alpha.toml, from which keel/stack.py takes each alpha."""
    found, todo = {PACKAGE / "build.py", PACKAGE / "alpha.toml"}, [PACKAGE / "cells" / "__init__.py"]
    while todo:
        path = todo.pop()
        if path in found or not path.is_file():
            continue
        found.add(path)
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
            elif isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            else:
                continue
            for name in names:
                parts = name.split(".")
                if parts[0] == PACKAGE.name:
                    module = PACKAGE.parent.joinpath(*parts)
                    todo += [module.with_suffix(".py"), module / "__init__.py"]
    return sorted(found)


def fresh(path, sources=None):
    """Refuses a GDS older than any source of make cells.

    File times are compared, so a source copied in with an older time (cp -p, tar) goes unnoticed, and
    one dated in the future refuses every GDS until it is touched."""
    sources = generator_sources() if sources is None else sources
    if not sources:
        raise TaperError(f"{path}: no generator sources found to date it against")
    newest = max(sources, key=lambda source: source.stat().st_mtime_ns)
    if newest.stat().st_mtime_ns > path.stat().st_mtime_ns:
        name = newest.relative_to(PACKAGE.parent) if newest.is_relative_to(PACKAGE.parent) else newest.name
        raise TaperError(f"{path}: older than {name}, so it was not drawn from the present sources (run make cells)")


# LAYOUT

def read(path, cell):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TaperError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TaperError(f"{path}: unreadable ({error})") from None
    top = layout.cell(cell)
    if top is None or not top.is_top():
        found = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise TaperError(f"{path}: no top cell {cell} (top cells: {found})")

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    return layout, region


def series_runs(island, gates, contacts):
    """Gates of one Activ island in order of x, split wherever a contact sits between two of them.

    Each run comes with the contacts of its left and right end."""
    gates = sorted(gates, key=lambda gate: gate.bbox().left)
    edges = [island.bbox().left] + [x for gate in gates for x in (gate.bbox().left, gate.bbox().right)] + [island.bbox().right]
    segments = [db.Region() for _ in range(len(gates) + 1)]
    for contact in contacts.each():
        middle = contact.bbox().center().x
        for index in range(len(segments)):
            if edges[2 * index] <= middle <= edges[2 * index + 1]:
                segments[index].insert(contact)

    runs, start = [], 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or not segments[index].is_empty():
            runs.append((gates[start:index], segments[start], segments[index]))
            start = index
    return runs


def drawn_chains(region, kind):
    """Every run of two or more gates in series on the devices of one kind, with its end contacts."""
    activ, nwell = region(layers.ACTIV), region(layers.NWELL)
    activ = (activ & nwell if kind == "pmos" else activ - nwell).merged()
    gates = region(layers.GATPOLY) & activ
    contacts = region(layers.CONT) & activ
    chains = []
    for island in activ.each():
        inside = db.Region(island)
        for run in series_runs(island, list((gates & inside).each()), contacts & inside):
            if len(run[0]) >= 2:
                chains.append(run)
    return chains


def listed(chain, table=None):
    """The table's chains of the chain's cell and kind, the chain itself among them."""
    table = stack.table() if table is None else table
    found = [one for one in table if (one.cell, one.kind) == (chain.cell, chain.kind)]
    if not any(one.part == chain.part for one in found):
        found.append(chain)
    return found


def series_gates(path, chain, table=None):
    """The file's layout, its layer reader and the chain's gates from the rail to the output.

    Where the table holds several chains of one kind in the cell, each is told apart by the names on
    its gates' nets."""
    if chain.kind not in RAILS:
        raise TaperError(f"{chain.name}: unknown device kind {chain.kind!r}")
    layout, region = read(path, chain.cell)
    rail = RAILS[chain.kind]
    chains = drawn_chains(region, chain.kind)
    if not chains:
        raise TaperError(f"{chain.name}: no chain found in {path}")
    count = len(listed(chain, table))
    if len(chains) != count:
        holds = "one" if count == 1 else str(count)
        raise TaperError(f"{chain.name}: {len(chains)} series {chain.kind} chains in {path}, the table holds {holds} "
                         f"(a chain drawn as parallel fingers is not read)")
    if count > 1:
        wanted = set(chain.inputs)

        def driven(run):
            names = driving(layout, region, chain.cell, run[0])
            return all(len(found) == 1 for found in names) and set().union(*names) == wanted

        chains = [run for run in chains if driven(run)]
        if len(chains) != 1:
            raise TaperError(f"{chain.name}: {len(chains) or 'none'} of the {count} series {chain.kind} chains "
                             f"in {path} are driven by {' and '.join(sorted(wanted))}")
    run, left, right = chains[0]

    # RAIL END
    boundary = region(layers.DIGIBND).bbox()
    if boundary.empty():
        raise TaperError(f"{chain.name}: no DigiBnd in {path}, so the {rail} rail cannot be found")
    y = boundary.bottom if chain.kind == "nmos" else boundary.top
    rail_metal = region(layers.METAL1).interacting(db.Region(db.Box(boundary.left, y - 1, boundary.right, y + 1)))
    on_rail = [not ends.is_empty() and not rail_metal.interacting(ends).is_empty() for ends in (left, right)]
    if on_rail[0] == on_rail[1]:
        which = "both ends" if on_rail[0] else "neither end"
        raise TaperError(f"{chain.name}: cannot tell the rail end, Metal1 of {which} reaches {rail}")
    return layout, region, run[::-1] if on_rail[1] else run


def measure(path, chain):
    """Drawn widths of the chain's devices in um, from the rail to the output."""
    layout, _, run = series_gates(path, chain)
    widths = []
    for gate in run:
        if not gate.is_box():
            raise TaperError(f"{chain.name}: the gate at x = {gate.bbox().center().x * layout.dbu:.3f} um is not a rectangle")
        widths.append(round(gate.bbox().height() * layout.dbu, 6))
    return widths


def connected(seed, wiring):
    """Shapes of each wiring layer joined to the seed, which lies on the first layer."""
    found = [wiring[0].interacting(seed)] + [db.Region() for _ in wiring[1:]]
    while True:
        sizes = [part.count() for part in found]
        for index, layer in enumerate(wiring):
            reach = db.Region()
            for near in found[max(index - 1, 0):index + 2]:
                reach += near
            found[index] = layer.interacting(reach)
        if [part.count() for part in found] == sizes:
            return found


def driving(layout, region, cell, gates):
    """Names on each gate's net, traced through GatPoly, Cont and Metal1 to the texts over its Metal1."""
    wiring = [region(pair) for pair in WIRING]
    texts = db.Texts()
    for pair in LABELS:
        texts += db.Texts(layout.cell(cell).begin_shapes_rec(layout.layer(*pair)))
    return [{text.string for text in texts.interacting(connected(db.Region(gate), wiring)[-1]).each()} for gate in gates]


def inputs(path, chain):
    """Pin or inner net that drives each of the chain's gates, from the rail to the output."""
    layout, region, run = series_gates(path, chain)
    rail = RAILS[chain.kind]
    pins = []
    for index, (gate, names) in enumerate(zip(run, driving(layout, region, chain.cell, run))):
        where = f"{chain.name}: device {index + 1} from {rail} (gate at x = {gate.bbox().center().x * layout.dbu:.3f} um)"
        if not names:
            raise TaperError(f"{where} reaches no pin label on Metal1 in {path}")
        if len(names) > 1:
            raise TaperError(f"{where} reaches the pins {' and '.join(sorted(names))} in {path}")
        pins.append(next(iter(names)))
    return pins


# JUDGEMENT

def judge(chain, widths, pins):
    """Failures of the measured widths and driving pins against the table, as sentences."""
    rail = RAILS.get(chain.kind, chain.kind)
    ideal = expected(chain)
    table = " ".join(f"{snap(value):.3f}" for value in ideal)
    drawn = " ".join(f"{value:.3f}" for value in widths)
    if chain.height < 2:
        return [f"{chain.name}: the table gives {chain.height} device(s), a chain needs two or more"]
    if len(widths) != len(pins):
        return [f"{chain.name}: {len(widths)} widths but {len(pins)} pins read"]
    if len(widths) != chain.height:
        repeated = [f"pin {pin} drives {pins.count(pin)} of them" for pin in sorted(set(pins)) if pins.count(pin) > 1]
        fingers = f" ({', '.join(repeated)}, and a device drawn as fingers is not read)" if repeated else ""
        return [f"{chain.name}: found {len(widths)} devices in series, the table has {chain.height}{fingers}"]

    # INPUT ORDER
    failures = []
    for index, (pin, wanted) in enumerate(zip(pins, expected_inputs(chain))):
        if pin != wanted:
            failures.append(f"{chain.name}: device {index + 1} from {rail} is driven by pin {pin}, "
                            f"the table gives input {wanted}")

    # WIDTHS
    tapers = len({snap(value) for value in ideal}) > 1
    steps = list(zip(widths, widths[1:]))
    if not chain.tapered and any(abs(outer - inner) > SLACK for inner, outer in steps):
        return failures + [f"{chain.name}: widths {drawn} um from {rail} where the table holds the chain "
                           f"untapered ({table} um)"]
    if tapers and all(outer > inner + SLACK for inner, outer in steps):
        return failures + [f"{chain.name}: reversed chain, widths rise from {rail} ({drawn} um) where the table falls ({table} um)"]
    if tapers and all(abs(outer - inner) <= SLACK for inner, outer in steps):
        return failures + [f"{chain.name}: equal widths ({drawn} um) where the table tapers ({table} um)"]
    for index, (width, value) in enumerate(zip(widths, ideal)):
        if not abs(width - value) <= ROUNDING + SLACK:
            failures.append(f"{chain.name}: W{index} (pin {pins[index]}, device {index + 1} from {rail}) "
                            f"is {width:.3f} um, the table gives {value:.4f} um "
                            f"({chain.w0} x {chain.alpha}^{index}, within {ROUNDING * 1000} nm)")
    for index, (inner, outer) in enumerate(steps):
        if outer > inner + SLACK:
            failures.append(f"{chain.name}: W{index + 1} ({outer:.3f} um) is wider than W{index} ({inner:.3f} um) "
                            f"next to it towards {rail}")
    return failures


def check(folder, chain):
    """Report line and failures of one chain. Every error counts as a failure."""
    rail = RAILS.get(chain.kind, chain.kind)
    head = f"{chain.name}  alpha {chain.alpha}" if chain.tapered else f"{chain.name}  untapered"
    path = pathlib.Path(folder) / f"{chain.cell}.gds"
    try:
        widths = measure(path, chain)
        pins = inputs(path, chain)
        fresh(path)
        failures = judge(chain, widths, pins)
    except TaperError as error:
        return f"{head}  not read  FAILED", [str(error)]
    except Exception as error:
        return f"{head}  not read  FAILED", [f"{chain.name}: {type(error).__name__}: {error}"]
    drawn = " ".join(f"{value:.3f}" for value in widths)
    return (f"{head}  widths from {rail}: {drawn} um  pins {' '.join(pins)}  {'FAILED' if failures else 'ok'}",
            failures)


def unlisted(folder, chains):
    """Report line and failures of each series chain drawn in the folder's layouts with no entry in the table.

    The check reads only the chains that the table names, so a chain drawn from widths of its own, or
    one whose entry was lost after its layout was drawn, would otherwise pass unread."""
    found = []
    for path in sorted(pathlib.Path(folder).glob("*.gds")):
        cell = path.stem
        kinds = [kind for kind in RAILS if not any(chain.cell == cell and chain.kind == kind for chain in chains)]
        if not kinds:
            continue
        try:
            layout, region = read(path, cell)
            runs = {kind: drawn_chains(region, kind) for kind in kinds}
        except TaperError as error:
            # A cell in the table has its read failure reported by its own chains.
            if not any(chain.cell == cell for chain in chains):
                found.append((f"{cell}  not read  FAILED", [str(error)]))
            continue
        for kind, drawn in runs.items():
            if drawn:
                places = ", ".join(f"{len(run)} gates from x = {run[0].bbox().left * layout.dbu:.3f} um"
                                   for run, _, _ in drawn)
                found.append((f"{cell}.{kind}  not in the table  FAILED",
                              [f"{cell}.{kind}: series {kind} chain drawn in {path} ({places}), "
                               f"but the width table has no {cell}.{kind}"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m keel.check_taper",
                                     description="Check the drawn widths and input order of every chain "
                                                 "of the width table, tapered or not.")
    parser.add_argument("gds", type=pathlib.Path, help="folder of CELL.gds files")
    options = parser.parse_args(argv)
    table = stack.table()
    if not table:
        print("the width table holds no chains, so there is nothing to check")
        return 1

    failed = 0
    for chain in table:
        line, failures = check(options.gds, chain)
        print(line)
        for failure in failures:
            print(f"  {failure}")
        failed += bool(failures)

    # CHAINS OUTSIDE THE TABLE
    extra = unlisted(options.gds, table)
    for line, failures in extra:
        print(line)
        for failure in failures:
            print(f"  {failure}")
    if not failed and not extra:
        print(f"taper: {len(table)} chains ok")
        return 0
    outside = f", {len(extra)} drawn outside the table" if extra else ""
    print(f"taper: {failed} of {len(table)} chains failed{outside}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
