import json
import math
import os
import pathlib
import re

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = pathlib.Path(__file__).resolve().parents[2]
RESULTS = "taper_results.rst"
DIGITS = 4          # simulated figures
AREA_DIGITS = 5     # drawn areas
RATIO_DIGITS = 3    # figures in % of alpha = 1
CORNER_ORDER = ("tt", "ss", "ff")
EDGES = {"fall": ("NMOS", "output fall"), "rise": ("PMOS", "output rise")}
DIGEST = re.compile(r"^[0-9a-f]{64}$")

# FORMAT OF figures.json
TOP = {"command": str, "digest": str, "alphas": list, "stacks": dict, "load": str, "rows": list, "areas": dict}
TEXT = ("stack", "cell", "corner", "pin", "chain_edge")
POSITIVE = ("alpha", "slew_ns", "delay_chain_ns", "delay_other_ns", "transition_chain_ns", "fall_time_ns")
NON_NEGATIVE = ("short_circuit_fj",)
SIGNED = ("short_circuit_stepped_fj",)
AREAS = ("chain_activ_um2", "cell_um2")
JSON_KINDS = {dict: "an object", list: "a list", str: "a string", bool: "a boolean", type(None): "null"}

# Figures of one input position, tabulated and plotted as the worst over the pins
PER_PIN = (
    ("delay_chain_ns", "chain edge delay, worst (ns)"),
    ("delay_other_ns", "other edge delay, worst (ns)"),
    ("transition_chain_ns", "chain edge transition, worst (ns)"),
    ("fall_time_ns", "output fall, worst (ns)"),
    ("short_circuit_fj", "short-circuit energy, worst (fJ)"),
    ("short_circuit_stepped_fj", "stepped short-circuit energy, worst (fJ)"),
)

# PAPER'S FIGURES
# Section VI, Tables I to III of the tapering paper, in % of the untapered chain, copied as printed.
PAPER_TITLE = "Channel Width Tapering of Serially Connected MOSFET's with Emphasis on Power Dissipation"
PAPER_ALPHAS = (1.0, 0.9, 0.7)
PAPER_TABLES = (
    ("I", "propagation delay",
     ((1, "0.87", (100, 93, 116)), (2, "1.2", (100, 107, 145)), (3, "5.0", (100, 113, 221)))),
    ("II", "short-circuit power dissipation",
     ((1, "0.87", (100, 74, 59)), (2, "1.2", (100, 85, 86)), (3, "5.0", (100, 103, 122)))),
    ("III", "average power dissipation",
     ((1, "0.87", (100, 84, 67)), (2, "1.2", (100, 87, 65)), (3, "5.0", (100, 88, 79)))),
)


# READING

def fail(source, field, problem):
    raise ValueError(f"{source}: {field}: {problem}")


def number(source, field, value, positive=False, non_negative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(source, field, f"{value!r} is not a number")
    if not math.isfinite(value):
        fail(source, field, f"{value} is not finite")
    if positive and value <= 0:
        fail(source, field, f"{value} is not positive")
    if non_negative and value < 0:
        fail(source, field, f"{value} is negative")
    return float(value)


def string(source, field, value):
    if not isinstance(value, str) or not value.strip():
        fail(source, field, f"{value!r} is not a non-empty string")
    return value


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg} at line {error.lineno} column {error.colno})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from None


def read(path):
    """Loads build/taper/figures.json and returns it checked (see check)."""
    return check(load(path), path)


