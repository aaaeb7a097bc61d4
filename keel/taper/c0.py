import dataclasses
import math
import os
import pathlib
import re

from keel.characterise import deck
from keel.characterise.run import Job, JobError, records, run_jobs
from keel.template import TEMPLATE

# NODE SWING
# The node above the rail device starts at its rail (the Region 1 bias) and is moved 0.1 V away from it and
# back. Both ramps take 1 ns, because the devices' internal nodes lag the held node on a fast ramp: a 10 ps
# ramp reads 4 % low, while 2 ns reads within 0.1 % of 1 ns.
SWING = 0.1
RAMP_NS = 1.0
HOLD_NS = 0.1
STEP_NS = 0.001

# Simulated C_0 over equation (3) must lie within 1 / BOUND and BOUND. The wiring on the node (0.02 fF) and
# the model's gate edge, shorter than the drawn width by wot at each end, move the simulated junction by a
# few per cent, and a factor of 2 lies well outside.
BOUND = 1.25

# OUTPUT NODE
# The output is swung over the chain's whole edge, far rail to near rail and back, so its junction is
# counted at its mean over the edge. On the 3-high NMOS chain at tt, a 0.1 V swing reads 10 % lower at
# the far rail and 16 % higher at the near rail. With the gates off nothing should conduct, so a
# conduction charge past LEAK of the displacement fails the run.
LEAK = 0.01

RAILS = {"nmos": ("VSS", "VDD"), "pmos": ("VDD", "VSS")}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\b", re.IGNORECASE)


# KIT JUNCTION PARAMETERS
# Read from the PSP model cards of the thick-oxide devices and scaled by the process corner's factors.
# Both devices use swjuncap = 3, so a terminal's perimeter less the gate width is charged at cjorsti and the
# gate edge at cjorgat, and swjunasym = 0, so the drain takes the source's parameters.
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
PARAMETER_FILE = "sg13g2_moshv_parm.lib"
CORNER_FILE = "cornerMOShv.lib"
CARDS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}
KELVIN = 273.15
BOLTZMANN_OVER_CHARGE = 1.3806505e-23 / 1.6021918e-19      # the constants of the PSP source, V/K
LEAST_BUILT_IN = 0.05                                        # vbilow of JUNCAP2, V


@dataclasses.dataclass(frozen=True)
class Component:
    """One JUNCAP2 junction part: the bottom (F/m2), the STI edge or the gate edge (F/m)."""
    cjor: float
    vbir: float
    grading: float
    bandgap: float

    def built_in(self, celsius, reference):
        """Built-in voltage at the device temperature, as JUNCAP2 scales it from its reference."""
        hot, cold = KELVIN + celsius, KELVIN + reference
        thermal_hot, thermal_cold = BOLTZMANN_OVER_CHARGE * hot, BOLTZMANN_OVER_CHARGE * cold

        def gap(kelvin):
            return self.bandgap - 7.02e-4 * kelvin * kelvin / (1108.0 + kelvin)

        factor = (hot / cold) ** 1.5 * math.exp(0.5 * (gap(cold) / thermal_cold - gap(hot) / thermal_hot))
        raw = self.vbir * hot / cold - 2.0 * thermal_hot * math.log(factor)
        return raw + thermal_hot * math.log(1.0 + math.exp((LEAST_BUILT_IN - raw) / thermal_hot))

    def zero_bias(self, celsius, reference):
        return self.cjor * (self.vbir / self.built_in(celsius, reference)) ** self.grading

    def over_swing(self, celsius, reference, swing):
        """Charge over swing for a reverse bias from 0 to swing volts."""
        if swing <= 0:
            return self.zero_bias(celsius, reference)
        built_in = self.built_in(celsius, reference)
        rest = 1.0 - self.grading
        charge = self.zero_bias(celsius, reference) * built_in / rest * ((1.0 + swing / built_in) ** rest - 1.0)
        return charge / swing


