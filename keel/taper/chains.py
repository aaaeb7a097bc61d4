import dataclasses
import math
import numbers
import pathlib
import re
import time

import numpy as np

from keel import stack
from keel.characterise import deck
from keel.characterise.grid import DELAY_THRESHOLD
from keel.characterise.run import Job, JobError, records, run_jobs

# LOAD SWEEP
# At r = 0.02 the load is 5 % to 6 % of the output node's own capacitance, so a lower r hardly moves the
# total load on the output.
R_LOW = 0.02
R_HIGH = 20.0
POINTS = 18
# Bisection steps in log r between two loads of different categories. Eighteen points from 0.02 to 20 are
# a ratio of 1.50 apart, so the last bracket spans a ratio of 1.026.
STEPS = 4
REFERENCE = 1.0

# REGION 1 BENCH
SLEW_NS = 0.02                    # common input edge, 20 % to 80 %, as the study's sharp slew
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
SETTLED = 0.01                    # share of the swing from its rail at the .ic start of a run
# The run ends the ramp plus SETTLE (ns, ns per pF of C_L) after the edge, and Y must end it within
# deck.settle_tolerance of its rail at C_L, or the job fails. In runs of 3 ns plus 400 ns/pF, alphas 1 and
# 0.7 at tt and ss and r from 0.02 to 20, Y settled at most 0.43 ns after the ramp at r = 0.02
# (keel_hv_chain3p_a100, ss), where SETTLE gives 0.51 ns, and 7.27 ns at r = 20 (keel_hv_chain4n_a070, ss,
# 144 ns/pF), where it gives 8.09 ns.
SETTLE = (0.5, 150.0)
WAVEFORM = "region1.txt"
CHAIN_EDGE = {"nmos": "fall", "pmos": "rise"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
NEAR_RAIL = {"nmos": "VSS", "pmos": "VDD"}

# THRESHOLD
# V_T0 is taken by linear extrapolation at the greatest transconductance, with the drain 0.1 V from the
# source and the body tied to the source.
THRESHOLD_FILE = "threshold.txt"
THRESHOLD_VDS = 0.1
THRESHOLD_STEP = 0.005

# PLATEAU
PLATEAU_ERROR = 0.10

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# EXTRACTED CHAIN

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    gate: str
    width: float                  # um
    length: float                 # um
    parameters: str               # instance parameters as extracted


@dataclasses.dataclass(frozen=True)
class Wiring:
    cell: str
    kind: str
    alpha: float
    ports: tuple
    inputs: tuple                 # chain inputs, from the output down to the rail
    devices: tuple                # from the rail to the output
    nodes: tuple                  # inner nodes X0 to X(n-1), from the rail up

    @property
    def top(self):
        return self.devices[-1]

    @property
    def source_node(self):
        return self.nodes[-1]

    @property
    def linear(self):
        return len(self.devices) - 1


def length_um(text, cell, device):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    try:
        value = round(float(match.group(1)) * SCALE.get(match.group(2), 1.0) * 1e6, 6)
    except (AttributeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{cell}: device {device} has the size {text!r}, not a length")
    return value


def body(text, cell):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"{cell}: no complete .subckt {cell} in the netlist")


def wiring(text, cell):
    """The chain of a cell from its extracted netlist, its devices and inner nodes found by connectivity."""
    found = stack.chains(cell)
    if len(found) != 1:
        raise ValueError(f"{cell}: {len(found)} chains in the width table, the chain bench takes one")
    chain = found[0]
    ports = tuple(deck.ports(text, cell))
    expected = set(chain.inputs) | {"Y", "VDD", "VSS"}
    if set(ports) != expected or len(ports) != len(expected):
        raise ValueError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")

    candidates = []
    for line in body(text, cell):
        match = DEVICE.match(line.strip())
        if match and match.group(6) == MODELS[chain.kind]:
            name, drain, gate, source, _, _, rest = match.groups()
            sizes = dict(re.findall(r"(\w+)=(\S+)", rest))
            if "w" not in sizes or "l" not in sizes:
                raise ValueError(f"{cell}: device {name} has no w or l")
            candidates.append((drain, source, Device(name, gate, length_um(sizes["w"], cell, name),
                                                     length_um(sizes["l"], cell, name), rest.strip())))

    devices, nodes, node = [], [], NEAR_RAIL[chain.kind]
    for position, gate in enumerate(chain.gates()):
        matches = [(drain, source, device) for drain, source, device in candidates
                   if device.gate == gate and node in (drain, source)]
        if len(matches) != 1:
            raise ValueError(f"{cell}: {len(matches)} {chain.kind} devices with gate {gate} on node {node}, "
                             f"expected one at position {position} from the rail")
        drain, source, device = matches[0]
        node = source if drain == node else drain
        devices.append(device)
        nodes.append(node)
    if nodes[-1] != "Y":
        raise ValueError(f"{cell}: the {chain.kind} chain ends on {nodes[-1]}, not on Y")
    for position, (device, width) in enumerate(zip(devices, chain.widths())):
        if abs(device.width - width) > 1e-3:
            raise ValueError(f"{cell}: device {device.name} at position {position} from the rail is "
                             f"{device.width:g} um wide, the width table gives {width:g} um")
    return Wiring(cell, chain.kind, chain.alpha, ports, tuple(chain.inputs), tuple(devices), tuple(nodes[:-1]))


def inner(node_name):
    return f"x1.{node_name}".lower()


# REGION 1 RUN

def stop_ns(load_ff, settle=None):
    return deck.START_NS + deck.window_ns(SLEW_NS, load_ff * 1e-3, *(settle or SETTLE))


def region1_deck(wiring_found, netlist, corner, load_ff, settle=None):
    """Every chain input steps into the on state at once, with Y at the far rail and the inner nodes at the
    near one. Prints 'keel', the time step, the 50 % delay, the transition of the chain's edge and Y at
    the end of the run, in SI units, and writes V_X(n-1) and Y into WAVEFORM. settle gives the window's
    allowance (ns, ns per pF) where it is not SETTLE."""
    vdd = corner["vdd"]
    kind = wiring_found.kind
    ramp = SLEW_NS * deck.RAMP_PER_SLEW
    t0 = deck.START_NS
    stop = stop_ns(load_ff, settle)
    # The inputs' off level is the chain's near rail and their on level its far rail.
    off, on = (0.0, vdd) if kind == "nmos" else (vdd, 0.0)
    lines = [
        f"* {wiring_found.cell} Region 1 at {corner['name']}, C_L = {load_ff:.6g} fF, generated by keel/taper/chains.py",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']:g}",
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        f"X1 {' '.join(deck.node(port) for port in wiring_found.ports)} {wiring_found.cell}",
    ]
    for name in wiring_found.inputs:
        lines.append(f"V{name} {deck.node(name)} 0 pwl({deck.pwl(deck.ramp(t0, ramp, off, on), off)})")
    lines.append(f"CL n_Y 0 {load_ff * 1e-15:.6e}")

    # The inputs hold the chain off until the edge, so the nodes held by .ic are a state the circuit can
    # rest in, and the operating point only confirms them. UIC is not used, because it would start every
    # node not named here, the devices' internal nodes too, from 0 V.
    held = [f"v(n_Y)={on:g}"] + [f"v({inner(node_name)})={off:g}" for node_name in wiring_found.nodes]
    lines.append(f".ic {' '.join(held)}")

    middle, low, high = DELAY_THRESHOLD * vdd, EDGE_LOW * vdd, EDGE_HIGH * vdd
    input_sense = "rise" if kind == "nmos" else "fall"
    edge = CHAIN_EDGE[kind]
    first, second = (high, low) if edge == "fall" else (low, high)
    source = inner(wiring_found.source_node)
    lines += [
        ".control", "set num_threads=1",
        # The plateau of the inner nodes is read from the waveform after Y's edge too.
        *deck.stepped_transient([("n_Y", edge == "rise", None)], vdd, stop, whole=True),
        f"meas tran delay trig v({deck.node(wiring_found.inputs[0])}) val={middle:g} {input_sense}=1 "
        f"targ v(n_Y) val={middle:g} {edge}=1",
        f"meas tran edge trig v(n_Y) val={first:g} {edge}=1 targ v(n_Y) val={second:g} {edge}=1",
        f"meas tran settled find v(n_Y) at={deck.ps(stop - 0.01)}",
        'echo "keel $step $&delay $&edge $&settled"',
        # linearize makes a new plot, so the figures are printed first
        f"linearize v({source}) v(n_Y)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {WAVEFORM} v({source}) v(n_Y)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_region1(text, job_name, kind, vdd, load_ff):
    """50 % delay and transition of the chain's edge, in ns. Y must end the run within the settle tolerance
    at load_ff."""
    found = records(text, job_name, 4)
    if len(found) != 1:
        raise JobError(f"{job_name}: {len(found)} result lines, expected one")
    step, delay, edge, settled = found[0]
    target = 0.0 if kind == "nmos" else vdd
    tolerance = deck.settle_tolerance(load_ff * 1e-3, vdd)
    if abs(settled - target) > tolerance:
        raise JobError(f"{job_name}: Y {abs(settled - target) * 1e3:.3g} mV from {target:g} V at the end of the run, "
                       f"past the settle tolerance of {tolerance * 1e3:.3g} mV")
    if delay <= 0:
        raise JobError(f"{job_name}: 50 % delay {delay:g} s is not positive")
    if edge < deck.LEAST_STEPS * step:
        raise JobError(f"{job_name}: transition {edge * 1e12:.3f} ps spans fewer than {deck.LEAST_STEPS} "
                       f"steps of {step * 1e12:.4f} ps")
    return {"delay_ns": delay * 1e9, "transition_ns": edge * 1e9}


def read_waveform(path, job_name, columns=3):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise JobError(f"{job_name}: {path.name} cannot be read ({error})") from None
    if not lines or len(lines[0].split()) != columns:
        raise JobError(f"{job_name}: {path.name} has no header of {columns} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise JobError(f"{job_name}: {path.name} line {number} is garbled ({line.strip()!r})")
        rows.append(values)
    if len(rows) < 3:
        raise JobError(f"{job_name}: {path.name} holds {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise JobError(f"{job_name}: {path.name} has a scale that does not rise throughout")
    return tuple(data.T)


def pulled_from_near_rail(time_values, v_x, v_y, kind, vdd):
    """The waveform as the distance of each node from the chain's near rail, so a PMOS chain reads as an NMOS one."""
    if kind == "nmos":
        return time_values, v_x, v_y
    return time_values, vdd - v_x, vdd - v_y


def region1_waveform(folder, wiring_found, vdd, job_name):
    """(time, V_X(n-1), V_Y) of a run, read from the near rail, after checking that the .ic held at t = 0."""
    found = read_waveform(pathlib.Path(folder) / WAVEFORM, job_name)
    time_values, v_x, v_y = pulled_from_near_rail(*found, wiring_found.kind, vdd)
    if abs(v_x[0]) > SETTLED * vdd or abs(v_y[0] - vdd) > SETTLED * vdd:
        raise JobError(f"{job_name}: the run starts with V_X at {found[1][0]:.3f} V and Y at {found[2][0]:.3f} V, "
                       "not at the .ic levels")
    return time_values, v_x, v_y


# THRESHOLD RUN

def threshold_deck(wiring_found, corner):
    """DC sweep of the chain's top device alone, its body on its source. Writes the gate voltage and the
    drain current's magnitude into THRESHOLD_FILE."""
    vdd = corner["vdd"]
    kind = wiring_found.kind
    device = wiring_found.top
    source = 0.0 if kind == "nmos" else vdd
    drain = source + THRESHOLD_VDS if kind == "nmos" else source - THRESHOLD_VDS
    current = "-i(VD)" if kind == "nmos" else "i(VD)"
    return "\n".join([
        f"* top device {device.name} of {wiring_found.cell} at {corner['name']}, generated by keel/taper/chains.py",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".temp {corner['temp']:g}",
        f"VD d 0 {drain:g}",
        "VG g 0 0",
        f"VS s 0 {source:g}",
        f"XM d g s s {MODELS[kind]} {device.parameters}",
        ".control", "set num_threads=1",
        f"dc VG 0 {vdd:g} {THRESHOLD_STEP:g}",
        f"let current = {current}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {THRESHOLD_FILE} current",
        ".endc", ".end"]) + "\n"


def threshold(v_gs, current, v_ds=THRESHOLD_VDS):
    """V_T by linear extrapolation of the drain current at its greatest slope, less half the drain bias.
    v_gs rises, current is the magnitude at each point."""
    v_gs, current = np.asarray(v_gs, dtype=float), np.asarray(current, dtype=float)
    if v_gs.ndim != 1 or v_gs.shape != current.shape or len(v_gs) < 5:
        raise ValueError(f"threshold needs two equal rows of five points or more, got {v_gs.shape} and {current.shape}")
    if not (np.all(np.isfinite(v_gs)) and np.all(np.isfinite(current))) or not np.all(np.diff(v_gs) > 0):
        raise ValueError("threshold needs finite values and a gate voltage that rises")
    if not current[-1] > 0:
        raise ValueError(f"the drain current at full gate drive is {current[-1]:g} A, not positive")
    slope = np.gradient(current, v_gs)
    peak = int(np.argmax(slope))
    if peak in (0, len(v_gs) - 1):
        raise ValueError(f"the greatest transconductance lies at the end of the sweep ({v_gs[peak]:g} V)")
    return float(v_gs[peak] - current[peak] / slope[peak] - v_ds / 2)


def parse_threshold(folder, wiring_found, vdd, job_name):
    sweep_values, current = read_waveform(pathlib.Path(folder) / THRESHOLD_FILE, job_name, columns=2)
    if wiring_found.kind == "pmos":
        sweep_values, current = (vdd - sweep_values)[::-1], current[::-1]
    try:
        return threshold(sweep_values, current)
    except ValueError as error:
        raise JobError(f"{job_name}: {error}") from None


# PLATEAU

# The slope is taken as the mean of |dV_X/dt| over this span around each sample. The gates' edge couples
# V_X up in a spike of a few tens of ps, whose peak has a zero slope of its own but a large mean.
SPAN_S = 20e-12


def settled(time_values, slope):
    """Mean of slope over SPAN_S centred on each sample."""
    area = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(time_values))])
    low = np.interp(time_values - SPAN_S / 2, time_values, area)
    high = np.interp(time_values + SPAN_S / 2, time_values, area)
    width = np.minimum(time_values + SPAN_S / 2, time_values[-1]) - np.maximum(time_values - SPAN_S / 2, time_values[0])
    return (high - low) / width


def plateau(time_values, v_x, v_y, v_gate, v_t, start=None):
    """V_X(n-1) where its slope is least while the top device is saturated (V_Y >= V_G - V_T), in NMOS
    terms. The window runs from start to the first sample out of saturation. Returns (voltage, time), or
    None where the least slope falls on an end of the window, so that no local minimum lies inside it."""
    arrays = [np.asarray(values, dtype=float) for values in (time_values, v_x, v_y)]
    if any(values.ndim != 1 for values in arrays) or len({len(values) for values in arrays}) != 1:
        raise ValueError("plateau needs time, V_X and V_Y as three rows of equal length")
    time_values, v_x, v_y = arrays
    if len(time_values) < 3 or not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("plateau needs three finite samples or more")
    if not np.all(np.diff(time_values) > 0):
        raise ValueError("plateau needs a time that rises throughout")
    for value, what in ((v_gate, "V_G"), (v_t, "V_T")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"plateau: {what} = {value!r} is not a number")
    if not 0 < v_t < v_gate:
        raise ValueError(f"plateau: V_T = {v_t:g} V lies outside 0 to V_G = {v_gate:g} V")

    slope = np.abs(np.gradient(v_x, time_values))
    first = int(np.searchsorted(time_values, time_values[0] if start is None else start))
    saturated = v_y >= v_gate - v_t
    last = first
    while last < len(time_values) and saturated[last]:
        last += 1
    if last - first < 3:
        return None
    least = first + int(np.argmin(settled(time_values, slope)[first:last]))
    if least in (first, last - 1):
        return None
    return float(v_x[least]), float(time_values[least])


# EQUATION (A.4) AND THE TAPERED BALANCE

def check_levels(vdd, vt0):
    for value, what in ((vdd, "V_DD"), (vt0, "V_T0")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{what} = {value!r} is not a number")
    if not 0 < vt0 < vdd:
        raise ValueError(f"V_T0 = {vt0:g} V lies outside 0 to V_DD = {vdd:g} V")


def a4(vdd, vt0, n):
    """Plateau voltage of equation (A.4), n linear devices of equal beta under the output device."""
    check_levels(vdd, vt0)
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"n = {n!r} is not a count of linear devices")
    return (vdd - vt0) * (1 - 1 / math.sqrt(n + 1))


def balance(vdd, vt0, linear, output):
    """The current balance (A.3) with each linear device's own beta in series and the output device's own
    beta. linear holds (W, L) of each linear device, output the output device's (W, L)."""
    check_levels(vdd, vt0)
    sizes = list(linear) + [output]
    if not linear or any(len(size) != 2 or not all(isinstance(part, numbers.Real) and part > 0 for part in size)
                         for size in sizes):
        raise ValueError(f"balance needs a positive (W, L) of each device, got {sizes!r}")
    series = 1 / sum(length / width for width, length in linear)
    ratio = series / (output[0] / output[1])
    return (vdd - vt0) * (1 - math.sqrt(ratio / (1 + ratio)))


# CATEGORIES

def figures_valid(figures, alpha):
    for name in ("delay_ns", "transition_ns"):
        value = figures.get(name) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"alpha {alpha:g}: {name} = {value!r} is not a positive number")