def check(data, source="figures"):
    """The figures with every number as a float, after every field has been checked.

    Fails with a ValueError naming the source and the field."""
    if not isinstance(data, dict):
        fail(source, "top level", "not an object")
    for key, kind in TOP.items():
        if key not in data:
            fail(source, key, "missing")
        if not isinstance(data[key], kind):
            fail(source, key, f"is {JSON_KINDS.get(type(data[key]), 'a number')}, not {JSON_KINDS[kind]}")
    figures = {key: data[key] for key in TOP}
    for key in ("command", "load"):
        string(source, key, data[key])
    if not DIGEST.match(data["digest"]):
        fail(source, "digest", f"{data['digest']!r} is not a sha256 hex digest")

    # ALPHAS AND STACKS
    if not data["alphas"]:
        fail(source, "alphas", "empty")
    alphas = [number(source, f"alphas[{index}]", alpha, positive=True) for index, alpha in enumerate(data["alphas"])]
    for index, alpha in enumerate(alphas):
        if alpha > 1:
            fail(source, f"alphas[{index}]", f"{alpha} is over 1")
        if alpha in alphas[:index]:
            fail(source, f"alphas[{index}]", f"{alpha} is listed twice")
    figures["alphas"] = alphas
    if not data["stacks"]:
        fail(source, "stacks", "empty")
    for name, cell in data["stacks"].items():
        string(source, f"stacks.{name}", cell)

    # AREAS
    areas = {}
    for cell, entry in data["areas"].items():
        if not isinstance(entry, dict):
            fail(source, f"areas.{cell}", "not an object")
        for key in AREAS:
            if key not in entry:
                fail(source, f"areas.{cell}.{key}", "missing")
            number(source, f"areas.{cell}.{key}", entry[key], positive=True)
        areas[cell] = {key: float(entry[key]) for key in AREAS}
    figures["areas"] = areas

    # ROWS
    if not data["rows"]:
        fail(source, "rows", "empty")
    rows, seen = [], set()
    for index, row in enumerate(data["rows"]):
        where = f"rows[{index}]"
        if not isinstance(row, dict):
            fail(source, where, "not an object")
        for key in TEXT + POSITIVE + NON_NEGATIVE + SIGNED:
            if key not in row:
                fail(source, f"{where}.{key}", "missing")
        checked = {key: string(source, f"{where}.{key}", row[key]) for key in TEXT}
        for key in POSITIVE + NON_NEGATIVE + SIGNED:
            checked[key] = number(source, f"{where}.{key}", row[key], positive=key in POSITIVE,
                                  non_negative=key in NON_NEGATIVE)
        if checked["stack"] not in data["stacks"]:
            fail(source, f"{where}.stack", f"{checked['stack']!r} is not one of stacks")
        if checked["alpha"] not in alphas:
            fail(source, f"{where}.alpha", f"{checked['alpha']} is not one of alphas")
        if checked["chain_edge"] not in EDGES:
            fail(source, f"{where}.chain_edge", f"{checked['chain_edge']!r} is neither fall nor rise")
        if checked["cell"] not in areas:
            fail(source, f"{where}.cell", f"{checked['cell']} has no entry in areas")
        key = (checked["stack"], checked["alpha"], checked["corner"], checked["slew_ns"], checked["pin"])
        if key in seen:
            fail(source, where, f"a second row for {describe(key[:4])}, pin {key[4]}")
        seen.add(key)
        rows.append(checked)
    figures["rows"] = rows

    for stack in data["stacks"]:
        check_stack(source, stack, [row for row in rows if row["stack"] == stack])
    return figures


def check_stack(source, stack, rows):
    """One chain edge and one cell per alpha, the reference present, and the same corners, slews and pins throughout."""
    if not rows:
        fail(source, "rows", f"none for stack {stack}")
    edges = {row["chain_edge"] for row in rows}
    if len(edges) > 1:
        fail(source, "rows", f"stack {stack} has chain_edge {' and '.join(sorted(edges))}")
    cells = {}
    for row in rows:
        if cells.setdefault(row["alpha"], row["cell"]) != row["cell"]:
            fail(source, "rows",
                 f"stack {stack} at alpha {row['alpha']:g} has cells {cells[row['alpha']]} and {row['cell']}")
    if 1.0 not in cells:
        fail(source, "rows", f"no alpha = 1 row for stack {stack}, so there is no reference")

    groups = grouped(rows)
    conditions = {key[2:] for key in groups}
    for alpha in cells:
        for corner, slew in sorted(conditions):
            if (stack, alpha, corner, slew) not in groups:
                fail(source, "rows", f"no row for {describe((stack, alpha, corner, slew))}")
    pins = {row["pin"] for row in rows}
    for key, members in groups.items():
        missing = pins - {row["pin"] for row in members}
        if missing:
            fail(source, "rows", f"{describe(key)} has no row for pin {', '.join(sorted(missing))}")


