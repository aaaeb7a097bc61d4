import re

from keel.characterise.grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

# Time from the start of the run to the first input edge, ns
START_NS = 0.1
# The straight input ramp of a 20 % to 80 % slew s runs from rail to rail in s / 0.6.
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)
# Each ramp is a PWL source of RAMP_PIECES equal straight pieces. Every corner is a breakpoint, so the
# solver takes a point at each even at a coarse step, and the input's charge is resolved.
RAMP_PIECES = 20
# Flat corners after each ramp, in ps from its end. The inner nodes of a stack answer a sharp edge within
# about 100 ps, and at the 20 ps ceiling the solver took too few points there: keel_hv_nor3_1 B to Y at
# ff, 5 ps and 60 fF, read a fall energy 0.22 fJ from the 0.25 ps reference, and 0.05 fJ with these corners.
TAIL_PS = (1, 2, 4, 8, 16, 32, 64, 128)

# SETTLING
# An edge's window is its ramp plus SETTLE_NS plus SETTLE_NS_PER_PF of load. The output must end it
# within the settle tolerance of its rail: the level at which the charge still to move on the load and
# on the cell's own output, OWN_PF, is worth ENERGY_BOUND_FJ. A window too short fails the job, never
# the figure.
# The numbers come from long-window runs of every logic cell at tt, ss and ff over the whole grid: the
# slowest tail is the NOR3 of keel_hv_nor3_1 and keel_hv_spare_1 at ss, falling input at 5 ps, which needs
# 0.66 ns at 1 fF, 1.72 ns at 15 fF and 11.83 ns at 120 fF.
SETTLE_NS = 1.5
SETTLE_NS_PER_PF = 105.0
ENERGY_BOUND_FJ = 0.1
OWN_PF = 0.005

# TIME STEP
# ngspice's meas interpolates linearly between time points, so an output edge that spans only a few
# points reads long. Each run goes first at the ceiling, LONGEST_STEP_NS. Where a twentieth of the
# shortest output transition that the first pass found is finer, the run goes again at the same ceiling
# with a PWL source of its own for each edge, whose corners, a fine step apart, are breakpoints over the
# edge and GRID_MARGIN_NS either side of it. The solver takes a point at every corner, so the edge gets
# the fine step and the rest of the window keeps the ceiling.
STEPS_PER_EDGE = 20
LONGEST_STEP_NS = 0.02
# Twice the ceiling, which bounds how far the first pass can misplace an edge
GRID_MARGIN_NS = 0.04
# A transition in the tables that spans fewer steps than this fails its job.
LEAST_STEPS = 10

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def ports(netlist_text, cell):
    for name, rest in SUBCKT.findall(netlist_text):
        if name == cell:
            return rest.split()
    raise ValueError(f"no .subckt {cell} in the netlist")


def node(port):
    return {"VDD": "vdd", "VSS": "vss"}.get(port, f"n_{port}")


def header(title, netlist, corner, cell, port_list, diodes=False):
    return [
        f"* {title}",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        *([f".lib cornerDIO.lib dio_{corner['process']}"] if diodes else []),
        f".include {netlist}",
        f".temp {corner['temp']:g}",
        f"VDD vdd 0 {corner['vdd']:g}",
        "VSS vss 0 0",
        f"X1 {' '.join(node(port) for port in port_list)} {cell}",
    ]


def window_ns(slew, load, settle_ns=SETTLE_NS, settle_ns_per_pf=SETTLE_NS_PER_PF):
    return slew * RAMP_PER_SLEW + settle_ns + settle_ns_per_pf * load


def settle_tolerance(load, vdd):
    """Volts from its rail at which an output into load (pF) counts as settled."""
    return ENERGY_BOUND_FJ * 1e-15 / vdd / ((load + OWN_PF) * 1e-12)


def ps(value_ns):
    return f"{value_ns * 1000:.4f}p"


