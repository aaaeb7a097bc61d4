from keel import layers, stack
from keel.cells.draw import Contact, Gate, Sheet, frame, poly_pad, strip
from keel.cells.logic import VIA_HALF, rail_strip, strip_span
from keel.template import TEMPLATE as T, snap

SITES = 25
STRIP_SPACE = 0.21       # Act.b
EDGE_MARGIN = 0.155      # NMOS Activ to a side edge, which leaves pSD.c (0.18) to the narrower PMOS strip
SLACK = 1e-9

# WIRING TRACKS
# Horizontal Metal1 between the device bands, by the bottom edge of each wire. The first lies one Metal1
# space above the contact straps of a 0.50 um NMOS, and the last ends 0.24 um under those of a 1.10 um
# PMOS. A pad on the first track sits only over a keeper gate, whose Activ ends 0.20 um lower than its
# neighbours', so that the cut keeps Cnt.f (0.14 um).
FIRST_TRACK = 0.92
TRACK_PITCH = snap(T.metal1_width + T.metal1_space)
LOW_KEEP, LOW_NODE, LOW_CLKN, LOW_CLKP, MIDDLE, HIGH_CLKN, HIGH_CLKP, HIGH_NODE, HIGH_KEEP = range(9)

# A gate pair on one net joins its two halves here. Next to a split clock gate that ends at the LOW_CLKN
# and HIGH_CLKP pads the joint may widen freely, and next to one that ends at the LOW_CLKP and HIGH_CLKN
# pads it lies level with that poly, which centring each PMOS strip on its NMOS strip keeps clear.
JOINT = (2.05, 2.20)
DN_JOG = MIDDLE

# PINS
CLK_BAR = (0.55, 1.42)   # over the CLK gate, under LOW_CLKN
CLK_PAD_Y = 1.18
D_BAR = (1.45, 2.30)     # over the D gate, left of the dn strap


def bottom(track):
    return snap(FIRST_TRACK + track * TRACK_PITCH)


def top(track):
    return snap(bottom(track) + T.metal1_width)


def centre(track):
    return snap(bottom(track) + T.metal1_width / 2)


def wire(sheet, track, x0, x1):
    sheet.box(layers.METAL1, snap(min(x0, x1)), bottom(track), snap(max(x0, x1)), top(track))


def drop(sheet, contact, kind, track):
    """Metal1 from a diffusion contact's cuts to a track."""
    x0, y0, x1, y1 = contact.metal
    if kind == "nmos":
        sheet.box(layers.METAL1, x0, y0, x1, max(y1, top(track)))
    else:
        sheet.box(layers.METAL1, x0, min(y0, bottom(track)), x1, y1)


def pad(sheet, gate, track):
    """Poly pad on a gate's column with its Metal1, centred on a track. Returns the Metal1 box."""
    cut = poly_pad(sheet, gate.centre, centre(track))
    box = (snap(cut[0] - T.metal1_endcap), cut[1], snap(cut[2] + T.metal1_endcap), cut[3])
    sheet.box(layers.METAL1, *box)
    return box


def lone_column(sheet, gate, kind, reach):
    """GatPoly of a gate with no partner across the row, from its end cap to reach."""
    if kind == "nmos":
        sheet.box(layers.GATPOLY, gate.x0, snap(gate.y0 - T.poly_endcap), gate.x1, reach)
    else:
        sheet.box(layers.GATPOLY, gate.x0, reach, gate.x1, snap(gate.y1 + T.poly_endcap))


def shared_column(sheet, lower, upper):
    """GatPoly of an NMOS and a PMOS gate on one net, joined between the bands."""
    low, high = JOINT
    sheet.box(layers.GATPOLY, lower.x0, snap(lower.y0 - T.poly_endcap), lower.x1, high)
    sheet.box(layers.GATPOLY, upper.x0, low, upper.x1, snap(upper.y1 + T.poly_endcap))
    sheet.box(layers.GATPOLY, min(lower.x0, upper.x0), low, max(lower.x1, upper.x1), high)