def describe(key):
    stack, alpha, corner, slew = key
    return f"stack {stack}, alpha {alpha:g}, corner {corner}, slew {slew:g} ns"


def grouped(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["stack"], row["alpha"], row["corner"], row["slew_ns"]), []).append(row)
    return groups


# PICKS

def worst(rows, field):
    """Largest figure over the pins and its pin. Equal figures go to the first pin by name, so that the
    pick does not depend on the order of the rows."""
    if not rows:
        raise ValueError(f"no rows to take the worst {field} of")
    row = max(sorted(rows, key=lambda row: row["pin"]), key=lambda row: row[field])
    return row[field], row["pin"]


def spread(rows):
    """Largest less least chain edge delay over the pins of one stack, alpha, corner and slew, and the
    slowest pin (ties as in worst)."""
    groups = grouped(rows)
    if len(groups) != 1:
        raise ValueError(f"spread needs the rows of one stack, alpha, corner and slew, not {len(groups)} groups")
    largest, pin = worst(rows, "delay_chain_ns")
    return largest - min(row["delay_chain_ns"] for row in rows), pin


# FORMATTING

def fixed(value, digits=DIGITS):
    """value to the given number of significant digits, trailing zeros kept and no exponent."""
    if value == 0:
        return "0"
    exponent = int(f"{value:.{digits - 1}e}".split("e")[1])
    places = digits - 1 - exponent
    if places <= 0:
        return f"{round(value, places):.0f}"
    return f"{value:.{places}f}"


def alpha_text(alpha):
    return f"{alpha:.2f}" if round(alpha, 2) == alpha else f"{alpha:g}"


def percent(value, reference):
    if reference is None or value is None:
        return "not run"
    if reference <= 0:
        return "none"
    return f"{fixed(100 * value / reference, RATIO_DIGITS)} %"


def list_table(title, header, body):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(title, mark):
    return [title, mark * len(title), ""]


def shown(path):
    """The input as the report names it: relative to the project, or by file name alone when outside it."""
    path = pathlib.Path(os.path.abspath(path))
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name


# TABLES

def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def conditions(rows):
    """(corner, slew) pairs in report order."""
    return sorted({(row["corner"], row["slew_ns"]) for row in rows}, key=lambda pair: (corner_key(pair[0]), pair[1]))


def summary(figures):
    """Per stack, corner, slew and alpha: the worst of each figure over the pins, the slowest pin,
    the spread and the cell's areas."""
    table = {}
    for key, rows in grouped(figures["rows"]).items():
        entry = {field: worst(rows, field)[0] for field, _ in PER_PIN}
        entry["spread_ns"], entry["pin"] = spread(rows)
        entry.update(figures["areas"][rows[0]["cell"]])
        entry["cell"] = rows[0]["cell"]
        table[key] = entry
    return table


def stack_tables(figures, table):
    lines = []
    for stack in sorted(figures["stacks"]):
        rows = [row for row in figures["rows"] if row["stack"] == stack]
        device, edge = EDGES[rows[0]["chain_edge"]]
        alphas = sorted({row["alpha"] for row in rows}, reverse=True)
        lines += heading(f"{stack} ({figures['stacks'][stack]})", "-")
        lines += [f"The {device} chain drives the {edge}.", ""]
        for corner, slew in conditions(rows):
            body = []
            for alpha in alphas:
                entry = table[(stack, alpha, corner, slew)]
                body.append([alpha_text(alpha), fixed(entry["delay_chain_ns"]), entry["pin"], fixed(entry["spread_ns"]),
                             fixed(entry["delay_other_ns"]), fixed(entry["transition_chain_ns"]),
                             fixed(entry["fall_time_ns"]), fixed(entry["short_circuit_fj"]),
                             fixed(entry["short_circuit_stepped_fj"]),
                             fixed(entry["chain_activ_um2"], AREA_DIGITS), fixed(entry["cell_um2"], AREA_DIGITS)])
            header = ["alpha", PER_PIN[0][1], "slowest pin", "spread (ns)"] + [label for _, label in PER_PIN[1:]]
            lines += list_table(f"{stack} at {corner}, input slew {slew:g} ns",
                                header + ["chain Activ (um2)", "cell (um2)"], body)
    return lines