def category(figures_by_alpha):
    """1 where some tapered alpha has a shorter 50 % delay than alpha = 1, 2 where none has but some has a
    shorter transition of the chain's edge, 3 where both are longer or equal for every tapered alpha."""
    if not isinstance(figures_by_alpha, dict):
        raise ValueError(f"category needs figures by alpha, got {type(figures_by_alpha).__name__}")
    if REFERENCE not in figures_by_alpha:
        raise ValueError("category: no alpha = 1 figures to compare with")
    tapered = {alpha: figures for alpha, figures in figures_by_alpha.items() if alpha != REFERENCE}
    if not tapered:
        raise ValueError("category: no tapered alpha")
    for alpha, figures in figures_by_alpha.items():
        figures_valid(figures, alpha)
    reference = figures_by_alpha[REFERENCE]
    if any(figures["delay_ns"] < reference["delay_ns"] for figures in tapered.values()):
        return 1
    if any(figures["transition_ns"] < reference["transition_ns"] for figures in tapered.values()):
        return 2
    return 3


def grid(low=R_LOW, high=R_HIGH, points=POINTS):
    """points loads from low to high spaced by ratio."""
    if not (isinstance(points, int) and points >= 2 and 0 < low < high):
        raise ValueError(f"a load grid needs 0 < low < high and two points or more, got {low}, {high}, {points}")
    return [low * (high / low) ** (index / (points - 1)) for index in range(points)]