def pad_reach(kind, track):
    half = T.cont / 2 + T.cont_in_poly
    return snap(centre(track) + half) if kind == "nmos" else snap(centre(track) - half)


def width(cell, part, kind):
    return stack.single(f"{cell}.{part}", kind)


def keeper(cell, kind, part, data, clock):
    """The keeper stack's gates from the held node to the rail, as the strips run.

    The wiring puts the data gate at the rail and the clock gate at the held node, so a table that
    orders the stack otherwise is refused rather than drawn unlike its schematic."""
    chain = stack.chain(cell, kind, part)
    if chain.gates() != [data, clock]:
        raise ValueError(f"{chain.name}: the layout holds {data} at the rail and {clock} at the held node, "
                         f"the width table gives {' '.join(chain.gates())} from the rail")
    return [Gate(clock, chain.widths()[1]), Gate(data, chain.widths()[0])]


def core_items(cell, kind):
    """Input inverter, master and slave on one strip, in the same order on both bands.

    The transmission gates and keeper clock devices take the opposite phase on either band, so those
    columns split their poly, and every other column is shared."""
    rail = "VSS" if kind == "nmos" else "VDD"
    first, second = ("clkn", "clkp") if kind == "nmos" else ("clkp", "clkn")
    return [Contact(rail), Gate("D", width(cell, "input", kind)), Contact("dn"),
            Gate(first, width(cell, "pass", kind)), Contact("m"),
            *keeper(cell, kind, "master", "mb", second), Contact(rail),
            Gate("m", width(cell, "latch", kind)), Contact("mb"),
            Gate(second, width(cell, "pass", kind)), Contact("s"),
            *keeper(cell, kind, "slave", "sb", first), Contact(rail),
            Gate("s", width(cell, "latch", kind)), Contact("sb")]


def clock_items(cell, kind):
    rail = "VSS" if kind == "nmos" else "VDD"
    return [Contact("clkn"), Gate("CLK", width(cell, "clock", kind)), Contact(rail),
            Gate("clkn", width(cell, "clock", kind)), Contact("clkp")]


def output_items(cell, kind):
    rail = "VSS" if kind == "nmos" else "VDD"
    return [Contact(rail), Gate("sb", width(cell, "output", kind)), Contact("Q")]


def place(sheet, left, lower, upper):
    """Both strips of a stage, the PMOS one centred on the NMOS one. Returns the right edge."""
    span = strip_span("nmos", lower, T.nmos_length) - strip_span("pmos", upper, T.pmos_length)
    right = strip(sheet, "nmos", left, lower, T.nmos_length)
    strip(sheet, "pmos", snap(left + span / 2), upper, T.pmos_length)
    for item in contacts(lower) + contacts(upper):
        if item.net in ("VSS", "VDD"):
            rail_strip(sheet, item, item.net)
    return right


def gates(items):
    return [item for item in items if isinstance(item, Gate)]


def contacts(items):
    return [item for item in items if isinstance(item, Contact)]