def slowest_tables(figures, table):
    lines = heading("Slowest input position", "-")
    lines += ["The slowest pin is the input whose switching gives the largest delay of the chain's edge. "
              "Equal delays go to the first pin by name.", ""]
    for stack in sorted(figures["stacks"]):
        rows = [row for row in figures["rows"] if row["stack"] == stack]
        pairs = conditions(rows)
        body = [[alpha_text(alpha)] + [table[(stack, alpha, corner, slew)]["pin"] for corner, slew in pairs]
                for alpha in sorted({row["alpha"] for row in rows}, reverse=True)]
        header = ["alpha"] + [f"{corner}, {slew:g} ns" for corner, slew in pairs]
        lines += list_table(f"{stack}, slowest pin", header, body)
    return lines


def paper_tables(figures, table):
    lines = heading("The paper's figures", "-")
    lines += [
        "For context only: the paper's chains, process and loads differ.",
        "",
        f"Section VI of *{PAPER_TITLE}* (B. S. Cherkauer and E. G. Friedman) gives, in its Tables I to III, the 50 % "
        "delay, the short-circuit power and the average total power of a seven-input Domino NAND chain against alpha, "
        "in % of the untapered chain, for three load categories set by C_L/C_0. The numbers below are copied from "
        "those tables. Beside them we give our worst chain edge delay and short-circuit energy at the same alphas, "
        "each in % of the alpha = 1 figure of the same stack, corner and slew. Our bench runs at the rated load "
        "alone, so no load category is claimed for it. \"not run\" marks an alpha that the study did not measure "
        "and \"none\" a reference energy that is not positive.",
        "",
    ]
    alpha_header = [f"alpha = {alpha:.1f}" for alpha in PAPER_ALPHAS]
    ours = {"I": ("delay_chain_ns", "chain edge delay"), "II": ("short_circuit_fj", "short-circuit energy")}
    for table_number, name, categories in PAPER_TABLES:
        body = [[str(category), ratio] + [f"{value} %" for value in values] for category, ratio, values in categories]
        lines += list_table(f"The paper's Table {table_number}, {name}", ["category", "C_L/C_0"] + alpha_header, body)
        if table_number not in ours:
            lines += ["Our bench does not measure the total power, so there is nothing of ours to set beside "
                      "Table III.", ""]
            continue
        field, label = ours[table_number]
        body = []
        for stack in sorted(figures["stacks"]):
            for corner, slew in conditions([row for row in figures["rows"] if row["stack"] == stack]):
                reference = table[(stack, 1.0, corner, slew)][field]
                cells = []
                for alpha in PAPER_ALPHAS:
                    entry = table.get((stack, alpha, corner, slew))
                    cells.append(percent(entry[field] if entry else None, reference))
                body.append([stack, corner, f"{slew:g}"] + cells)
        lines += list_table(f"Ours beside Table {table_number}, {label}",
                            ["stack", "corner", "slew (ns)"] + alpha_header, body)
    return lines