def ramp(start_ns, length_ns, first, second):
    """Corners (ns, V) of a straight ramp from first to second in RAMP_PIECES equal pieces, then held at
    second with a corner at each of TAIL_PS after its end."""
    end = start_ns + length_ns
    return ([(start_ns + length_ns * k / RAMP_PIECES, first + (second - first) * k / RAMP_PIECES)
             for k in range(RAMP_PIECES + 1)] + [(end + after * 1e-3, second) for after in TAIL_PS])


def pwl(corners, level):
    """PWL values from time zero at level through the corners (ns, V), for an instance line or an alter."""
    return " ".join([f"0 {level:g}", *(f"{ps(time)} {value:.6g}" for time, value in corners)])


def pulse(start_ns, length_ns, back_ns, vdd, high_first=False):
    """PWL values of a ramp at start_ns and its return at back_ns, each length_ns long, from 0 V (or vdd)."""
    low, high = (vdd, 0.0) if high_first else (0.0, vdd)
    return pwl(ramp(start_ns, length_ns, low, high) + ramp(back_ns, length_ns, high, low), low)


def transition(name, node_name, vdd, rises, after_ns=None):
    """meas line of the 20 % to 80 % transition of one output edge, the first one after after_ns if given."""
    first, second = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if rises else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
    sense = "rise" if rises else "fall"
    delay = "" if after_ns is None else f" td={ps(after_ns)}"
    return (f"meas tran {name} trig v({node_name}) val={first:g} {sense}=1{delay} "
            f"targ v({node_name}) val={second:g} {sense}=1{delay}")


def grid_sources(count):
    """Netlist lines of the breakpoint sources of stepped_transient, one for each of count edges."""
    return [line for index in range(count)
            for line in (f"VGRID{index} stepgrid{index} 0 pwl(0 0 1 0)", f"RGRID{index} stepgrid{index} 0 1k")]


def stepped_transient(edges, vdd, stop_ns, indent="", whole=False):
    """Control lines of a transient whose step follows the output edges. The deck must hold
    grid_sources(len(edges)).

    edges lists (node, rises, after_ns) of every output edge of the run, each of which must happen. The
    first pass runs at LONGEST_STEP_NS; the second, where it is finer, puts a corner every twentieth of the
    shortest of them over each edge, or with whole takes that step as the ceiling of the whole run, for a
    bench that reads its waveform away from the edges. The step used is left in the variable 'step', in
    seconds."""
    lines = [] if whole else [f"alter @VGRID{index}[pwl] = [ 0 0 1 0 ]" for index in range(len(edges))]
    lines += [f"set step = {LONGEST_STEP_NS * 1e-9:.6e}", f"tran $step {ps(stop_ns)} 0 $step"]
    for index, (node_name, rises, after_ns) in enumerate(edges):
        first, second = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if rises else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        sense = "rise" if rises else "fall"
        delay = "" if after_ns is None else f" td={ps(after_ns)}"
        lines += [transition(f"edge{index}", node_name, vdd, rises, after_ns),
                  f"meas tran start{index} when v({node_name})={first:g} {sense}=1{delay}",
                  f"meas tran end{index} when v({node_name})={second:g} {sense}=1{delay}"]
    lines.append(f"let fine = edge0 / {STEPS_PER_EDGE}")
    for index in range(1, len(edges)):
        lines += [f"if edge{index} / {STEPS_PER_EDGE} < fine", f"  let fine = edge{index} / {STEPS_PER_EDGE}", "end"]
    lines += ["if fine < $step", '  set step = "$&fine"']
    if whole:
        return [indent + line for line in lines + [f"  tran $step {ps(stop_ns)} 0 $step", "end"]]
    for index in range(len(edges)):
        lines += [f"  let corner = start{index} - {GRID_MARGIN_NS * 1e-9:.6e}",
                  f"  let last = end{index} + {GRID_MARGIN_NS * 1e-9:.6e}",
                  '  set grid = ""',
                  "  while corner < last",
                  '    set grid = "$grid $&corner 0"',
                  "    let corner = corner + fine",
                  "  end",
                  f"  alter @VGRID{index}[pwl] = [ 0 0 $grid ]"]
    lines += [f"  tran {LONGEST_STEP_NS * 1e-9:.6e} {ps(stop_ns)} 0 {LONGEST_STEP_NS * 1e-9:.6e}", "end"]
    return [indent + line for line in lines]


