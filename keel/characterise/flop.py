import dataclasses
import re

from keel.characterise import deck, grid, logic, search
from keel.characterise.deck import RAMP_PER_SLEW, START_NS, node, ps
from keel.characterise.grid import DELAY_THRESHOLD
from keel.characterise.run import SETTLED, JobError, number, records

# Nets of the master (m, mb) and the slave (s, sb), as keel/circuits.py names them and signoff extract keeps them
LATCH_NETS = ("m", "mb", "s", "sb")
STATE_PINS = ("CLK", "D", "Q")

# WINDOWS
# An arc's window is its CLK ramp plus SETTLE_NS plus SETTLE_NS_PER_PF of load on Q, and Q must end it
# within deck.settle_tolerance of its rail. The numbers come from long-window runs of the CLK to Q deck
# over the whole grid at tt, ss and ff (4 ns plus 150 ns/pF). The slowest Q edge is the rise at ss after a
# 5 ps CLK slew, which settles 0.86 ns after the ramp at 1 fF, 1.21 ns at 15 fF and 5.82 ns at 120 fF. The
# slave nets settle later than Q at small loads (1.06 ns at ss and 1 fF), so the constant covers them too.
SETTLE_NS = 1.2
SETTLE_NS_PER_PF = 42.0
# The clock and data benches switch internal nodes alone. The slowest is the master's held node after a
# sharp rising CLK, 1.30 ns after the ramp at ss in the same kind of run.
QUIET_SETTLE_NS = 1.5
# A trial ends this long after its Q would have settled (time_lines). Every constraint at tt, ss and ff
# came out the same with 0.15 ns and with 3 ns in the runs of the step rule's landing.
TRIAL_MARGIN_NS = 0.2
# D or CLK is held this long before the edge that a run measures, where a run calls for a long setup.
LONG_NS = 1.0
# Edges that nothing measures
SHARP_NS = 0.02

# CONSTRAINTS
# The load on Q in the searches and the energy benches: the middle of the delay tables
QUIET_LOAD_PF = grid.LOADS_PF[grid.MIDDLE[1]]


def constraint_slews(slews):
    """The first, middle and last of the delay tables' slews, the index of the constraint tables."""
    return (slews[0], slews[grid.middle(slews, (0,))[0]], slews[-1])


def settle_ns(load, settle=(SETTLE_NS, SETTLE_NS_PER_PF)):
    return settle[0] + settle[1] * load


# STATES

@dataclasses.dataclass(frozen=True)
class State:
    clk: bool
    d: bool
    q: bool

    def levels(self):
        """Level of each latch net: the slave holds Q, and the master holds !Q while CLK is high and
        follows !D while it is low."""
        m = not self.q if self.clk else not self.d
        return {"m": m, "mb": not m, "s": self.q, "sb": not self.q}

    @property
    def when(self):
        return logic.when({"CLK": self.clk, "D": self.d, "Q": self.q})


