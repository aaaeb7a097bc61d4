import math
import pathlib

from liberty.parser import parse_liberty
from liberty.types import Attribute, Define, EscapedString, Group, WithUnit

from keel.characterise.grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_TYPES = ("combinational", "rising_edge")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")
CHAINS = ("nmos", "pmos")
DIGITS = 6

# Liberty wants a number for the process. It is 1 at every corner, as in the kit's own Liberty files,
# and the corner is named by the library and its operating conditions.
PROCESS = 1.0


# NUMBERS

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not a finite number")
    return float(value)


def text(value):
    return f"{value:.{DIGITS}g}"


def percent(share):
    value = round(share * 100, 6)
    return int(value) if value.is_integer() else value


def rounded(value):
    return float(text(value))


def row(values):
    return EscapedString(", ".join(text(value) for value in values))


def field(record, key, where):
    if not isinstance(record, dict) or record.get(key) is None:
        raise ValueError(f"{where}: no {key}")
    return record[key]


def index(results, key):
    values = field(results, key, "library")
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"{key}: empty index")
    values = [number(value, key) for value in values]
    if values[0] <= 0:
        raise ValueError(f"{key}: {values[0]} is not positive")
    for before, after in zip(values, values[1:]):
        if after <= before:
            raise ValueError(f"{key}: not strictly ascending ({before} then {after})")
    return values


def grid(values, rows, columns, where):
    if not isinstance(values, (list, tuple)) or any(not isinstance(line, (list, tuple)) for line in values):
        raise ValueError(f"{where}: not a table of rows")
    widths = sorted({len(line) for line in values})
    if len(values) != rows or widths != [columns]:
        shape = f"{len(values)}x{'/'.join(map(str, widths)) or 0}"
        raise ValueError(f"{where}: table is {shape}, expected {rows}x{columns} (slews x loads)")
    return [[number(value, where) for value in line] for line in values]


# GROUPS

def lookup(name, template, slews, loads, values):
    return Group(name, [template], attributes=[
        Attribute("index_1", [row(slews)]),
        Attribute("index_2", [row(loads)]),
        Attribute("values", [row(line) for line in values]),
    ])


def vector(name, template, axis, values):
    """A table of one index."""
    return Group(name, [template], attributes=[Attribute("index_1", [row(axis)]), Attribute("values", [row(values)])])


def line(values, length, where):
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ValueError(f"{where}: expected {length} values")
    return [number(value, where) for value in values]


def pg_pins():
    return [
        Group("pg_pin", ["VDD"], [Attribute("pg_type", "primary_power"), Attribute("voltage_name", "VDD")]),
        Group("pg_pin", ["VSS"], [Attribute("pg_type", "primary_ground"), Attribute("voltage_name", "VSS")]),
    ]


def rails():
    return [Attribute("related_power_pin", "VDD"), Attribute("related_ground_pin", "VSS")]


def input_pin(name, pin, record, slews, groups=()):
    where = f"{name} pin {pin}"
    rise = number(field(record, "rise_capacitance", where), f"{where} rise_capacitance")
    fall = number(field(record, "fall_capacitance", where), f"{where} fall_capacitance")
    for value in (rise, fall):
        if value <= 0:
            raise ValueError(f"{where}: capacitance {value} is not positive")
    return Group("pin", [pin], [
        Attribute("direction", "input"),
        *([Attribute("clock", "true")] if record.get("clock") else []),
        Attribute("capacitance", rounded((rise + fall) / 2)),
        Attribute("rise_capacitance", rounded(rise)),
        Attribute("fall_capacitance", rounded(fall)),
        Attribute("max_transition", rounded(slews[-1])),
        *rails(),
    ], list(groups))


def output_capacitances(name, record, outputs):
    """Own capacitance (pF) of each output that the results give one, as for a cell with no input."""
    found = record.get("output_capacitance", {})
    if not isinstance(found, dict):
        raise ValueError(f"{name}: output_capacitance is not a table of pins")
    held = {}
    for pin, value in found.items():
        if pin not in outputs:
            raise ValueError(f"{name}: output_capacitance of {pin}, which is not an output")
        value = number(value, f"{name} pin {pin} capacitance")
        if value <= 0:
            raise ValueError(f"{name} pin {pin}: capacitance {value} is not positive")
        held[pin] = rounded(value)
    return held