def arc_deck(cell, netlist, port_list, corner, pin, output, sides, slews, loads, diodes=False, settle=None,
             fixed_step_ns=None):
    """One arc, both input edges, every side state and grid point, in one ngspice run.

    settle gives the window's allowance (ns, ns per pF) where it is not the characteriser's, and
    fixed_step_ns a single pass at that ceiling in place of the output-edge rule, for a reference deck.

    Each run prints 'keel STATE I J', the time step in seconds and twelve figures: for the rising
    and then the falling input, the 50 % delay, the 20 % to 80 % output transition, the supply
    charge over the edge's window, the supply current at the window's end, the output voltage there and the charge
    drawn from the input source."""
    vdd = corner["vdd"]
    lines = header(f"{cell} {pin} to {output} at {corner['name']}, generated by keel/characterise/deck.py",
                   netlist, corner, cell, port_list, diodes)
    # Every other input has a level in each side state. The cell's other outputs are left free.
    inputs = [port for port in port_list if port in sides[0][0]]
    lines.append(f"VIN {node(pin)} 0 pwl({pulse(START_NS, 0.1, 0.5, 0.0)})")
    for name in inputs:
        lines.append(f"V{name} {node(name)} 0 dc 0")
    lines.append(f"CL {node(output)} 0 1f")
    lines += grid_sources(2)
    lines += [".control", "set num_threads=1"]
    middle = DELAY_THRESHOLD * vdd
    for index, (side, sense) in enumerate(sides):
        for name in inputs:
            lines.append(f"alter V{name} dc = {vdd if side[name] else 0:g}")
        rises = sense == "positive_unate"
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                length = slew * RAMP_PER_SLEW
                window = window_ns(slew, load, *(settle or (SETTLE_NS, SETTLE_NS_PER_PF)))
                t0, t1 = START_NS, START_NS + window
                t2 = t1 + window
                lines += [
                    f"alter CL capacitance = {load * 1e-12:.6e}",
                    f"alter @VIN[pwl] = [ {pulse(t0, length, t1, vdd)} ]",
                ]
                if fixed_step_ns is None:
                    lines += stepped_transient([(node(output), rises, None), (node(output), not rises, None)],
                                               vdd, t2 + 0.01)
                else:
                    lines += [f"set step = {fixed_step_ns * 1e-9:.6e}", f"tran $step {ps(t2 + 0.01)} 0 $step"]
                names = []
                for edge, (start, end) in (("r", (t0, t1)), ("f", (t1, t2))):
                    input_dir = "rise" if edge == "r" else "fall"
                    out_rises = rises == (edge == "r")
                    out_dir = "rise" if out_rises else "fall"
                    lines += [
                        f"meas tran d_{edge} trig v({node(pin)}) val={middle:g} {input_dir}=1 "
                        f"targ v({node(output)}) val={middle:g} {out_dir}=1",
                        transition(f"s_{edge}", node(output), vdd, out_rises),
                        f"meas tran q_{edge} integ i(VDD) from={ps(start)} to={ps(end)}",
                        f"meas tran i_{edge} avg i(VDD) from={ps(end - 0.05)} to={ps(end)}",
                        f"meas tran v_{edge} find v({node(output)}) at={ps(end)}",
                        f"meas tran c_{edge} integ i(VIN) from={ps(start)} to={ps(end)}",
                    ]
                    names += [f"d_{edge}", f"s_{edge}", f"q_{edge}", f"i_{edge}", f"v_{edge}", f"c_{edge}"]
                lines.append(f"echo \"keel {index} {i} {j} $step " + " ".join(f"$&{name}" for name in names) + "\"")
                # Each point's plots are dropped, so that a long job does not hold every waveform.
                lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, netlist, port_list, corner, inputs, input_states, from_inputs=False, diodes=False):
    """Supply current of the cell in every input state, one operating point each. With from_inputs the
    current of every input source at vdd is added, for a cell whose inputs draw the power (a diode)."""
    vdd = corner["vdd"]
    lines = header(f"{cell} leakage at {corner['name']}, generated by keel/characterise/deck.py",
                   netlist, corner, cell, port_list, diodes)
    for name in inputs:
        lines.append(f"V{name} {node(name)} 0 dc 0")
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(input_states):
        for name in inputs:
            lines.append(f"alter V{name} dc = {vdd if state[name] else 0:g}")
        drawn = "".join(f" + v{name.lower()}#branch" for name in inputs if from_inputs and state[name])
        lines += ["op", f"let leak = vdd#branch{drawn}", f"echo \"keel {index} $&leak\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# HELD OUTPUTS
# An output of a cell with no input holds one level, so its own capacitance is taken in small signal
# there: the imaginary part of the pin's admittance at PIN_HZ over 2 pi PIN_HZ. A full swing would
# fight the device that holds the pin.
PIN_HZ = 1e6


def pins_deck(cell, netlist, port_list, corner, levels, diodes=False):
    """Every output held at its level (True is vdd) by its own source, one output after another.

    Each output prints 'keel INDEX', the DC current that its source drives into the pin and the real
    and imaginary parts of the pin's admittance at PIN_HZ, the other outputs held still."""
    vdd = corner["vdd"]
    lines = header(f"{cell} held outputs at {corner['name']}, generated by keel/characterise/deck.py",
                   netlist, corner, cell, port_list, diodes)
    for name, high in levels.items():
        lines.append(f"V{name} {node(name)} 0 dc {vdd if high else 0:g} ac 0")
    lines += [".control", "set num_threads=1", "op"]
    for index, name in enumerate(levels):
        lines += [f"let current{index} = -v{name.lower()}#branch", f"set held{index} = \"$&current{index}\""]
    for index, name in enumerate(levels):
        lines += [f"alter @V{other}[acmag] = {1 if other == name else 0}" for other in levels]
        lines += [
            f"ac lin 1 {PIN_HZ:g} {PIN_HZ:g}",
            f"let admittance = -v{name.lower()}#branch",
            "let conductance = real(admittance)",
            "let susceptance = imag(admittance)",
            f"echo \"keel {index} $held{index} $&conductance $&susceptance\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"



# INPUTS OF A CELL WITH NO OUTPUT
# A transient through the kit's dantenna stalls. Its current steps where ngspice's diode changes from
# the forward branch to the reverse one with the soft breakdown term (nbv), at -3 vt, and the model's
# 0.7 us transit time turns the step into charge. The charge over the swing is therefore integrated from
# the pin's small-signal capacitance at evenly spaced levels, which gives the same charge for a
# quasi-static model.
SWEEP_STEPS = 32


def input_deck(cell, netlist, port_list, corner, pin, inputs, diodes=False):
    """One input held at SWEEP_STEPS + 1 levels from 0 to vdd, the other inputs low.

    Each level prints 'keel INDEX', the level and the imaginary part of the pin's admittance at PIN_HZ."""
    vdd = corner["vdd"]
    lines = header(f"{cell} {pin} capacitance at {corner['name']}, generated by keel/characterise/deck.py",
                   netlist, corner, cell, port_list, diodes)
    lines.append(f"VIN {node(pin)} 0 dc 0 ac 1")
    lines += [f"V{name} {node(name)} 0 dc 0" for name in inputs if name != pin]
    lines += [".control", "set num_threads=1"]
    for index in range(SWEEP_STEPS + 1):
        level = vdd * index / SWEEP_STEPS
        lines += [
            f"alter VIN dc = {level:.6g}",
            f"ac lin 1 {PIN_HZ:g} {PIN_HZ:g}",
            "let susceptance = imag(-vin#branch)",
            f"echo \"keel {index} {level:.6g} $&susceptance\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
