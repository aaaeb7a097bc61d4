from keel import stack
from keel.cells.draw import Contact, Gate, Sheet, frame, gate_poly, strip
from keel.template import TEMPLATE as T, snap

PAD_Y = snap(T.nmos_top + T.poly_cont_to_activ + T.cont / 2)
PIN_BOTTOM = 0.46
VIA_HALF = 0.105


def pin_top():
    return snap(PAD_Y + T.cont / 2 + T.metal1_endcap)


def centred_left(sheet, span):
    return snap(round((sheet.width - span) / 2 / 0.005) * 0.005)


def strip_span(kind, items, length):
    """Activ length of a strip, found by drawing it on a scratch sheet."""
    return strip(Sheet("scratch", 100.0), kind, 0.0, items, length)


def input_pins(sheet, gates, lowers, uppers, tracks, left_limit, right_limit):
    """Pad and Metal1 pin of each input, the pin on a free Metal2 track over the NMOS gates.

    The pad moves off its gate's centre where the track lies nearer a neighbouring gate, and stays
    Gat.b (0.18 um) clear of the neighbours' poly."""
    half_pad = T.cont / 2 + T.cont_in_poly
    free = [t for t in tracks if left_limit + VIA_HALF <= t <= right_limit - VIA_HALF]
    if len(free) < len(gates):
        raise ValueError(f"{sheet.name}: {len(free)} Metal2 tracks for {len(gates)} inputs")
    chosen = []
    for index, lower in enumerate(lowers):
        track = min(free, key=lambda t: abs(t - lower.centre))
        free.remove(track)
        chosen.append(track)
    boxes = []
    for index, (name, lower, upper, track) in enumerate(zip(gates, lowers, uppers, chosen)):
        low, high = lower.x0 - half_pad + T.cont / 2, lower.x1 + half_pad - T.cont / 2
        if index > 0:
            low = max(low, max(lowers[index - 1].x1, uppers[index - 1].x1) + T.poly_space + half_pad)
        if index + 1 < len(lowers):
            high = min(high, min(lowers[index + 1].x0, uppers[index + 1].x0) - T.poly_space - half_pad)
        pad_x = snap(min(max(track, low), high))
        cut = gate_poly(sheet, lower, upper, pad_x, PAD_Y)
        box = (snap(min(track - VIA_HALF, cut[0])), PIN_BOTTOM, snap(max(track + VIA_HALF, cut[2])), pin_top())
        boxes.append(box)
    for index in range(len(boxes) - 1):
        if boxes[index + 1][0] - boxes[index][2] < T.metal1_space - 1e-9:
            raise ValueError(f"{sheet.name}: pins {gates[index]} and {gates[index + 1]} are too close")
    for name, box in zip(gates, boxes):
        sheet.pin(name, box)
    return boxes


def rail_strip(sheet, contact, rail):
    x0, y0, x1, y1 = contact.metal
    if rail == "VSS":
        sheet.pin("VSS", (x0, 0, x1, y1))
    else:
        sheet.pin("VDD", (x0, y0, x1, T.row_height))


def inverter(cell):
    sheet = Sheet(cell, 3 * T.site_width)
    frame(sheet)
    wn, wp = stack.single(cell, "nmos"), stack.single(cell, "pmos")
    lower = [Contact("VSS"), Gate("A", wn), Contact("Y")]
    upper = [Contact("VDD"), Gate("A", wp), Contact("Y")]
    strip(sheet, "nmos", centred_left(sheet, strip_span("nmos", lower, T.nmos_length)), lower, T.nmos_length)
    upper_left = snap(lower[1].centre - T.pmos_length / 2 - T.cont_to_gate - T.cont - T.cont_in_activ)
    strip(sheet, "pmos", upper_left, upper, T.pmos_length)
    rail_strip(sheet, lower[0], "VSS")
    rail_strip(sheet, upper[0], "VDD")
    tracks = T.metal2_tracks(sheet.width)
    output_track = tracks[-1]
    output_left = min(lower[2].x0, upper[2].x0)
    input_pins(sheet, ["A"], [lower[1]], [upper[1]], tracks[:-1],
               lower[0].x0 + T.cont + T.metal1_space, output_left - T.metal1_space)
    sheet.pin("Y", (output_left, lower[2].metal[1], snap(max(output_track + VIA_HALF, lower[2].x0 + T.cont)), upper[2].metal[3]))
    return sheet


def nand(cell, sites):
    """NMOS chain from VSS (last input) to Y (input A); PMOS devices in parallel, VDD and Y contacts alternating."""
    sheet = Sheet(cell, sites * T.site_width)
    frame(sheet)
    chain = stack.chain(cell, "nmos")
    widths, gates = chain.widths(), chain.gates()
    wp = stack.single(cell, "pmos")
    lower = [Contact("VSS")] + [Gate(name, width) for name, width in zip(gates, widths)] + [Contact("Y")]
    upper = [Contact("VDD")]
    for index, name in enumerate(gates):
        upper += [Gate(name, wp), Contact("Y" if index % 2 == 0 else "VDD")]
    if upper[-1].net != "Y":
        raise ValueError(f"{cell}: the PMOS strip must end on Y")
    strip(sheet, "nmos", centred_left(sheet, strip_span("nmos", lower, T.nmos_length)), lower, T.nmos_length)
    middle = snap((lower[1].centre + lower[-2].centre) / 2)
    pitch = T.pmos_length + 2 * T.cont_to_gate + T.cont
    first_pmos = middle - pitch * (len(gates) - 1) / 2
    strip(sheet, "pmos", snap(first_pmos - T.pmos_length / 2 - T.cont_to_gate - T.cont - T.cont_in_activ),
          upper, T.pmos_length)

    rail_strip(sheet, lower[0], "VSS")
    for contact in upper[0::2]:
        if contact.net == "VDD":
            rail_strip(sheet, contact, "VDD")

    tracks = T.metal2_tracks(sheet.width)
    drain = lower[-1]
    output_track = max(t for t in tracks if t + VIA_HALF <= drain.x0 + T.cont)
    output_left = snap(min(output_track - VIA_HALF, drain.x0))
    input_pins(sheet, gates, lower[1:-1], upper[1::2], tracks,
               lower[0].x0 + T.cont + T.metal1_space, output_left - T.metal1_space)

    bar_bottom = snap(pin_top() + 0.21)
    bar_top = snap(bar_bottom + 0.26)
    outputs = [contact for contact in upper[2::2] if contact.net == "Y"]
    boxes = [(output_left, drain.metal[1], snap(drain.x0 + T.cont), bar_top),
             (outputs[0].x0, bar_bottom, snap(drain.x0 + T.cont), bar_top)]
    for contact in outputs:
        boxes.append((contact.x0, bar_bottom, contact.x0 + T.cont, contact.metal[3]))
    sheet.pin("Y", *boxes)
    return sheet