def latch_nets(netlist_text, cell):
    """Checks that the cell's netlist names the latch nets, which the benches set through .nodeset, and the
    driven nets, which the energy benches check at the end of each window."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise JobError(f"no .subckt {cell} in the netlist")
    nets = set(re.findall(r"[^\s=]+", body.group(0)))
    missing = [net for net in dict.fromkeys(LATCH_NETS + DRIVEN_NETS) if net not in nets]
    if missing:
        raise JobError(f"{cell}: the netlist has no net {', '.join(missing)}, so the state cannot be set or checked")


def instance_node(port, index, shared=()):
    if port == "VSS":
        return "vss"
    if port == "VDD":
        return f"vdd{index}"
    return node(port) if port in shared else f"{node(port)}{index}"


def header(title, netlist, corner, cell, port_list, states, shared=()):
    """Models, netlist and one instance of the cell for each state, each on its own supply, with the
    latch nets of every instance set to its state for the first operating point."""
    lines = [f"* {title}", f".lib cornerMOShv.lib mos_{corner['process']}", f".include {netlist}",
             f".temp {corner['temp']:g}", "VSS vss 0 0"]
    nodesets = []
    for index, state in enumerate(states, 1):
        lines.append(f"VDD{index} vdd{index} 0 {corner['vdd']:g}")
        lines.append(f"X{index} {' '.join(instance_node(port, index, shared) for port in port_list)} {cell}")
        nodesets += [f"v(x{index}.{net})={corner['vdd'] if high else 0:g}" for net, high in state.levels().items()]
    lines.append(".nodeset " + " ".join(nodesets))
    return lines


def level(high, vdd):
    return f"{vdd if high else 0:g}"


# CLK TO Q

# Instance 1 captures a 1 and instance 2 a 0, both on the same CLK edge.
ARC_STATES = (State(False, True, False), State(False, False, True))
ARC_FIGURES = ("d", "s", "q", "v")


def arc_deck(cell, netlist, port_list, corner, slews, loads, settle=(SETTLE_NS, SETTLE_NS_PER_PF)):
    """CLK to Q at every grid point, one transient each, in which Q of instance 1 rises and Q of
    instance 2 falls on the one rising CLK edge. settle gives the window's allowance (ns, ns per pF).

    Each point prints 'keel I J', the time step in seconds and four figures of each edge, rise first:
    the 50 % delay, the 20 % to 80 % transition, the supply charge over the window and Q at its end."""
    vdd = corner["vdd"]
    middle = DELAY_THRESHOLD * vdd
    lines = header(f"{cell} CLK to Q at {corner['name']}, generated by keel/characterise/flop.py",
                   netlist, corner, cell, port_list, ARC_STATES, shared=("CLK",))
    lines.append(f"VCLK {node('CLK')} 0 pwl(0 0 0.1n 0)")
    for index, state in enumerate(ARC_STATES, 1):
        lines += [f"VD{index} {node('D')}{index} 0 dc {level(state.d, vdd)}", f"CL{index} {node('Q')}{index} 0 1f"]
    lines += deck.grid_sources(len(ARC_STATES))
    lines += [".control", "set num_threads=1"]
    t0 = START_NS
    outputs = ((1, "r", True), (2, "f", False))
    for i, slew in enumerate(slews):
        ramp = slew * RAMP_PER_SLEW
        for j, load in enumerate(loads):
            end = t0 + ramp + settle_ns(load, settle)
            lines += [
                f"alter CL1 capacitance = {load * 1e-12:.6e}",
                f"alter CL2 capacitance = {load * 1e-12:.6e}",
                f"alter @VCLK[pwl] = [ {deck.pwl(deck.ramp(t0, ramp, 0.0, vdd), 0.0)} ]",
                *deck.stepped_transient([(f"{node('Q')}{index}", rises, t0) for index, _, rises in outputs],
                                        vdd, end + 0.01),
            ]
            names = []
            for index, edge, rises in outputs:
                output = f"{node('Q')}{index}"
                sense = "rise" if rises else "fall"
                lines += [
                    f"meas tran d_{edge} trig v({node('CLK')}) val={middle:g} rise=1 "
                    f"targ v({output}) val={middle:g} {sense}=1 td={ps(t0)}",
                    deck.transition(f"s_{edge}", output, vdd, rises, t0),
                    f"meas tran q_{edge} integ i(VDD{index}) from={ps(t0)} to={ps(end)}",
                    f"meas tran v_{edge} find v({output}) at={ps(end)}",
                ]
                names += [f"{figure}_{edge}" for figure in ARC_FIGURES]
            lines.append(f"echo \"keel {i} {j} $step " + " ".join(f"$&{name}" for name in names) + "\"")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_arc(text, job_name, slews, loads):
    """Per edge (r, f): a dict of figure to 2-D list over the grid in SI units, with the step as 't'."""
    names = ARC_FIGURES + ("t",)
    tables = {edge: {figure: [[None] * len(loads) for _ in slews] for figure in names} for edge in "rf"}
    for fields in records(text, job_name, 3 + 2 * len(ARC_FIGURES)):
        i, j = int(fields[0]), int(fields[1])
        if fields[0] != i or fields[1] != j or not (0 <= i < len(slews) and 0 <= j < len(loads)):
            raise JobError(f"{job_name}: result at ({fields[0]:g}, {fields[1]:g}) lies outside the grid")
        if fields[2] <= 0:
            raise JobError(f"{job_name}: time step {fields[2]} at ({i}, {j}) is not positive")
        if tables["r"]["t"][i][j] is not None:
            raise JobError(f"{job_name}: two results at ({i}, {j})")
        for offset, edge in ((3, "r"), (3 + len(ARC_FIGURES), "f")):
            tables[edge]["t"][i][j] = fields[2]
            for k, figure in enumerate(ARC_FIGURES):
                tables[edge][figure][i][j] = fields[offset + k]
    for i in range(len(slews)):
        for j in range(len(loads)):
            if tables["r"]["t"][i][j] is None:
                raise JobError(f"{job_name}: no result at ({i}, {j})")
    return tables


def arc_tables(figures, clock_rise_pj, leakage_w, corner, slews, loads, job_name):
    """Delay, transition and energy tables of CLK to Q. The energy is the internal energy of the edge
    less the clock's own energy of a rising edge at that slew (pJ, by slew), which the CLK pin carries.
    leakage_w gives the static power of the state before the edge, Q rising first."""
    vdd = corner["vdd"]
    tables = {}
    for (edge, direction), static in zip((("r", "rise"), ("f", "fall")), leakage_w):
        rises = edge == "r"
        delay, slew, energy = [], [], []
        for i, slew_ns in enumerate(slews):
            delay.append([]), slew.append([]), energy.append([])
            for j, load in enumerate(loads):
                point = {figure: values[i][j] for figure, values in figures[edge].items()}
                tolerance = deck.settle_tolerance(load, vdd)
                if abs(point["v"] - (vdd if rises else 0.0)) > tolerance:
                    raise JobError(f"{job_name}: Q {abs(point['v'] - (vdd if rises else 0.0)) * 1e3:.3g} mV from its "
                                   f"rail at the end of the {direction} window at ({i}, {j}), past the settle "
                                   f"tolerance of {tolerance * 1e3:.3g} mV")
                if point["s"] < deck.LEAST_STEPS * point["t"]:
                    raise JobError(f"{job_name}: Q {direction} transition {point['s'] * 1e12:.3f} ps spans "
                                   f"{point['s'] / point['t']:.1f} steps of {point['t'] * 1e12:.4f} ps at ({i}, {j}), "
                                   f"fewer than {deck.LEAST_STEPS}")
                window = (slew_ns * RAMP_PER_SLEW + settle_ns(load)) * 1e-9
                internal = -vdd * point["q"] - static * window - (load * 1e-12 * vdd ** 2 if rises else 0.0)
                delay[i].append(point["d"] * 1e9)
                slew[i].append(point["s"] * 1e9)
                energy[i].append(internal * 1e12 - clock_rise_pj[i])
        tables[f"cell_{direction}"] = delay
        tables[f"{direction}_transition"] = slew
        tables[f"{direction}_power"] = energy
    return tables


# CLOCK AND DATA ENERGY

# The clock bench holds D at each level with Q equal to it, so no CLK edge moves Q.
CLOCK_STATES = (State(False, False, False), State(False, True, True))
# The data bench toggles D with CLK low (the master follows) and high (the master holds).
DATA_STATES = (State(False, False, False), State(True, False, False))
# Nets that a device holds at a rail in every resting state. The inner nodes of the keeper stacks are left
# out, because they float between two devices that are off.
DRIVEN_NETS = ("clkn", "clkp", "dn", "m", "mb", "s", "sb")
QUIET_FIGURES = ("q", "c", "v", *DRIVEN_NETS)


def quiet_deck(cell, netlist, port_list, corner, pin, slews, settle=QUIET_SETTLE_NS):
    """A rising and then a falling edge on pin (CLK or D) at every slew, in every state of its bench,
    which leaves Q where it is. Each edge's window is its ramp plus settle (ns).

    Each slew prints 'keel I', the time step in seconds and, for each state and then each edge (rise
    first), the supply charge over the edge's window, the charge drawn from the pin's source, Q at the
    window's end and each of DRIVEN_NETS there."""
    vdd = corner["vdd"]
    states = CLOCK_STATES if pin == "CLK" else DATA_STATES
    other = "D" if pin == "CLK" else "CLK"
    lines = header(f"{cell} {pin} energy at {corner['name']}, generated by keel/characterise/flop.py",
                   netlist, corner, cell, port_list, states)
    for index, state in enumerate(states, 1):
        held = state.d if pin == "CLK" else state.clk
        lines += [f"VP{index} {node(pin)}{index} 0 pwl(0 0 0.1n 0)",
                  f"VO{index} {node(other)}{index} 0 dc {level(held, vdd)}",
                  f"CL{index} {node('Q')}{index} 0 {QUIET_LOAD_PF * 1e-12:.6e}"]
    lines += [".control", "set num_threads=1", f"set step = {deck.LONGEST_STEP_NS * 1e-9:.6e}"]
    t0 = START_NS
    for i, slew in enumerate(slews):
        ramp = slew * RAMP_PER_SLEW
        window = ramp + settle
        t1, t2 = t0 + window, t0 + 2 * window
        lines += [f"alter @VP{index}[pwl] = [ {deck.pulse(t0, ramp, t1, vdd)} ]" for index in range(1, len(states) + 1)]
        lines.append(f"tran $step {ps(t2 + 0.01)} 0 $step")
        names = []
        for index in range(1, len(states) + 1):
            for edge, (start, end) in (("r", (t0, t1)), ("f", (t1, t2))):
                lines += [
                    f"meas tran q_{edge}{index} integ i(VDD{index}) from={ps(start)} to={ps(end)}",
                    f"meas tran c_{edge}{index} integ i(VP{index}) from={ps(start)} to={ps(end)}",
                    f"meas tran v_{edge}{index} find v({node('Q')}{index}) at={ps(end)}",
                    *(f"meas tran {net}_{edge}{index} find v(x{index}.{net}) at={ps(end)}" for net in DRIVEN_NETS),
                ]
                names += [f"{figure}_{edge}{index}" for figure in QUIET_FIGURES]
        lines.append(f"echo \"keel {i} $step " + " ".join(f"$&{name}" for name in names) + "\"")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_quiet(text, job_name, pin, slews, vdd, leakage_w, settle=QUIET_SETTLE_NS):
    """Per state of the bench, per edge (r, f): energy (pJ) and charge drawn from the pin (C) at every
    slew. leakage_w gives the static power of each state. Fails where Q moved or where Q or a driven net
    has not settled by the end of a window."""
    states = CLOCK_STATES if pin == "CLK" else DATA_STATES
    width = 2 + 2 * len(states) * len(QUIET_FIGURES)
    rows = indexed_rows(records(text, job_name, width), job_name, len(slews))
    found = [{edge: {"energy": [], "charge": []} for edge in "rf"} for _ in states]
    output_tolerance = deck.settle_tolerance(QUIET_LOAD_PF, vdd)
    net_tolerance = deck.settle_tolerance(0.0, vdd)
    for fields, slew in zip(rows, slews):
        if not 0 < fields[1] <= deck.LONGEST_STEP_NS * 1e-9 * (1 + 1e-6):
            raise JobError(f"{job_name}: time step {fields[1]:g} s at slew {slew:g} ns lies outside 0 to "
                           f"{deck.LONGEST_STEP_NS * 1e3:g} ps")
        window = (slew * RAMP_PER_SLEW + settle) * 1e-9
        values = iter(fields[2:])
        for state, static, entry in zip(states, leakage_w, found):
            for edge, direction in (("r", "rising"), ("f", "falling")):
                charge, drawn, output, *nets = (next(values) for _ in QUIET_FIGURES)
                if abs(output - (vdd if state.q else 0.0)) > output_tolerance:
                    raise JobError(f"{job_name}: Q moved to {output:.4f} V in state {state.when} at slew {slew:g} ns, "
                                   f"past the settle tolerance of {output_tolerance * 1e3:.3g} mV")
                for net, value in zip(DRIVEN_NETS, nets):
                    away = min(abs(value), abs(value - vdd))
                    if away > net_tolerance:
                        raise JobError(f"{job_name}: {net} {away * 1e3:.3g} mV from a rail at the end of the "
                                       f"{direction} window in state {state.when} at slew {slew:g} ns, past the "
                                       f"settle tolerance of {net_tolerance * 1e3:.3g} mV")
                entry[edge]["energy"].append((-vdd * charge - static * window) * 1e12)
                entry[edge]["charge"].append(drawn)
    return found