def arc_groups(name, arc, slews, loads, templates):
    where = f"{name} arc {arc.get('related')} -> {arc.get('output')}"
    sense = field(arc, "sense", where)
    if sense not in SENSES:
        raise ValueError(f"{where}: timing sense {sense!r} is not one of {', '.join(SENSES)}")
    kind = arc.get("type", "combinational")
    if kind not in ARC_TYPES:
        raise ValueError(f"{where}: timing type {kind!r} is not one of {', '.join(ARC_TYPES)}")
    related = EscapedString(arc["related"])
    timing = Group("timing", [], [
        Attribute("related_pin", related),
        Attribute("timing_sense", sense),
        Attribute("timing_type", kind),
    ], [lookup(table, templates["delay"], slews, loads,
               grid(field(arc, table, where), len(slews), len(loads), f"{where} {table}")) for table in DELAYS])
    power = Group("internal_power", [], [Attribute("related_pin", related)], [
        lookup(table, templates["power"], slews, loads,
               grid(field(arc, table, where), len(slews), len(loads), f"{where} {table}")) for table in POWERS])
    return timing, power


def constraint_index(record):
    """The slews (ns) of a flop's constraint tables, by which both their indices run."""
    name = field(record, "name", "cell")
    key = f"{name} constraint_slews_ns"
    return index({key: field(record, "constraint_slews_ns", name)}, key)


def constraint_groups(name, record, inputs, templates):
    """Setup, hold and pulse-width timing groups of a flop by constrained pin."""
    slews = constraint_index(record)
    found = {pin: [] for pin in inputs}
    seen = set()
    for entry in record.get("constraints", []):
        pin, related, kind = (field(entry, key, f"{name} constraint") for key in ("pin", "related", "type"))
        where = f"{name} {kind} of {pin} against {related}"
        if kind not in CONSTRAINT_TYPES:
            raise ValueError(f"{where}: timing type {kind!r} is not one of {', '.join(CONSTRAINT_TYPES)}")
        if pin not in inputs or related not in inputs:
            raise ValueError(f"{where}: {pin} and {related} must both be inputs")
        if (pin, kind) in seen:
            raise ValueError(f"{where}: given twice")
        seen.add((pin, kind))
        if kind == "min_pulse_width":
            if pin != related:
                raise ValueError(f"{where}: a pulse width is related to its own pin")
            tables = [vector(table, templates["pulse"], slews,
                             line(field(entry, table, where), len(slews), f"{where} {table}")) for table in CONSTRAINTS]
        else:
            tables = [lookup(table, templates["constraint"], slews, slews,
                             grid(field(entry, table, where), len(slews), len(slews), f"{where} {table}"))
                      for table in CONSTRAINTS]
        found[pin].append(Group("timing", [], [
            Attribute("related_pin", EscapedString(related)),
            Attribute("timing_type", kind),
        ], tables))
    return found


def pin_powers(name, record, inputs, slews, template):
    """Internal energy of input pins, each table over the pin's own slew, by pin."""
    found = {pin: [] for pin in inputs}
    for entry in record.get("internal_power", []):
        pin = field(entry, "pin", f"{name} internal_power")
        when = entry.get("when") or ""
        where = f"{name} pin {pin} internal_power {when!r}"
        if pin not in inputs:
            raise ValueError(f"{where}: {pin} is not an input")
        tables = [vector(table, template, slews, line(field(entry, table, where), len(slews), f"{where} {table}"))
                  for table in POWERS]
        found[pin].append(Group("internal_power", [], [Attribute("when", EscapedString(when))] if when else [], tables))
    return found