@dataclasses.dataclass(frozen=True)
class Junction:
    device: str
    process: str
    bottom: Component
    sti: Component
    gate: Component
    reference: float      # trj, degrees C


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's model files cannot be read")
    return pathlib.Path(root) / MODEL_FOLDER


def corner_factors(text, process):
    section = re.search(rf"^\.lib\s+mos_{re.escape(process)}\s*$(.*?)^\.endl\s+mos_{re.escape(process)}\s*$",
                        text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if section is None:
        raise ValueError(f"{CORNER_FILE}: no section mos_{process}")
    return {name.lower(): value for name, value in
            re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.IGNORECASE | re.MULTILINE)}


def card(text, name):
    """Parameters of one .model card, as written (quotes removed)."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(rf"^\.model\s+{re.escape(name)}\s", line, re.IGNORECASE):
            body = [line]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                body.append(following[1:])
            return {key.lower(): value.strip("'").replace(" ", "")
                    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(body))}
    raise ValueError(f"{PARAMETER_FILE}: no .model {name}")


def evaluate(text, factors, where):
    """A number, or a product of numbers and corner factors, as the kit writes its junction parameters."""
    product = 1.0
    for part in text.split("*"):
        part = factors.get(part.lower(), part)
        try:
            product *= float(part)
        except ValueError:
            raise ValueError(f"{where} = {text!r} is neither a number nor a product of corner factors") from None
    return product


def junction(device, process, folder=None):
    """The kit's junction parameters of one device at one process corner."""
    folder = pathlib.Path(folder) if folder else model_folder()
    if device not in CARDS:
        raise ValueError(f"no model card known for {device}")
    texts = {}
    for name in (PARAMETER_FILE, CORNER_FILE):
        try:
            texts[name] = (folder / name).read_text(errors="replace")
        except OSError as error:
            raise ValueError(f"{name}: cannot be read ({error.strerror})") from None
    factors = corner_factors(texts[CORNER_FILE], process)
    parameters = card(texts[PARAMETER_FILE], CARDS[device])

    def get(key):
        if key not in parameters:
            raise ValueError(f"{PARAMETER_FILE}: {CARDS[device]} has no {key}")
        return evaluate(parameters[key], factors, f"{CARDS[device]} {key}")

    if get("swjuncap") != 3 or get("swjunasym") != 0:
        raise ValueError(f"{PARAMETER_FILE}: {CARDS[device]} is not swjuncap = 3 with symmetric junctions")
    parts = {part: Component(get(f"cjor{part}"), get(f"vbir{part}"), get(f"p{part}"), get(f"phig{part}"))
             for part in ("bot", "sti", "gat")}
    return Junction(device, process, parts["bot"], parts["sti"], parts["gat"], get("trj"))


# EQUATION (3)

def equation3(w0, d, bottom, sidewall, gate_edge=None):
    """C_0 in fF of "Channel Width Tapering of Serially Connected MOSFET's with Emphasis on Power Dissipation",
    Section V.A, equation (3): w0 and d in um, bottom in F/m2 and sidewall in F/m.

    The paper charges all four edges of the island at one sidewall figure. gate_edge, when given, is taken for
    the two edges along W_0, which face the channels."""
    gate_edge = sidewall if gate_edge is None else gate_edge
    farads = bottom * w0 * d * 1e-12 + 2 * gate_edge * w0 * 1e-6 + 2 * sidewall * d * 1e-6
    return farads * 1e15


@dataclasses.dataclass(frozen=True)
class Hand:
    w0: float          # um
    d: float           # um
    bottom: float      # F/m2, charge over the swing
    sidewall: float    # F/m, STI edge
    gate_edge: float   # F/m
    c0: float          # fF