def results(figures, source, extra=(), listed=None):
    """The report's text. listed, where given, holds the (stack, alpha) pairs that the figure tables list."""
    rows = figures["rows"]
    if listed is not None:
        figures = {**figures, "rows": [row for row in rows if (row["stack"], row["alpha"]) in listed]}
    table = summary(figures)
    corners = sorted({row["corner"] for row in rows}, key=corner_key)
    slews = sorted({row["slew_ns"] for row in rows})
    lines = [
        f".. Generated by keel/taper/report.py (make study) from {source}, written by ``{figures['command']}`` "
        f"from inputs of sha256 {figures['digest']}.",
        "",
    ]
    lines += heading("Taper study results", "=")
    lines += [
        "Every variant of each stack, the untapered reference (alpha = 1) included, is simulated on its extracted "
        "netlist by the gate bench, which switches one input at a time. The output drives " + figures["load"] + ". "
        "The inputs are driven with slews of " + " and ".join(f"{slew:g} ns" for slew in slews) + " at the "
        + " and ".join(corners) + " corners.",
        "",
    ]
    body = []
    for stack in sorted(figures["stacks"]):
        edge = next(row["chain_edge"] for row in rows if row["stack"] == stack)
        device, driven = EDGES[edge]
        body.append([stack, figures["stacks"][stack], device, driven])
    lines += list_table("", ["stack", "reference cell", "series chain", "edge the chain drives"], body)
    lines += [
        "Delays are taken from 50 % of the input to 50 % of the output. The transition of the chain's edge runs "
        "from 90 % to 10 % on a fall and from 10 % to 90 % on a rise. The output fall is the 90 % to 10 % fall of "
        "every variant, which for nor3 is driven by the parallel NMOS devices. Each figure is the worst (largest) over "
        "the input pins, and the spread is the largest less the least delay of the chain's edge over the pins. The "
        "chain Activ area is the drawn Activ of the series chain and the cell area its footprint.",
        "",
        "The short-circuit energy is taken in the first load inverter over the window of the chain's edge. It is VDD "
        "times the integral of the smaller of that inverter's NMOS and PMOS source currents, each counted positive "
        "from VDD towards VSS and clipped at zero, so it is the through current alone and is never negative. The "
        "stepped short-circuit energy is kept as a second method. It is VDD times the charge through the source of "
        "the device that turns off, less the same charge with the inverter's input stepped in 1 ps. A step leaves "
        "no time for through current, so the difference is the through charge as long as the device's own terminal "
        "charge is the same in both runs, which fails at light loads, where it goes negative.",
        "",
        *([] if listed is None else [
            "The figure tables below list the first pass's alphas and each stack's pick. The score section lists "
            "every alpha that the search measured, and figures.json holds all their figures.", ""]),
        "Each figure of each stack is also plotted against alpha, a line for every corner and slew, in PNG files "
        "written next to the built copy of this file (taper_nand3_delay_chain.png and so on). They are not "
        "committed. keel/taper/plots.py draws the output on the chain's edge at every alpha, input A, beside them "
        "(edge_nand3_tt_20ps.png and so on).",
        "",
    ]
    lines += stack_tables(figures, table)
    lines += slowest_tables(figures, table)
    lines += paper_tables(figures, table)
    lines += list(extra)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# PLOTS

def plots(figures, folder):
    table = summary(figures)
    written = []
    for stack in sorted(figures["stacks"]):
        rows = [row for row in figures["rows"] if row["stack"] == stack]
        alphas = sorted({row["alpha"] for row in rows}, reverse=True)
        for field, label in PER_PIN + (("spread_ns", "spread of the chain edge delay (ns)"),):
            figure = Figure(figsize=(7, 4))
            FigureCanvasAgg(figure)
            axes = figure.add_subplot()
            for corner, slew in conditions(rows):
                axes.plot(alphas, [table[(stack, alpha, corner, slew)][field] for alpha in alphas], marker="o",
                          label=f"{corner}, {slew:g} ns")
            axes.set_xlabel("alpha")
            axes.set_ylabel(label)
            axes.set_title(f"{stack} ({figures['stacks'][stack]})")
            axes.grid(True, alpha=0.3)
            axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1))
            figure.tight_layout()
            path = folder / f"taper_{stack}_{field.rsplit('_', 1)[0]}.png"
            figure.savefig(path, dpi=100)
            written.append(path)
    return written


def write(figures, folder, source=None, extra=(), listed=None):
    """Writes taper_results.rst and the plots into folder and returns the paths written.

    figures is the path of figures.json or its content. The report names its input by source, or by
    the path given, or else by folder/figures.json, where the study writes it. extra holds rst lines
    for the end of the report (the score and pick)."""
    folder = pathlib.Path(folder)
    if isinstance(figures, dict):
        source = source or shown(folder / "figures.json")
        figures = check(figures, source)
    else:
        source = source or shown(figures)
        figures = read(figures)
    content = results(figures, source, extra, listed)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / RESULTS
    path.write_text(content)
    return [path] + plots(figures, folder)