def flop_group(name, record, inputs, outputs):
    """The ff group of a flop, whose state is named by its one output's function."""
    state = field(record, "state", name)
    next_state = field(state, "next_state", f"{name} state")
    clocked_on = field(state, "clocked_on", f"{name} state")
    for pin in (next_state, clocked_on):
        if pin not in inputs:
            raise ValueError(f"{name}: the ff group names {pin}, which is not an input")
    if list(outputs.values()) != ["IQ"]:
        raise ValueError(f"{name}: a flop's output must have the function IQ, not {list(outputs.values())}")
    return Group("ff", ["IQ", "IQN"], [
        Attribute("clocked_on", EscapedString(clocked_on)),
        Attribute("next_state", EscapedString(next_state)),
    ])


def cell(record, slews, loads, templates):
    name = field(record, "name", "cell")
    area = number(field(record, "area", name), f"{name} area")
    if area <= 0:
        raise ValueError(f"{name}: area {area} is not positive")
    attributes = [Attribute("area", rounded(area))]

    # CHAINS
    alpha = field(record, "alpha", name)
    for chain, value in alpha.items():
        if chain not in CHAINS:
            raise ValueError(f"{name}: alpha of unknown chain {chain!r}")
        attributes.append(Attribute(f"keel_{chain}_alpha", rounded(number(value, f"{name} {chain} alpha"))))

    # LEAKAGE
    states = field(record, "leakage", name)
    if not states:
        raise ValueError(f"{name}: no leakage")
    leakage = []
    for state in states:
        value = field(state, "value", f"{name} leakage")
        when = state.get("when") or ""
        value = number(value, f"{name} leakage {when!r}")
        if value < 0:
            raise ValueError(f"{name}: leakage {value} in state {when!r} is negative")
        group = Group("leakage_power", [], [Attribute("value", rounded(value))])
        if when:
            group.attributes.append(Attribute("when", EscapedString(when)))
        leakage.append((value, group))
    attributes.append(Attribute("cell_leakage_power", rounded(sum(value for value, _ in leakage) / len(leakage))))

    inputs = field(record, "inputs", name)
    outputs = field(record, "outputs", name)
    arcs = field(record, "arcs", name)
    if not inputs and not outputs:
        attributes += [Attribute("dont_touch", "true"), Attribute("dont_use", "true")]

    # ARCS
    timings, powers, seen = {pin: [] for pin in outputs}, {pin: [] for pin in outputs}, set()
    for arc in arcs:
        related, output = field(arc, "related", f"{name} arc"), field(arc, "output", f"{name} arc")
        if related not in inputs:
            raise ValueError(f"{name}: arc {related} -> {output} starts at {related}, which is not an input")
        if output not in outputs:
            raise ValueError(f"{name}: arc {related} -> {output} ends at {output}, which is not an output")
        if (related, output) in seen:
            raise ValueError(f"{name}: two arcs {related} -> {output}")
        seen.add((related, output))
        timing, power = arc_groups(name, arc, slews, loads, templates)
        timings[output].append(timing)
        powers[output].append(power)
    # FLOP
    flop = "state" in record
    constraints = constraint_groups(name, record, inputs, templates) if flop else {pin: [] for pin in inputs}
    powers_in = pin_powers(name, record, inputs, slews, templates["passive"]) if flop else {pin: [] for pin in inputs}
    if not flop and (record.get("constraints") or record.get("internal_power")):
        raise ValueError(f"{name}: constraints or input energy without a state")

    # A cell with inputs and no output (an antenna diode) has no arc, and the data pin of a flop has constraints.
    if inputs and outputs:
        for pin in outputs:
            if not timings[pin]:
                raise ValueError(f"{name}: no arc ends at output {pin}")
        for pin in inputs:
            if not any(related == pin for related, _ in seen) and not constraints[pin]:
                raise ValueError(f"{name}: no arc starts at input {pin}")

    # PINS
    pins = [input_pin(name, pin, inputs[pin], slews, constraints[pin] + powers_in[pin]) for pin in inputs]
    held = output_capacitances(name, record, outputs)
    for pin, function in outputs.items():
        if not isinstance(function, str) or not function.strip():
            raise ValueError(f"{name}: no function for {pin}")
        pins.append(Group("pin", [pin], [
            Attribute("direction", "output"),
            *([Attribute("capacitance", held[pin])] if pin in held else []),
            Attribute("function", EscapedString(function)),
            Attribute("max_capacitance", rounded(loads[-1])),
            *rails(),
        ], timings[pin] + powers[pin]))

    groups = [group for _, group in leakage] + pg_pins() + pins
    if flop:
        groups.append(flop_group(name, record, inputs, outputs))
    return Group("cell", [name], attributes, groups)