def indexed_rows(rows, job_name, count):
    found = [None] * count
    for fields in rows:
        index = int(fields[0])
        if fields[0] != index or not 0 <= index < count or found[index] is not None:
            raise JobError(f"{job_name}: unexpected result for slew {fields[0]:g}")
        found[index] = fields
    if None in found:
        raise JobError(f"{job_name}: no result for slew {found.index(None)}")
    return found


# LEAKAGE

LEAKAGE_STATES = tuple(State(values["CLK"], values["D"], values["Q"]) for values in logic.states(list(STATE_PINS)))


def leakage_deck(cell, netlist, port_list, corner):
    """Supply current of one instance in each stored state, every one in the same operating point.

    Each state prints 'keel INDEX', the current of its supply and Q."""
    vdd = corner["vdd"]
    lines = header(f"{cell} leakage at {corner['name']}, generated by keel/characterise/flop.py",
                   netlist, corner, cell, port_list, LEAKAGE_STATES)
    for index, state in enumerate(LEAKAGE_STATES, 1):
        lines += [f"VC{index} {node('CLK')}{index} 0 dc {level(state.clk, vdd)}",
                  f"VD{index} {node('D')}{index} 0 dc {level(state.d, vdd)}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo \"keel {index} $&vdd{index + 1}#branch $&v({node('Q')}{index + 1})\""
              for index in range(len(LEAKAGE_STATES))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_leakage(text, job_name, vdd):
    """Supply current (A) of each stored state. Fails where Q is not at the state's level."""
    rows = [None] * len(LEAKAGE_STATES)
    for fields in records(text, job_name, 3):
        index = int(fields[0])
        if fields[0] != index or not 0 <= index < len(rows) or rows[index] is not None:
            raise JobError(f"{job_name}: unexpected leakage result for state {fields[0]:g}")
        rows[index] = fields[1:]
    if None in rows:
        raise JobError(f"{job_name}: no leakage result for state {rows.index(None)}")
    currents = []
    for state, (current, output) in zip(LEAKAGE_STATES, rows):
        if abs(output - (vdd if state.q else 0.0)) > SETTLED * vdd:
            raise JobError(f"{job_name}: Q rests at {output:.3f} V in state {state.when}")
        currents.append(current)
    return currents


# SEARCHES
# A setup or hold search is centred on the race in the master between D and the clock phase that turns
# off the device of its pass gate that carries D's edge: clkn for a rising D (dn falls through the NMOS)
# and clkp for a falling D (dn rises through the PMOS). The first run measures D to m and CLK to that
# phase, and the bracket is the race plus MARGIN_NS, widened with both ramps.
MARGIN_NS = {"setup": 0.12, "hold": -0.04}
HALF_WIDTH_NS = 0.128
HALF_WIDTH_PER_RAMP = 1 / 16
# A pulse search runs from a runt of RUNT_NS to the CLK ramp plus LONG_NS.
RUNT_NS = 0.02


@dataclasses.dataclass(frozen=True)
class Search:
    """One bisection: of the setup or hold of a D edge (rise or fall), or of a high or low CLK pulse
    that stores a level (Q rises or falls)."""
    kind: str             # setup, hold, high or low
    edge: str             # rise or fall
    d_slew: float         # ns
    clk_slew: float       # ns
    load: float = QUIET_LOAD_PF

    @property
    def d_ramp(self):
        return self.d_slew * RAMP_PER_SLEW

    @property
    def clk_ramp(self):
        return self.clk_slew * RAMP_PER_SLEW

    @property
    def rises(self):
        """Whether Q rises on the capturing edge. Hold keeps D's level from before its edge."""
        return (self.edge == "rise") != (self.kind == "hold")

    @property
    def raced(self):
        return self.kind in ("setup", "hold")

    @property
    def phase(self):
        return "clkn" if self.edge == "rise" else "clkp"

    def bracket(self, race=None):
        """The failing and the passing end of the offset (ns), from the race (D to m and CLK to the phase,
        ns) of a setup or hold search."""
        if not self.raced:
            return (RUNT_NS, self.clk_ramp + LONG_NS)
        data, clock = race
        centre = (data - clock if self.kind == "setup" else clock - data) + MARGIN_NS[self.kind]
        half = HALF_WIDTH_NS + HALF_WIDTH_PER_RAMP * (self.d_ramp + self.clk_ramp)
        return (centre - half, centre + half)

    def timeline(self):
        """The CLK 50 % time of the capturing edge, the end of a run and the reference offset, in ns."""
        rd, rc = self.d_ramp, self.clk_ramp
        settle = settle_ns(self.load)
        if self.raced:
            # The setup reference's D edge starts at START_NS and ends LONG_NS before the CLK ramp.
            capture = START_NS + rd + rc / 2 + LONG_NS
            reference = rd / 2 + rc / 2 + LONG_NS
            return capture, capture + rc / 2 + settle, reference
        if self.kind == "high":
            capture = START_NS + rc / 2
            end = capture + self.bracket()[1] + rc / 2 + settle
            return capture, end, end - capture + rc
        reference = rc + LONG_NS
        capture = START_NS + rc / 2 + reference
        return capture, capture + rc / 2 + settle, reference

    def reaches(self, bracket):
        """Fails where the bracket needs an edge before START_NS."""
        _, _, reference = self.timeline()
        if self.kind == "setup" and bracket[1] > reference:
            raise JobError(f"the bracket's passing end {bracket[1]:.4f} ns lies past the long setup of {reference:.4f} ns")
        if self.kind == "hold" and bracket[0] < -reference:
            raise JobError(f"the bracket's failing end {bracket[0]:.4f} ns lies before D's edge can start")

    @property
    def start(self):
        """The stored state at time zero: Q at its old level, CLK high only for a low pulse."""
        new = self.rises
        if self.kind == "setup":
            return State(False, not new, not new)
        if self.kind == "hold":
            return State(False, new, not new)
        return State(self.kind == "low", new, not new)


def searches(slews):
    found = []
    index = constraint_slews(slews)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            found += [(kind, edge, i, j, Search(kind, edge, d_slew, clk_slew))
                      for i, d_slew in enumerate(index) for j, clk_slew in enumerate(index)]
    for kind in ("high", "low"):
        for edge in ("rise", "fall"):
            found += [(kind, edge, 0, j, Search(kind, edge, index[1], clk_slew)) for j, clk_slew in enumerate(index)]
    return found


def seconds(value_ns):
    return f"{value_ns * 1e-9:.9e}"


def clock_lines(spec, vdd):
    """Control lines that set CLK for the offset x and the capturing edge's 50 % time, capture (s)."""
    rc, high = spec.clk_ramp * 1e-9, f"{vdd:g}"
    rise_start, rise_end = f"capture - {rc / 2:.9e}", f"capture + {rc / 2:.9e}"
    lines = [f"  let rise_start = {rise_start}", f"  let rise_end = {rise_end}"]
    if spec.raced:
        return lines + [f"  alter @VC1[pwl] = [ 0 0 $&rise_start 0 $&rise_end {high} ]"]
    # A pulse shorter than the CLK ramp is a runt, whose two ramps meet half way between its 50 % times.
    sign = "+" if spec.kind == "high" else "-"
    lines += [f"  let fall_start = rise_start {sign} x",
              f"  let fall_end = rise_end {sign} x",
              f"  let apex = capture {sign} x / 2",
              f"  let peak = {vdd:g} * ({rc:.9e} {sign} x) / {2 * rc:.9e}",
              f"  if x < {rc:.9e}"]
    if spec.kind == "high":
        lines += ["    alter @VC1[pwl] = [ 0 0 $&rise_start 0 $&apex $&peak $&fall_end 0 ]", "  else",
                  f"    alter @VC1[pwl] = [ 0 0 $&rise_start 0 $&rise_end {high} $&fall_start {high} $&fall_end 0 ]"]
    else:
        lines += [f"    alter @VC1[pwl] = [ 0 {high} $&fall_start {high} $&apex $&peak $&rise_end {high} ]", "  else",
                  f"    alter @VC1[pwl] = [ 0 {high} $&fall_start {high} $&fall_end 0 $&rise_start 0 $&rise_end {high} ]"]
    return lines + ["  end"]


def data_lines(spec, vdd):
    """Control lines that set D for the offset x and the capturing edge's 50 % time, capture (s)."""
    start = spec.start
    if not spec.raced:
        return [f"  alter @VD1[pwl] = [ 0 {level(start.d, vdd)} ]"]
    rd = spec.d_ramp * 1e-9
    before, after = level(start.d, vdd), level(not start.d, vdd)
    sign = "-" if spec.kind == "setup" else "+"
    return [f"  let edge_start = capture - {rd / 2:.9e} {sign} x",
            f"  let edge_end = capture + {rd / 2:.9e} {sign} x",
            f"  alter @VD1[pwl] = [ 0 {before} $&edge_start {before} $&edge_end {after} ]"]


def time_lines(spec, reference_capture, reference_end):
    """Control lines that set the capturing edge's 50 % time, capture, and the end of the run, end (s),
    for the offset x. The reference keeps the times of spec.timeline. A trial starts its first edge at
    SHARP_NS, since the circuit rests until then. It ends once Q of a run pushed out by search.PUSH_OUT
    would have settled, counted from the last 50 % time of CLK or D as the reference's Q settled from its
    capture ('settled', s), plus TRIAL_MARGIN_NS."""
    rd, rc = spec.d_ramp * 1e-9, spec.clk_ramp * 1e-9
    origin = SHARP_NS * 1e-9
    if spec.kind in ("setup", "hold"):
        # D's edge starts before the CLK ramp where the offset is long enough.
        data = f"x + {rd / 2:.9e}" if spec.kind == "setup" else f"{rd / 2:.9e} - x"
        last = "capture - x" if spec.kind == "setup" else "capture + x"
        lines = [f"  let capture = {origin + rc / 2:.9e}",
                 f"  if {data} > {rc / 2:.9e}", f"    let capture = {origin:.9e} + {data}", "  end",
                 "  let last_edge = capture", f"  if {last} > capture", f"    let last_edge = {last}", "  end"]
    elif spec.kind == "high":
        lines = [f"  let capture = {origin + rc / 2:.9e}", "  let last_edge = capture + x"]
    else:
        lines = [f"  let capture = {origin + rc / 2:.9e} + x", "  let last_edge = capture"]
    return lines + [f"  let end = last_edge + {1 + search.PUSH_OUT:g} * $settled + {TRIAL_MARGIN_NS * 1e-9:.9e}",
                    "  if k = 0", f"    let capture = {seconds(reference_capture)}",
                    f"    let end = {seconds(reference_end)}", "  end"]


def race_lines(spec, vdd):
    """Meas lines of the race in the first run: D to m, and CLK to the phase of the pass gate device."""
    middle = DELAY_THRESHOLD * vdd
    data = "rise" if spec.edge == "rise" else "fall"
    held = "fall" if spec.edge == "rise" else "rise"
    phase = "fall" if spec.phase == "clkn" else "rise"
    return [f"    meas tran data trig v({node('D')}1) val={middle:g} {data}=1 targ v(x1.m) val={middle:g} {held}=1",
            f"    meas tran clock trig v({node('CLK')}1) val={middle:g} rise=1 "
            f"targ v(x1.{spec.phase}) val={middle:g} {phase}=1"]


def hold_reference_lines(spec, vdd, capture):
    """The hold reference: D makes the hold edge long before the CLK edge, which gives the race, and comes
    back sharply LONG_NS later, then holds through the capturing edge."""
    rd, rc = spec.d_ramp, spec.clk_ramp
    before, after = level(spec.start.d, vdd), level(not spec.start.d, vdd)
    back = START_NS + rd + LONG_NS
    return [f"    alter @VD1[pwl] = [ 0 {before} {ps(START_NS)} {before} {ps(START_NS + rd)} {after} "
            f"{ps(back)} {after} {ps(back + SHARP_NS)} {before} ]",
            f"    alter @VC1[pwl] = [ 0 0 {ps(capture - rc / 2)} 0 {ps(capture + rc / 2)} {vdd:g} ]"]


def hold_reference_capture(spec):
    return spec.timeline()[0] + LONG_NS + SHARP_NS


def search_deck(cell, netlist, port_list, corner, spec):
    """One bisection in one ngspice run: a reference run at the long offset, the bracket's failing and
    passing ends and search.STEPS midpoints, each narrowing the bracket by the pass criterion.

    The reference run prints 'keel step', the step of the search and Q's 20 % to 80 % transition at the
    ceiling and at that step, in seconds. Each run prints 'keel run INDEX', its offset and CLK to Q delay
    in seconds (-1 where Q did not end at its new level), Q before the capturing edge, at the end and at
    its furthest excursion back, and its time step in seconds.
    A setup or hold search prints 'keel race' and the race of its reference run, D to m and CLK to the
    phase, in seconds, and takes its bracket from there."""
    vdd = corner["vdd"]
    middle = DELAY_THRESHOLD * vdd
    capture, end, reference = spec.timeline()
    old, new = (0.0, vdd) if spec.rises else (vdd, 0.0)
    sense, extreme, holds = ("rise", "min", ">=") if spec.rises else ("fall", "max", "<=")
    start = spec.start
    lines = header(f"{cell} {spec.kind} search, {spec.edge}, D slew {spec.d_slew:g} ns, CLK slew "
                   f"{spec.clk_slew:g} ns at {corner['name']}, generated by keel/characterise/flop.py",
                   netlist, corner, cell, port_list, [start])
    lines += [f"VC1 {node('CLK')}1 0 pwl(0 {level(start.clk, vdd)} 0.1n {level(start.clk, vdd)})",
              f"VD1 {node('D')}1 0 pwl(0 {level(start.d, vdd)} 0.1n {level(start.d, vdd)})",
              f"CL1 {node('Q')}1 0 {spec.load * 1e-12:.6e}",
              ".control", "set num_threads=1", "set reference = \"0\"", "set settled = \"0\""]
    if not spec.raced:
        fail_end, pass_end = spec.bracket()
        lines += [f"set lo = \"{seconds(fail_end)}\"", f"set hi = \"{seconds(pass_end)}\""]
    lines += ["let k = 0", f"while k < {search.STEPS + 3}",
              "  if k = 0", f"    let x = {seconds(reference)}", "  end",
              "  if k = 1", "    let x = $lo", "  end",
              "  if k = 2", "    let x = $hi", "  end",
              "  if k > 2", "    let x = ($lo + $hi) / 2", "  end"]

    # Times of the run, which the hold reference moves
    reference_capture, reference_end = capture, end
    if spec.kind == "hold":
        reference_capture = hold_reference_capture(spec)
        reference_end = reference_capture + spec.clk_ramp / 2 + settle_ns(spec.load)
    lines += time_lines(spec, reference_capture, reference_end) + clock_lines(spec, vdd) + data_lines(spec, vdd)
    if spec.kind == "hold":
        lines += ["  if k = 0", *hold_reference_lines(spec, vdd, reference_capture), "  end"]

    # The reference run sets the search's step from its Q edge, and every trial takes the same step, since
    # a failing trial has no Q edge to follow.
    reference_edge = reference_capture - spec.clk_ramp / 2
    output = f"{node('Q')}1"
    lines += [f"  let before_edge = capture - {spec.clk_ramp / 2 * 1e-9:.9e}",
              "  let stop = end + 1e-11",
              "  if k = 0",
              f"    set step = {deck.LONGEST_STEP_NS * 1e-9:.6e}",
              f"    tran $step {ps(reference_end + 0.01)} 0 $step",
              "    " + deck.transition("first", output, vdd, spec.rises, reference_edge),
              "    set first = \"$&first\"",
              f"    let fine = first / {deck.STEPS_PER_EDGE}",
              "    if fine < $step",
              "      set step = \"$&fine\"",
              f"      tran $step {ps(reference_end + 0.01)} 0 $step",
              "    end",
              "    " + deck.transition("transition", output, vdd, spec.rises, reference_edge),
              "    echo \"keel step $step $first $&transition\"",
              f"    meas tran last when v({output})={new - (1 if spec.rises else -1) * SETTLED * vdd:g} cross=LAST",
              "    let last = last - capture",
              "    set settled = \"$&last\"",
              "  else",
              "    tran $step $&stop 0 $step",
              "  end",
              f"  meas tran before find v({node('Q')}1) at=$&before_edge",
              f"  meas tran after find v({node('Q')}1) at=$&end",
              "  let delay = -1",
              f"  let back = {old:g}",
              "  let from_edge = before_edge - 1e-12",
              f"  if abs(after - {new:g}) <= {SETTLED * vdd:g}",
              f"    meas tran delay trig v({node('CLK')}1) val={middle:g} rise=1 td=$&from_edge "
              f"targ v({node('Q')}1) val={middle:g} {sense}=1 td=$&from_edge",
              "    let from = capture + delay + 1e-12",
              f"    meas tran back {extreme} v({node('Q')}1) from=$&from to=$&end",
              "  end",
              "  let ok = 0",
              "  if delay > 0",
              f"    if back {holds} {middle:g}",
              f"      if delay <= {1 + search.PUSH_OUT:g} * $reference",
              "        let ok = 1",
              "      end",
              "    end",
              "  end",
              "  if k = 0",
              "    set reference = \"$&delay\""]
    if spec.raced:
        half = HALF_WIDTH_NS + HALF_WIDTH_PER_RAMP * (spec.d_ramp + spec.clk_ramp)
        lines += [*race_lines(spec, vdd),
                  "    echo \"keel race $&data $&clock\"",
                  f"    let centre = {'data - clock' if spec.kind == 'setup' else 'clock - data'} + {MARGIN_NS[spec.kind] * 1e-9:.9e}",
                  f"    let low = centre - {half * 1e-9:.9e}",
                  f"    let high = centre + {half * 1e-9:.9e}",
                  "    set lo = \"$&low\"",
                  "    set hi = \"$&high\""]
    lines += ["  end",
              "  if k > 2",
              "    if ok",
              "      set hi = \"$&x\"",
              "    else",
              "      set lo = \"$&x\"",
              "    end",
              "  end",
              "  echo \"keel run $&k $&x $&delay $&before $&after $&back $step\"",
              "  destroy all",
              "  let k = k + 1",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def race(text, job_name):
    """D to m and CLK to the phase (ns) of a setup or hold search's 'keel race' line."""
    found = [line.split()[2:] for line in text.splitlines() if line.startswith("keel race")]
    if len(found) != 1 or len(found[0]) != 2:
        raise JobError(f"{job_name}: {'no' if not found else 'a garbled' if len(found) == 1 else len(found)} race line"
                       + ("s" if len(found) > 1 else ""))
    return tuple(number(field, job_name) * 1e9 for field in found[0])


def constraint(text, job_name, spec, vdd):
    """The constraint (ns), its reference CLK to Q delay (ns), the bracket and the step (ns) of one search's log."""
    bracket = spec.bracket(race(text, job_name)) if spec.raced else spec.bracket()
    try:
        spec.reaches(bracket)
    except JobError as error:
        raise JobError(f"{job_name}: {error}") from None
    return (*search.replay(text, job_name, bracket, spec.timeline()[2], spec.rises, vdd), bracket)


# JOBS AND RESULTS

def jobs(corner, cell, netlist, port_list, slews, loads):
    """Every ngspice job of one flop at one corner, each tagged with what it measures."""
    latch_nets(netlist.read_text(), cell)
    prefix = f"{corner['name']}/{cell}"
    found = [
        (f"{prefix}/CLK_Q", arc_deck(cell, netlist, port_list, corner, slews, loads), ("arc",)),
        (f"{prefix}/CLK_energy", quiet_deck(cell, netlist, port_list, corner, "CLK", slews), ("quiet", "CLK")),
        (f"{prefix}/D_energy", quiet_deck(cell, netlist, port_list, corner, "D", slews), ("quiet", "D")),
        (f"{prefix}/leakage", leakage_deck(cell, netlist, port_list, corner), ("leakage",)),
    ]
    for kind, edge, i, j, spec in searches(slews):
        name = f"{prefix}/{kind}_{edge}_{i}_{j}"
        found.append((name, search_deck(cell, netlist, port_list, corner, spec), ("search", kind, edge, i, j, spec)))
    return found


def pin_capacitance(found, middle, vdd):
    """Rise and fall capacitance (pF) of a pin: the charge over the swing at the middle slew, the larger of
    its bench's states."""
    return {f"{direction}_capacitance": max(abs(entry[edge]["charge"][middle]) for entry in found) / vdd * 1e12
            for edge, direction in (("r", "rise"), ("f", "fall"))}


def wider(rise, fall):
    """At each CLK slew the wider of the pulses that store a 1 and a 0, since a pulse must store either."""
    return [max(first, second) for first, second in zip(rise, fall)]


def results(cell, tagged, texts, corner, slews, loads, leakage_floor_nw):
    """The record of a flop at one corner for keel/liberty.py, from the logs of its jobs.

    tagged maps each job name to the tag that jobs() gave it."""
    vdd = corner["vdd"]
    by_tag = {tag[:2] if tag[0] == "quiet" else tag[:1]: name
              for name, tag in tagged.items() if tag[0] != "search"}
    for needed in (("arc",), ("quiet", "CLK"), ("quiet", "D"), ("leakage",)):
        if needed not in by_tag:
            raise JobError(f"{corner['name']}/{cell}: no {' '.join(needed)} job")

    # LEAKAGE
    name = by_tag[("leakage",)]
    static, leakage = {}, []
    for state, current in zip(LEAKAGE_STATES, parse_leakage(texts[name], name, vdd)):
        power = -current * vdd
        if power * 1e9 < -leakage_floor_nw:
            raise JobError(f"{name}: the supply takes in {-power * 1e9:.3g} nW in state {state.when}")
        static[state] = abs(power)
        leakage.append({"when": state.when, "value": abs(power) * 1e9})

    # CLOCK AND DATA
    middle = grid.middle(slews, loads)[0]
    quiet, inputs = {}, {}
    for pin, states in (("CLK", CLOCK_STATES), ("D", DATA_STATES)):
        name = by_tag[("quiet", pin)]
        quiet[pin] = parse_quiet(texts[name], name, pin, slews, vdd, [static[state] for state in states])
        inputs[pin] = pin_capacitance(quiet[pin], middle, vdd)
    inputs["CLK"]["clock"] = True
    clock = {edge: [sum(entry[edge]["energy"][i] for entry in quiet["CLK"]) / len(CLOCK_STATES) for i in range(len(slews))]
             for edge in "rf"}
    powers = [{"pin": "CLK", "when": "", "rise_power": clock["r"], "fall_power": clock["f"]}]
    powers += [{"pin": "D", "when": logic.when({"CLK": state.clk}), "rise_power": entry["r"]["energy"],
                "fall_power": entry["f"]["energy"]} for state, entry in zip(DATA_STATES, quiet["D"])]

    # CLK TO Q
    name = by_tag[("arc",)]
    tables = arc_tables(parse_arc(texts[name], name, slews, loads), clock["r"], [static[state] for state in ARC_STATES],
                        corner, slews, loads, name)
    arc = {"related": "CLK", "output": "Q", "sense": "non_unate", "type": "rising_edge", **tables}

    # CONSTRAINTS
    index = constraint_slews(slews)
    size = len(index)
    values = {kind: {edge: [[None] * size for _ in range(size)] for edge in ("rise", "fall")}
              for kind in ("setup", "hold", "high", "low")}
    details = []
    for name, tag in tagged.items():
        if tag[0] != "search":
            continue
        _, kind, edge, i, j, spec = tag
        value, reference, step, bracket = constraint(texts[name], name, spec, vdd)
        values[kind][edge][i][j] = value
        details.append({"kind": kind, "edge": edge, "d_slew_ns": spec.d_slew, "clk_slew_ns": spec.clk_slew,
                        "bracket_ns": list(bracket), "value_ns": value, "reference_ns": reference, "step_ns": step})
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            if any(value is None for row in values[kind][edge] for value in row):
                raise JobError(f"{corner['name']}/{cell}: the {kind} {edge} table is incomplete")
    pulses = {}
    for kind in ("high", "low"):
        rise, fall = (values[kind][edge][0] for edge in ("rise", "fall"))
        if None in rise + fall:
            raise JobError(f"{corner['name']}/{cell}: the {kind} pulse widths are incomplete")
        pulses[kind] = wider(rise, fall)
    constraints = [
        {"pin": "D", "related": "CLK", "type": "setup_rising",
         "rise_constraint": values["setup"]["rise"], "fall_constraint": values["setup"]["fall"]},
        {"pin": "D", "related": "CLK", "type": "hold_rising",
         "rise_constraint": values["hold"]["rise"], "fall_constraint": values["hold"]["fall"]},
        {"pin": "CLK", "related": "CLK", "type": "min_pulse_width",
         "rise_constraint": pulses["high"], "fall_constraint": pulses["low"]},
    ]
    return {"inputs": inputs, "arcs": [arc], "constraints": constraints, "constraint_slews_ns": list(index),
            "internal_power": powers, "leakage": leakage, "searches": details}
