import dataclasses
import pathlib

from keel.characterise import logic

# Rail nets of an extracted cell: its supply ports and the deck's ground
RAILS = {"VDD": True, "VSS": False, "0": False}
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str           # nmos or pmos

    @property
    def nets(self):
        return {self.drain, self.gate, self.source} - set(RAILS)


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str

    @property
    def nets(self):
        return {self.first, self.second} - set(RAILS)


@dataclasses.dataclass
class Netlist:
    cell: str
    ports: list
    lines: list         # every line of the file, in order
    devices: dict       # line number to Device
    capacitors: list
    resistors: list
    ends: int = -1      # line number of .ends


@dataclasses.dataclass(frozen=True)
class Gate:
    outputs: tuple
    inputs: tuple

    @property
    def label(self):
        return "+".join(self.outputs)


# READING

def value(text):
    units = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in sorted(units, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * units[suffix]
    return float(lowered)


def read(text, cell, source="netlist"):
    """Devices, capacitors and resistors of one extracted cell. Any line that is none of these, a
    comment or the subckt's own lines fails, naming the line."""
    found = Netlist(cell, [], text.splitlines(), {}, [], [])
    inside = done = False
    for number, line in enumerate(found.lines):
        fields = line.split()
        where = f"{source}:{number + 1}"
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == cell and not inside and not done:
            inside, found.ports = True, fields[2:]
            continue
        if head == ".ends" and inside:
            inside, done, found.ends = False, True, number
            continue
        try:
            if not inside:
                raise ValueError
            if head.startswith("x"):
                drain, gate, source_net, bulk, model = fields[1:6]
                if model not in MODELS or not all("=" in field for field in fields[6:]):
                    raise ValueError
                found.devices[number] = Device(fields[0], drain, gate, source_net, bulk, MODELS[model])
            elif head.startswith(("c", "r")) and len(fields) == 4:
                value(fields[3])
                element = Element(fields[0], fields[1], fields[2])
                (found.capacitors if head.startswith("c") else found.resistors).append(element)
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{where}: cannot place the line {line.strip()!r}") from None
    if not done:
        raise ValueError(f"{source}: no .subckt {cell} ... .ends")
    for port in ("VDD", "VSS"):
        if port not in found.ports:
            raise ValueError(f"{source}: {cell} has no {port} port")
    return found


# GATES

def gates(function, inputs):
    """Pins of each gate of a cell: an output with the inputs that its function names. Outputs that
    share an input make one gate."""
    groups = [({output}, set(logic.support(text, inputs))) for output, text in function.items()]
    merged = []
    for outputs, named in groups:
        for other in [group for group in merged if group[1] & named]:
            merged.remove(other)
            outputs, named = outputs | other[0], named | other[1]
        merged.append((outputs, named))
    unused = [pin for pin in inputs if not any(pin in named for _, named in merged)]
    if unused:
        raise ValueError(f"{', '.join(unused)}: no output's function names it")
    order = list(function) + list(inputs)
    return [Gate(tuple(sorted(outputs, key=order.index)), tuple(sorted(named, key=order.index)))
            for outputs, named in sorted(merged, key=lambda group: min(order.index(pin) for pin in group[0]))]


def place(netlist, gate_list):
    """Gate index of every device, by line, and of every net that a gate's pins reach through devices
    and resistors. A device or resistor that joins two gates, or a device that no pin reaches, fails."""
    owner = {pin: index for index, gate in enumerate(gate_list) for pin in gate.outputs + gate.inputs}
    missing = [pin for pin in owner if pin not in netlist.ports]
    if missing:
        raise ValueError(f"{netlist.cell}: no port {', '.join(missing)} in the netlist")
    for device in netlist.devices.values():
        if device.bulk not in RAILS:
            raise ValueError(f"{netlist.cell}: device {device.name} has its bulk on {device.bulk}, not a rail")
    devices = {}
    pending = list(netlist.devices.items()) + [(None, resistor) for resistor in netlist.resistors]
    while True:
        left = []
        for number, element in pending:
            reached = sorted({owner[net] for net in element.nets if net in owner})
            if len(reached) > 1:
                labels = " and ".join(gate_list[index].label for index in reached)
                raise ValueError(f"{netlist.cell}: {element.name} joins the gates of {labels}")
            if not reached:
                left.append((number, element))
                continue
            for net in element.nets:
                owner[net] = reached[0]
            if number is not None:
                devices[number] = reached[0]
        if len(left) == len(pending):
            break
        pending = left
    stray = [element.name for number, element in pending if number is not None]
    if stray:
        raise ValueError(f"{netlist.cell}: no gate's pin reaches {', '.join(stray)}")
    return devices, owner


# RESTING LEVELS

def levels(netlist, devices, owner, gate_list, function, inputs, active):
    """Resting level (True for vdd) of every net of the gates other than active, with their inputs low.

    The levels follow the on devices from the rails and the inputs. A net that no on device reaches
    lies inside an off stack and rests at the rail of its devices' kind. An output must rest where its
    function puts it."""
    idle = {net for net, index in owner.items() if index != active}
    known = {**RAILS, **{pin: False for index, gate in enumerate(gate_list) if index != active for pin in gate.inputs}}
    idle_devices = [netlist.devices[number] for number, index in devices.items() if index != active]
    changed = True
    while changed:
        changed = False
        for device in idle_devices:
            if device.gate not in known or known[device.gate] != (device.kind == "nmos"):
                continue
            for first, second in ((device.drain, device.source), (device.source, device.drain)):
                if first in known and second in known and known[first] != known[second]:
                    raise ValueError(f"{netlist.cell}: {device.name} is on between {first} and {second}, "
                                     "which rest at opposite rails")
                if first in known and second not in known:
                    known[second], changed = known[first], True
    for net in sorted(idle - set(known)):
        kinds = {device.kind for device in idle_devices if net in (device.drain, device.source)}
        if len(kinds) != 1:
            raise ValueError(f"{netlist.cell}: net {net} of the gate of "
                             f"{gate_list[owner[net]].label} has no known level")
        known[net] = kinds.pop() == "pmos"
    resting = {pin: False for pin in inputs}
    for output, text in function.items():
        if owner.get(output) != active:
            expected = logic.function(text, inputs)(resting)
            if known[output] != expected:
                raise ValueError(f"{netlist.cell}: {output} rests {'high' if known[output] else 'low'} through "
                                 f"its devices, but its function gives {'high' if expected else 'low'}")
    return {net: known[net] for net in idle}


# PER-GATE NETLISTS

def gate_text(netlist, devices, held, gate, active):
    """The netlist with the devices of every other gate removed. Their outputs and inner nets are tied
    to their resting rails through 0 V sources, and their inputs are left to the deck, which holds
    them low. Every capacitor and resistor is kept."""
    lines = [f"* {netlist.cell}, the gate of {gate.label} alone, written by keel/characterise/idle.py"]
    for number, line in enumerate(netlist.lines):
        if number == netlist.ends:
            lines += [f"Vheld{index} {net} {'VDD' if level else 'VSS'} 0"
                      for index, (net, level) in enumerate(sorted(held.items()))]
        if devices.get(number, active) != active:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def split(text, cell, function, inputs, source="netlist"):
    """The text of a netlist for each gate of a cell of two gates or more, by the gate's outputs, each
    with every other gate idle. A cell of one gate gives none."""
    gate_list = gates(function, inputs)
    if len(gate_list) < 2:
        return {}
    netlist = read(text, cell, source)
    devices, owner = place(netlist, gate_list)
    found = {}
    for active, gate in enumerate(gate_list):
        held = {net: level for net, level in levels(netlist, devices, owner, gate_list, function, inputs,
                                                    active).items() if net not in inputs}
        found[gate.outputs] = gate_text(netlist, devices, held, gate, active)
    return found


def write(path, cell, function, inputs, folder):
    """Per-gate netlists of an extracted cell written into folder. Returns each output's netlist."""
    found = {}
    for outputs, text in split(pathlib.Path(path).read_text(), cell, function, inputs, pathlib.Path(path).name).items():
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / f"{cell}.{'_'.join(outputs)}.spice"
        target.write_text(text)
        found.update({output: target.resolve() for output in outputs})
    return found


def check_sides(sides, function, inputs, output, job_name):
    """Every side state of an arc holds the inputs of the other gates low, as the per-gate netlist takes them."""
    for side, _ in sides:
        for gate in gates(function, inputs):
            if output in gate.outputs:
                continue
            high = [pin for pin in gate.inputs if side.get(pin)]
            if high:
                raise ValueError(f"{job_name}: a side state holds {', '.join(high)} high, but the netlist of "
                                 f"the gate of {output} takes them low")