def library(results):
    """Liberty group of one corner's characterisation results."""
    slews = index(results, "slews_ns")
    loads = index(results, "loads_pf")
    name = field(results, "library", "library")
    corner = field(results, "corner", name)
    process = field(results, "process", name)
    vdd = number(field(results, "vdd", name), f"{name} vdd")
    temperature = number(field(results, "temp", name), f"{name} temp")
    if vdd <= 0:
        raise ValueError(f"{name}: vdd {vdd} is not positive")

    size = f"{len(slews)}x{len(loads)}"
    templates = {"delay": f"keel_delay_{size}", "power": f"keel_power_{size}", "passive": f"keel_passive_{len(slews)}"}
    records = field(results, "cells", name)
    flops = [record for record in records if isinstance(record, dict) and "state" in record]
    constraint_slews = sorted({tuple(constraint_index(record)) for record in flops})
    if len(constraint_slews) > 1:
        raise ValueError(f"{name}: the flops' constraint tables have different indices")
    if constraint_slews:
        count = len(constraint_slews[0])
        templates.update(constraint=f"keel_constraint_{count}x{count}", pulse=f"keel_pulse_{count}")
    names = [field(record, "name", "cell") for record in records]
    repeated = sorted({item for item in names if names.count(item) > 1})
    if repeated:
        raise ValueError(f"{name}: cells listed twice: {', '.join(repeated)}")
    cells = [cell(record, slews, loads, templates) for record in records]
    capacitances = [pin["capacitance"] for group in cells for pin in group.get_groups("pin")
                    if "capacitance" in pin and pin["direction"] == "input"]

    attributes = [
        Attribute("comment", EscapedString(f"Generated by keel/liberty.py (make lib) from the {process} "
                                           "characterisation of keel/characterise on the netlists of signoff extract.")),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("leakage_power_unit", EscapedString("1nW")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("nom_process", PROCESS),
        Attribute("nom_voltage", rounded(vdd)),
        Attribute("nom_temperature", rounded(temperature)),
        *[Attribute(f"{kind}_threshold_pct_{edge}", percent(share))
          for kind, share in (("input", DELAY_THRESHOLD), ("output", DELAY_THRESHOLD),
                              ("slew_lower", SLEW_LOW), ("slew_upper", SLEW_HIGH))
          for edge in ("rise", "fall")],
        Attribute("slew_derate_from_library", 1),
        Attribute("default_max_transition", rounded(slews[-1])),
        Attribute("default_max_capacitance", rounded(loads[-1])),
        Attribute("default_fanout_load", 1),
        Attribute("default_input_pin_cap", max(capacitances, default=0)),
        Attribute("default_inout_pin_cap", max(capacitances, default=0)),
        Attribute("default_output_pin_cap", 0),
        Attribute("default_cell_leakage_power", 0),
        Attribute("default_leakage_power_density", 0),
        Attribute("default_operating_conditions", corner),
        Attribute("voltage_map", ["VDD", rounded(vdd)]),
        Attribute("voltage_map", ["VSS", 0]),
    ]
    axes = [Attribute("index_1", [row(slews)]), Attribute("index_2", [row(loads)])]
    groups = [
        Group("operating_conditions", [corner], [
            Attribute("process", PROCESS),
            Attribute("voltage", rounded(vdd)),
            Attribute("temperature", rounded(temperature)),
        ]),
        Group("lu_table_template", [templates["delay"]], [
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            *axes,
        ]),
        Group("power_lut_template", [templates["power"]], [
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            *axes,
        ]),
    ]
    if constraint_slews:
        axis = [Attribute("index_1", [row(constraint_slews[0])])]
        groups += [
            Group("lu_table_template", [templates["constraint"]], [
                Attribute("variable_1", "constrained_pin_transition"),
                Attribute("variable_2", "related_pin_transition"),
                *axis, Attribute("index_2", [row(constraint_slews[0])]),
            ]),
            Group("lu_table_template", [templates["pulse"]], [
                Attribute("variable_1", "constrained_pin_transition"), *axis,
            ]),
            Group("power_lut_template", [templates["passive"]], [
                Attribute("variable_1", "input_transition_time"), axes[0],
            ]),
        ]
    defines = [Define(f"keel_{chain}_alpha", "cell", "float") for chain in CHAINS]
    return Group("library", [name], attributes, groups + cells, defines)


def write(results, path):
    content = str(library(results)) + "\n"
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path


# READING

def read(path):
    path = pathlib.Path(path)
    content = path.read_text()
    try:
        group = parse_liberty(content)
    except Exception as error:
        # The parser raises assorted types, assertions among them, so every one is a parse failure.
        raise ValueError(f"{path}: not a Liberty file ({error})") from error
    if group.group_name != "library":
        raise ValueError(f"{path}: top group is {group.group_name}, not library")
    if not group.get_groups("cell"):
        raise ValueError(f"{path}: library {' '.join(map(str, group.args))} has no cells")

    # Callers take every time of a table as ns
    unit = single(group, "time_unit", str(path))
    if unit is None:
        raise ValueError(f"{path}: no time_unit, expected 1ns")
    if isinstance(unit, WithUnit):
        unit = f"{unit.value:g}{unit.unit}"
    if plain(unit) != "1ns":
        raise ValueError(f"{path}: time_unit is {plain(unit)}, expected 1ns")

    # Callers take every load of a table as pF
    load = single(group, "capacitive_load_unit", str(path))
    if load is None:
        raise ValueError(f"{path}: no capacitive_load_unit, expected (1, pf)")
    if not load_unit_is_pf(load):
        shown = ", ".join(str(plain(item)) for item in load) if isinstance(load, list) else str(plain(load))
        raise ValueError(f"{path}: capacitive_load_unit is ({shown}), expected (1, pf)")
    return group


LOAD_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


def load_unit_is_pf(value):
    """True where a capacitive_load_unit (scale, unit) comes to exactly 1 pF."""
    if not isinstance(value, list) or len(value) != 2:
        return False
    scale, unit = value
    unit = str(plain(unit)).strip().lower()
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or unit not in LOAD_UNITS:
        return False
    return math.isclose(scale * LOAD_UNITS[unit], 1.0, rel_tol=1e-12)


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def single(group, key, where):
    # The parser's own look-up stops on an assertion when an attribute is repeated.
    values = group.get_attributes(key)
    if len(values) > 1:
        raise ValueError(f"{where}: {key} is given {len(values)} times")
    return values[0] if values else None


def numbers(strings, where):
    if not isinstance(strings, list):
        strings = [strings]
    lines = []
    for string in strings:
        line = []
        for item in str(plain(string)).replace("\\\n", "").split(","):
            try:
                value = float(item)
            except ValueError:
                raise ValueError(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{where}: {value} is not a finite number")
            line.append(value)
        lines.append(line)
    return lines


def cell_group(group, cell):
    """The cell group of a library, which must be there exactly once."""
    cells = [found for found in group.get_groups("cell") if plain(found.args[0]) == cell]
    if len(cells) != 1:
        raise LookupError(f"{cell}: {'no' if not cells else len(cells)} cells of that name in the library")
    return cells[0]


def pin_group(group, cell, pin):
    """The pin group of one cell of a library, which must each be there exactly once."""
    pins = [found for found in cell_group(group, cell).get_groups("pin") if plain(found.args[0]) == pin]
    if len(pins) != 1:
        raise LookupError(f"{cell}: {'no' if not pins else len(pins)} pins {pin}")
    return pins[0]


def table_index(found, templates, key, where):
    """One strictly rising index of a table, from the table or else from its template, or None where neither
    holds it."""
    source = found if key in found else next((template for template in templates if key in template), None)
    if source is None:
        return None
    items = single(source, key, where)
    items = items if isinstance(items, list) else [items]
    axis = numbers(", ".join(str(plain(item)) for item in items), f"{where} {key}")[0]
    for before, after in zip(axis, axis[1:]):
        if after <= before:
            raise ValueError(f"{where} {key}: not strictly rising ({before} then {after})")
    return axis


def table(group, cell, related_pin, output_pin, name):
    """Index 1, index 2 and values of one table of the arc related_pin -> output_pin."""
    if name not in DELAYS + POWERS:
        raise ValueError(f"no table {name!r}, expected one of {', '.join(DELAYS + POWERS)}")
    where = f"{cell} {related_pin} -> {output_pin} {name}"

    kind = "internal_power" if name in POWERS else "timing"
    arcs = [found for found in pin_group(group, cell, output_pin).get_groups(kind)
            if plain(single(found, "related_pin", f"{cell} {output_pin} {kind}")) == related_pin]
    if len(arcs) != 1:
        raise LookupError(f"{cell}: {'no' if not arcs else len(arcs)} {kind} arcs {related_pin} -> {output_pin}")
    tables = arcs[0].get_groups(name)
    if len(tables) != 1:
        raise LookupError(f"{where}: {'no' if not tables else len(tables)} tables")
    found = tables[0]

    # An index left out of the table comes from its template.
    templates = [template for kind in ("lu_table_template", "power_lut_template")
                 for template in group.get_groups(kind) if found.args and template.args[0] == found.args[0]]
    axes = []
    for key in ("index_1", "index_2"):
        axis = table_index(found, templates, key, where)
        if axis is None:
            raise LookupError(f"{where}: no {key}")
        if len(axis) < 2:
            raise ValueError(f"{where} {key}: {len(axis)} point, at least 2 are needed")
        axes.append(axis)
    if "values" not in found:
        raise LookupError(f"{where}: no values")
    values = numbers(single(found, "values", where), f"{where} values")
    if len(values) != len(axes[0]) or any(len(line) != len(axes[1]) for line in values):
        raise ValueError(f"{where}: values do not match the {len(axes[0])}x{len(axes[1])} index")
    return axes[0], axes[1], values


def constraint(group, cell, pin, related_pin, timing_type, name):
    """Index 1, index 2 (None for a table of one index) and values (a list of rows) of one constraint
    table of pin against related_pin."""
    if name not in CONSTRAINTS:
        raise ValueError(f"no constraint table {name!r}, expected one of {', '.join(CONSTRAINTS)}")
    where = f"{cell} {pin} {timing_type} against {related_pin} {name}"
    arcs = [found for found in pin_group(group, cell, pin).get_groups("timing")
            if plain(single(found, "related_pin", where)) == related_pin
            and plain(single(found, "timing_type", where)) == timing_type]
    if len(arcs) != 1:
        raise LookupError(f"{where}: {'no' if not arcs else len(arcs)} timing groups")
    tables = arcs[0].get_groups(name)
    if len(tables) != 1:
        raise LookupError(f"{where}: {'no' if not tables else len(tables)} tables")
    found = tables[0]
    templates = [template for template in group.get_groups("lu_table_template")
                 if found.args and template.args[0] == found.args[0]]
    axes = [table_index(found, templates, key, where) for key in ("index_1", "index_2")]
    if axes[0] is None:
        raise LookupError(f"{where}: no index_1")
    if "values" not in found:
        raise LookupError(f"{where}: no values")
    values = numbers(single(found, "values", where), f"{where} values")
    rows = len(axes[0]) if axes[1] is not None else 1
    columns = len(axes[1]) if axes[1] is not None else len(axes[0])
    if len(values) != rows or any(len(line) != columns for line in values):
        raise ValueError(f"{where}: values do not match the index")
    return axes[0], axes[1], values


def state(group, cell):
    """next_state and clocked_on of a cell's ff group."""
    flops = cell_group(group, cell).get_groups("ff")
    if len(flops) != 1:
        raise LookupError(f"{cell}: {'no' if not flops else len(flops)} ff groups")
    found = {}
    for key in ("next_state", "clocked_on"):
        value = single(flops[0], key, f"{cell} ff")
        if value is None:
            raise LookupError(f"{cell}: the ff group has no {key}")
        found[key] = str(plain(value))
    return found