def hand(chain, corner, swing=SWING, folder=None):
    """Equation (3) for the node above the rail device of an untapered chain, at the corner's temperature.

    The junction figures are charge over the same reverse swing from zero bias (the Region 1 bias) that
    measure() takes."""
    widths = chain.widths()
    if len(set(widths)) != 1:
        raise ValueError(f"{chain.name}: C_0 is taken on the untapered chain, not at alpha = {chain.alpha}")
    found = junction(MODELS[chain.kind], corner["process"], folder)

    def figure(part):
        return part.over_swing(corner["temp"], found.reference, swing)

    w0, d = widths[0], TEMPLATE.stack_gap
    bottom, sidewall, gate_edge = figure(found.bottom), figure(found.sti), figure(found.gate)
    return Hand(w0, d, bottom, sidewall, gate_edge, equation3(w0, d, bottom, sidewall, gate_edge))


def check(simulated, expected):
    """Ratio of simulated C_0 to equation (3), which must lie within the bound."""
    for value, what in ((simulated, "simulated C_0"), (expected, "equation (3)")):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} is {value!r} fF, not a positive capacitance")
    ratio = simulated / expected
    if not 1 / BOUND <= ratio <= BOUND:
        raise ValueError(f"simulated C_0 {simulated:.4f} fF is {ratio:.3f} times equation (3), "
                         f"{expected:.4f} fF (bound {BOUND:g})")
    return ratio


# SIMULATION