def collect(measure, requests):
    """measure's answer to {key: [r, ...]}, checked to hold every r asked for."""
    answers = measure(requests)
    for key, loads in requests.items():
        missing = [r for r in loads if r not in answers.get(key, {})]
        if missing:
            raise ValueError(f"{key}: the measurement returned no figures at r = {missing[0]:g}")
    return answers


def sweep(measure, keys, loads):
    """Figures by alpha at every r for every key (a stack at a corner). measure takes {key: [r, ...]}
    and returns {key: {r: figures_by_alpha}}."""
    answers = collect(measure, {key: list(loads) for key in keys})
    points = {key: {r: answers[key][r] for r in loads} for key in keys}
    for key, found in points.items():
        for figures in found.values():
            category(figures)
    return points


def boundaries(measure, points, steps=STEPS):
    """Bisects in log r between every two neighbouring loads of different categories, steps times for
    each boundary. A midpoint of a third category splits its bracket in two, and each half goes on with
    the steps left. Returns the points with the midpoints added and, by key, the boundaries found, each
    {"from", "to", "r_low", "r_high", "r"}."""
    points = {key: dict(found) for key, found in points.items()}
    brackets = []
    for key, found in points.items():
        loads = sorted(found)
        for low, high in zip(loads, loads[1:]):
            if category(found[low]) != category(found[high]):
                brackets.append((key, low, high, steps))

    while any(left > 0 for *_, left in brackets):
        open_brackets = [bracket for bracket in brackets if bracket[3] > 0]
        requests = {}
        for key, low, high, _ in open_brackets:
            requests.setdefault(key, []).append(math.sqrt(low * high))
        answers = collect(measure, requests)
        following = [bracket for bracket in brackets if bracket[3] == 0]
        for key, low, high, left in open_brackets:
            middle = math.sqrt(low * high)
            points[key][middle] = answers[key][middle]
            found = category(answers[key][middle])
            if found != category(points[key][low]):
                following.append((key, low, middle, left - 1))
            if found != category(points[key][high]):
                following.append((key, middle, high, left - 1))
        brackets = following

    found = {key: [] for key in points}
    for key, low, high, _ in sorted(brackets, key=lambda bracket: (str(bracket[0]), bracket[1])):
        found[key].append({"from": category(points[key][low]), "to": category(points[key][high]),
                           "r_low": low, "r_high": high, "r": math.sqrt(low * high)})
    return points, found