def dff(cell, sites=SITES):
    """Rising-edge flip-flop of keel/circuits.py on one row: the input inverter, master and slave on one
    strip pair, then the clock phases and the output stage.

    Wiring is Metal1 on nine tracks between the bands, crossing over the gate poly. Nets on both bands
    with a gate of their own (m, mb, s, sb, clkn) cross from band to band on that gate's poly, so only dn
    and Q, at the ends, and the clkp link next to the master take a Metal1 column from band to band."""
    sheet = Sheet(cell, sites * T.site_width)
    frame(sheet)

    # STRIPS
    core = core_items(cell, "nmos"), core_items(cell, "pmos")
    clock = clock_items(cell, "nmos"), clock_items(cell, "pmos")
    output = output_items(cell, "nmos"), output_items(cell, "pmos")

    # The D gate sits on its Metal2 track, the CLK gate on the nearest track past the core's end, and
    # the output stage as far right as the edge margin allows.
    lead = T.cont_in_activ + T.cont + T.cont_to_gate + T.nmos_length / 2
    tracks = T.metal2_tracks(sheet.width)
    d_track = next(track for track in tracks if track - lead >= EDGE_MARGIN - SLACK)
    core_right = place(sheet, snap(d_track - lead), *core)
    clk_track = next(track for track in tracks if track - lead >= core_right + STRIP_SPACE - SLACK)
    clock_right = place(sheet, snap(clk_track - lead), *clock)
    output_span = strip_span("nmos", output[0], T.nmos_length)
    output_left = snap(sheet.width - EDGE_MARGIN - output_span)
    if output_left < clock_right + STRIP_SPACE - SLACK:
        raise ValueError(f"{cell}: the strips need {clock_right + STRIP_SPACE + output_span + EDGE_MARGIN:g} um, "
                         f"the cell is {sheet.width:g} um wide")
    place(sheet, output_left, *output)

    lower, upper = gates(core[0]), gates(core[1])
    low_contacts, high_contacts = contacts(core[0]), contacts(core[1])
    d_gate, t0, mk1, mk0, m0, t1, sk1, sk0, s0 = range(9)
    _, dn, m, _, mb, s, _, sb = range(8)
    clock_lower, clock_upper = gates(clock[0]), gates(clock[1])
    clock_low, clock_high = contacts(clock[0]), contacts(clock[1])
    out_lower, out_upper = gates(output[0]), gates(output[1])
    out_low, out_high = contacts(output[0]), contacts(output[1])

    # GATE POLY
    for index in (d_gate, mk0, m0, sk0, s0):
        shared_column(sheet, lower[index], upper[index])
    for index, low_track, high_track in ((t0, LOW_CLKN, HIGH_CLKP), (mk1, LOW_CLKP, HIGH_CLKN),
                                         (t1, LOW_CLKP, HIGH_CLKN), (sk1, LOW_CLKN, HIGH_CLKP)):
        lone_column(sheet, lower[index], "nmos", pad_reach("nmos", low_track))
        lone_column(sheet, upper[index], "pmos", pad_reach("pmos", high_track))
    for pair in zip(clock_lower, clock_upper):
        shared_column(sheet, *pair)
    shared_column(sheet, out_lower[0], out_upper[0])

    # DN: D inverter drains to the first transmission gate, jogging between the band halves
    low_dn, high_dn = low_contacts[dn], high_contacts[dn]
    drop(sheet, low_dn, "nmos", DN_JOG)
    drop(sheet, high_dn, "pmos", DN_JOG)
    wire(sheet, DN_JOG, low_dn.x0, high_dn.x0 + T.cont)

    # STORED NODES: m and s to the latch inverters' gates, mb and sb to the keepers' data gates, on both bands
    for node, gate, kind, track in ((m, m0, "nmos", LOW_NODE), (m, m0, "pmos", HIGH_NODE),
                                    (s, s0, "nmos", LOW_NODE), (s, s0, "pmos", HIGH_NODE),
                                    (mb, mk0, "nmos", LOW_KEEP), (mb, mk0, "pmos", HIGH_KEEP),
                                    (sb, sk0, "nmos", LOW_KEEP), (sb, sk0, "pmos", HIGH_KEEP)):
        contact = (low_contacts if kind == "nmos" else high_contacts)[node]
        box = pad(sheet, (lower if kind == "nmos" else upper)[gate], track)
        drop(sheet, contact, kind, track)
        wire(sheet, track, contact.x0 if contact.x0 < box[0] else contact.x0 + T.cont,
             box[2] if contact.x0 < box[0] else box[0])

    # CLKN: C0's NMOS drain and the NMOS clock gates on LOW_CLKN, the PMOS clock gates on HIGH_CLKN, C0's
    # PMOS drain on HIGH_KEEP, all three joined by the poly of C1's gate
    c0_low, c0_high, c1_low, c1_high = clock_low[0], clock_high[0], clock_low[2], clock_high[2]
    join = clock_lower[1], clock_upper[1]
    first = pad(sheet, lower[t0], LOW_CLKN)
    pad(sheet, lower[sk1], LOW_CLKN)
    drop(sheet, c0_low, "nmos", LOW_CLKN)
    last = pad(sheet, join[0], LOW_CLKN)
    wire(sheet, LOW_CLKN, first[0], last[2])
    first = pad(sheet, upper[mk1], HIGH_CLKN)
    pad(sheet, upper[t1], HIGH_CLKN)
    last = pad(sheet, join[1], HIGH_CLKN)
    wire(sheet, HIGH_CLKN, first[0], last[2])
    drop(sheet, c0_high, "pmos", HIGH_KEEP)
    last = pad(sheet, join[1], HIGH_KEEP)
    wire(sheet, HIGH_KEEP, c0_high.x0, last[2])

    # CLKP: C1's drains to the clock gates, NMOS on LOW_CLKP and PMOS on HIGH_CLKP, linked over the
    # master's m contact, where only LOW_CLKN passes
    link = high_contacts[m].x0
    sheet.box(layers.METAL1, link, bottom(LOW_CLKP), snap(link + T.cont), top(HIGH_CLKP))
    pad(sheet, lower[mk1], LOW_CLKP)
    pad(sheet, lower[t1], LOW_CLKP)
    drop(sheet, c1_low, "nmos", LOW_CLKP)
    wire(sheet, LOW_CLKP, link, c1_low.x0 + T.cont)
    first = pad(sheet, upper[t0], HIGH_CLKP)
    pad(sheet, upper[sk1], HIGH_CLKP)
    drop(sheet, c1_high, "pmos", HIGH_CLKP)
    wire(sheet, HIGH_CLKP, first[0], c1_high.x0 + T.cont)

    # SB TO THE OUTPUT STAGE: from the slave keeper's gate along the middle track
    first = pad(sheet, upper[sk0], MIDDLE)
    last = pad(sheet, out_upper[0], MIDDLE)
    wire(sheet, MIDDLE, first[0], last[2])

    # PINS
    cut = poly_pad(sheet, lower[d_gate].centre, centre(LOW_CLKN))
    sheet.pin("D", (snap(d_track - VIA_HALF), D_BAR[0], snap(d_track + VIA_HALF), D_BAR[1]),
              (snap(cut[0] - T.metal1_endcap), cut[1], snap(cut[2] + T.metal1_endcap), cut[3]))
    cut = poly_pad(sheet, clock_lower[0].centre, CLK_PAD_Y)
    sheet.pin("CLK", (snap(clk_track - VIA_HALF), CLK_BAR[0], snap(clk_track + VIA_HALF), CLK_BAR[1]),
              (snap(cut[0] - T.metal1_endcap), cut[1], snap(cut[2] + T.metal1_endcap), cut[3]))
    drains = out_low[1], out_high[1]
    q_track = min(track for track in tracks if track - VIA_HALF >= out_lower[0].x1 + T.cont_to_gate - SLACK)
    sheet.pin("Q", (snap(min([drain.x0 for drain in drains] + [q_track - VIA_HALF])), drains[0].metal[1],
                    snap(max([drain.x0 + T.cont for drain in drains] + [q_track + VIA_HALF])), drains[1].metal[3]))

    # NET TEXTS
    # Names of the inner nets that drive the keeper stacks, for the taper check.
    for name, track, gate in (("clkp", LOW_CLKP, lower[mk1]), ("clkn", LOW_CLKN, lower[t0]),
                              ("mb", LOW_KEEP, lower[mk0]), ("sb", LOW_KEEP, lower[sk0])):
        sheet.text(stack.NET_TEXT, name, gate.centre, centre(track))
    return sheet