def body(text, cell):
    """Lines inside the cell's .subckt."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            for end, following in enumerate(lines[index + 1:], start=index + 1):
                if following.lower().startswith(".ends"):
                    return lines[index + 1:end]
            break
    raise ValueError(f"no .subckt {cell} in the netlist")


def nodes(lines, chain):
    """Nets of the chain from the rail: every inner node, then the output, traced device by device."""
    rail, _ = RAILS[chain.kind]
    devices = [match.groups() for line in lines if (match := DEVICE.match(line))
               and match.group(4).lower() == MODELS[chain.kind]]
    found, net = [], rail
    for gate in chain.gates():
        matches = [(drain, source) for drain, gate_net, source, _ in devices
                   if gate_net == gate and net in (drain, source)]
        if len(matches) != 1:
            raise ValueError(f"{chain.name}: {len(matches)} {MODELS[chain.kind]} devices with gate {gate} on {net}, "
                             "expected one")
        drain, source = matches[0]
        net = source if drain == net else drain
        found.append(net)
    return found


def c0_deck(text, cell, chain, corner, gates_on=True):
    """The chain's inner nodes held at the rail and its output at the far rail, the node above the rail
    device swung by SWING and back, as a flat deck. Prints 'keel', the displacement and conduction charge."""
    return swing_deck(text, cell, chain, corner, gates_on, swing_output=False)


def output_deck(text, cell, chain, corner):
    """The chain's gates off and its inner nodes held at the near rail, the output swung from the far rail
    to the near rail and back, as a flat deck. Prints 'keel', the displacement and conduction charge."""
    return swing_deck(text, cell, chain, corner, gates_on=False, swing_output=True)


def swing_deck(text, cell, chain, corner, gates_on, swing_output):
    lines = body(text, cell)
    port_list = deck.ports(text, cell)
    path = nodes(lines, chain)
    inner, output = path[:-1], path[-1]
    if output not in port_list:
        raise ValueError(f"{chain.name}: the chain ends on {output}, not on a port")
    if not inner:
        raise ValueError(f"{chain.name}: the chain has no inner node")
    vdd = corner["vdd"]
    level = {"VSS": 0.0, "VDD": vdd}
    near, far = (level[rail] for rail in RAILS[chain.kind])
    on = vdd if chain.kind == "nmos" else 0.0
    gate_level = on if gates_on else vdd - on
    if swing_output:
        swung, rest, away = output, far, near - far
        held = inner
        title = f"output capacitance of node {output}"
    else:
        swung, rest, away = inner[0], near, SWING if chain.kind == "nmos" else -SWING
        held = inner[1:]
        title = f"C_0 of node {inner[0]}"
    t0 = HOLD_NS
    t1 = t0 + RAMP_NS
    t2 = t1 + HOLD_NS
    t3 = t2 + RAMP_NS
    stop = t3 + HOLD_NS
    points = [(0, rest), (t0, rest), (t1, rest + away), (t2, rest + away), (t3, rest), (stop, rest)]
    deck_lines = [
        f"* {cell} {title} at {corner['name']}, gates {'on' if gates_on else 'off'}, generated by keel/taper/c0.py",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        *lines,
        f"Vsupply VDD 0 {vdd:g}",
        "Vground VSS 0 0",
    ]
    for port in port_list:
        if port not in ("VDD", "VSS", output):
            deck_lines.append(f"Vgate_{port} {port} 0 {gate_level:g}")
    if not swing_output:
        deck_lines.append(f"Voutput {output} 0 {far:g}")
    for index, net in enumerate(held, start=1):
        deck_lines.append(f"Vhold{index} {net} 0 {near:g}")
    deck_lines += [
        f"Vnode {swung} 0 pwl({' '.join(f'{deck.ps(time)} {value:g}' for time, value in points)})",
        ".control", "set num_threads=1",
        f"tran {deck.ps(STEP_NS)} {deck.ps(stop)} 0 {deck.ps(STEP_NS)}",
        f"meas tran q_away integ i(Vnode) from={deck.ps(t0)} to={deck.ps(t1)}",
        f"meas tran q_back integ i(Vnode) from={deck.ps(t2)} to={deck.ps(t3)}",
        "let displacement = (q_away - q_back) / 2",
        "let conduction = (q_away + q_back) / 2",
        'echo "keel $&displacement $&conduction"',
        ".endc", ".end",
    ]
    return "\n".join(deck_lines) + "\n", away


def parse(text, job_name, away, leak=None):
    """C_0 in fF from the run's line. Where leak is given, a conduction charge past that share of the
    displacement fails.

    ngspice counts a source's current from its positive node through the source, so the charge that the node
    takes is minus the integral. The channel current is the same function of the node voltage on both ramps
    and cancels in their difference."""
    found = records(text, job_name, 2)
    if len(found) != 1:
        raise JobError(f"{job_name}: {len(found)} result lines, expected one")
    displacement, conduction = found[0]
    farads = -displacement / away
    if farads <= 0:
        raise JobError(f"{job_name}: a charge over swing of {farads * 1e15:g} fF is not positive")
    if leak is not None and abs(conduction) > leak * abs(displacement):
        raise JobError(f"{job_name}: the node conducts {abs(conduction):.3g} C against a displacement of "
                       f"{abs(displacement):.3g} C, past {leak:g} of it")
    return farads * 1e15


def run(netlist_path, cell, name, make_deck, workdir, leak=None):
    path = pathlib.Path(netlist_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise JobError(f"{path.name}: no extracted netlist for {cell} ({error.strerror})") from None
    try:
        text_deck, away = make_deck(text)
    except ValueError as error:
        raise JobError(f"{path.name}: {error}") from None
    log = run_jobs([Job(name, text_deck, "c0")], workdir, 1)[name]
    return parse(log, name, away, leak)


def measure(netlist_path, cell, chain, corner, workdir, gates_on=True):
    """C_0 in fF: charge over swing of the node above the chain's rail device on the extracted netlist.

    With gates_on (the Region 1 bias) the node also takes the channel charge of its two conducting devices;
    with the gates off it holds its junctions, the gate overlaps and the wiring alone."""
    name = f"{corner['name']}/{cell}/c0_{'on' if gates_on else 'off'}"
    return run(netlist_path, cell, name, lambda text: c0_deck(text, cell, chain, corner, gates_on), workdir)


def measure_output(netlist_path, cell, chain, corner, workdir):
    """Capacitance of the chain's output node in fF, charge over swing on the extracted netlist over the
    chain's whole edge.

    The gates are off, because with them on the top device would conduct the output's charge into the held
    node below it. The figure holds the output's junctions, the top gate's overlap and the wiring."""
    name = f"{corner['name']}/{cell}/output"
    return run(netlist_path, cell, name, lambda text: output_deck(text, cell, chain, corner), workdir, LEAK)