def absent(points):
    """By key, a line for each category that no load shows, with the range searched."""
    misses = {}
    for key, found in points.items():
        seen = {category(figures) for figures in found.values()}
        for number in (1, 2, 3):
            if number not in seen:
                misses.setdefault(key, []).append(
                    f"category {number} does not appear for r from {min(found):.4g} to {max(found):.4g} "
                    f"({len(found)} loads)")
    return misses


# STUDY

def load_of(c0_ff, stack_name, corner_name, what="C_0"):
    """A capacitance in fF from {stack: fF} or {(stack, corner): fF}."""
    value = c0_ff.get((stack_name, corner_name), c0_ff.get(stack_name))
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{stack_name} at {corner_name}: {what} = {value!r} fF is not a positive number")
    return float(value)


def job_name(corner_name, cell, r):
    return f"{corner_name}/{cell}/r{r:.6f}"


class Bench:
    """The Region 1 runs of every stack and corner, each load of a stack at a corner run for all its alphas."""

    def __init__(self, root, groups, corner_list, c0_ff, folder, workers):
        extracted = pathlib.Path(root) / "build" / "extracted"
        self.folder = pathlib.Path(folder)
        self.workers = workers
        self.corners = {corner["name"]: corner for corner in corner_list}
        self.groups = {name: list(cells) for name, cells in groups.items()}
        self.netlists, self.wirings = {}, {}
        for cells in self.groups.values():
            for cell in cells:
                path = extracted / f"{cell}.spice"
                if not path.is_file():
                    raise JobError(f"{cell}: no extracted netlist")
                self.netlists[cell] = path
                self.wirings[cell] = wiring(path.read_text(), cell)
        for name, cells in self.groups.items():
            alphas = [self.wirings[cell].alpha for cell in cells]
            if REFERENCE not in alphas or len(set(alphas)) != len(alphas) or len(alphas) < 2:
                raise ValueError(f"{name}: alphas {alphas} need alpha = 1, a tapered alpha and no repeat")
        self.c0 = {(name, corner): load_of(c0_ff, name, corner) for name in self.groups for corner in self.corners}
        self.rows, self.jobs, self.cpu_seconds = [], 0, 0.0

    def run(self, jobs):
        texts = run_jobs(jobs, self.folder, self.workers)
        self.jobs += len(jobs)
        self.cpu_seconds += sum(job.cpu_seconds for job in jobs)
        return texts

    def measure(self, requests):
        jobs = []
        for (name, corner_name), loads in requests.items():
            corner = self.corners[corner_name]
            for r in loads:
                load_ff = r * self.c0[(name, corner_name)]
                for cell in self.groups[name]:
                    job = Job(job_name(corner_name, cell, r),
                              region1_deck(self.wirings[cell], self.netlists[cell], corner, load_ff), "region1")
                    job.row = {"stack": name, "cell": cell, "alpha": self.wirings[cell].alpha,
                               "corner": corner_name, "r": r, "load_ff": load_ff}
                    jobs.append(job)
        texts = self.run(jobs)
        answers = {}
        for job in jobs:
            row = job.row
            figures = parse_region1(texts[job.name], job.name, self.wirings[row["cell"]].kind,
                                    self.corners[row["corner"]]["vdd"], row["load_ff"])
            self.rows.append({**row, **figures, "run": job.name})
            answers.setdefault((row["stack"], row["corner"]), {}).setdefault(row["r"], {})[row["alpha"]] = figures
        return answers

    def thresholds(self):
        jobs = []
        for cells in self.groups.values():
            for cell in cells:
                for corner in self.corners.values():
                    job = Job(f"{corner['name']}/{cell}/threshold", threshold_deck(self.wirings[cell], corner), "dc")
                    job.key = (cell, corner["name"])
                    jobs.append(job)
        self.run(jobs)
        return {job.key: parse_threshold(self.folder / job.name, self.wirings[job.key[0]],
                                         self.corners[job.key[1]]["vdd"], job.name) for job in jobs}


def judge(label, read, expected, tapered):
    """The plateau's errors against equation (A.4) and the tapered balance, and its miss line, or None
    where it lies within PLATEAU_ERROR of (A.4). read is plateau()'s answer."""
    if read is None:
        return {"plateau_v": None, "plateau_ns": None, "error_a4": None, "error_balance": None}, (
            f"{label}: no plateau (the least slope of V_X(n-1) lies on an end of the saturated window)")
    voltage, moment = read
    fields = {"plateau_v": voltage, "plateau_ns": moment * 1e9, "error_a4": voltage / expected - 1,
              "error_balance": voltage / tapered - 1}
    if abs(fields["error_a4"]) <= PLATEAU_ERROR:
        return fields, None
    return fields, (f"{label}: plateau {voltage:.3f} V is {fields['error_a4'] * 100:+.1f} % against equation "
                    f"(A.4)'s {expected:.3f} V (tapered balance {tapered:.3f} V)")


def ramp_end_s():
    return (deck.START_NS + SLEW_NS * deck.RAMP_PER_SLEW) * 1e-9


def plateaus(bench, points, thresholds):
    """Rows of the plateau at the largest r of each stack and corner, and the misses against (A.4)."""
    rows, misses = [], []
    for (name, corner_name), found in points.items():
        r = max(found)
        vdd = bench.corners[corner_name]["vdd"]
        for cell in bench.groups[name]:
            chain = bench.wirings[cell]
            run = job_name(corner_name, cell, r)
            vt0 = thresholds[(cell, corner_name)]
            waveform = region1_waveform(bench.folder / run, chain, vdd, run)
            expected = a4(vdd, vt0, chain.linear)
            tapered = balance(vdd, vt0, [(device.width, device.length) for device in chain.devices[:-1]],
                              (chain.top.width, chain.top.length))
            fields, miss = judge(f"{cell} at {corner_name}, run {run}", plateau(*waveform, vdd, vt0, start=ramp_end_s()),
                                 expected, tapered)
            rows.append({"stack": name, "cell": cell, "alpha": chain.alpha, "corner": corner_name, "r": r,
                         "run": run, "vt0": vt0, "a4_v": expected, "balance_v": tapered, **fields})
            if miss:
                misses.append(miss)
    return rows, misses


def study(root, groups, corner_list, c0_ff, workers, folder=None, points=POINTS, steps=STEPS):
    """The load categories and the plateau voltage of every stack at every corner.

    groups maps each stack to its cells (the alpha = 1 reference and the tapered variants, extracted in
    root/build/extracted), c0_ff each stack, or (stack, corner), to C_0 in fF. Returns a dict of rows:
    'runs' (every Region 1 run), 'categories' (each stack, corner and r), 'boundaries', 'plateaus',
    'misses', and the job count, ngspice CPU and wall time."""
    start = time.monotonic()
    root = pathlib.Path(root)
    bench = Bench(root, groups, corner_list, c0_ff, folder or root / "build" / "taper" / "chains", workers)
    keys = [(name, corner["name"]) for name in bench.groups for corner in corner_list]
    thresholds = bench.thresholds()
    found = sweep(bench.measure, keys, grid(points=points))
    found, edges = boundaries(bench.measure, found, steps)

    categories = [{"stack": name, "corner": corner_name, "r": r, "load_ff": r * bench.c0[(name, corner_name)],
                   "category": category(figures)}
                  for (name, corner_name), loads in found.items() for r, figures in sorted(loads.items())]
    misses = [f"{name} at {corner_name}: {line}" for (name, corner_name), lines in absent(found).items()
              for line in lines]
    plateau_rows, plateau_misses = plateaus(bench, found, thresholds)
    return {"runs": bench.rows, "categories": categories,
            "boundaries": [{"stack": name, "corner": corner_name, **edge}
                           for (name, corner_name), lines in edges.items() for edge in lines],
            "plateaus": plateau_rows, "misses": misses + plateau_misses, "jobs": bench.jobs,
            "cpu_seconds": bench.cpu_seconds, "wall_seconds": time.monotonic() - start}


# PAPER SCALE
# The paper's C_L holds the drain of the chain's top device and its C_0 is equation (3), while our r holds
# neither, so a load is also given as (C_L + C_out) / C_0 of equation (3).

def paper_ratio(load_ff, output_ff, eq3_ff):
    return (load_ff + output_ff) / eq3_ff


def paper_scale(result, c0_ff, output_ff, eq3_ff):
    """study()'s categories and boundaries with each load also on the paper's scale: 'paper' on every row,
    and 'paper_low' and 'paper_high' on the boundaries. Each map gives fF by (stack, corner)."""
    def ratio(row, r):
        key = (row["stack"], row["corner"])
        return paper_ratio(r * load_of(c0_ff, *key), load_of(output_ff, *key, what="C_out"),
                           load_of(eq3_ff, *key, what="C_0 of equation (3)"))

    categories = [{**row, "paper": ratio(row, row["r"])} for row in result["categories"]]
    edges = [{**row, "paper_low": ratio(row, row["r_low"]), "paper_high": ratio(row, row["r_high"]),
              "paper": ratio(row, row["r"])} for row in result["boundaries"]]
    return {**result, "categories": categories, "boundaries": edges}
