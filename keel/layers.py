LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD.drawing": (14, 0),
    "DigiBnd.drawing": (16, 0),
    "NWell.drawing": (31, 0),
    "NWell.pin": (31, 2),
    "Substrate.text": (40, 25),
    "ThickGateOx.drawing": (44, 0),
    "TEXT.drawing": (63, 0),
    "Recog.diode": (99, 31),
    "prBoundary.boundary": (189, 4),
}

ACTIV = LAYERS["Activ.drawing"]
GATPOLY = LAYERS["GatPoly.drawing"]
CONT = LAYERS["Cont.drawing"]
METAL1 = LAYERS["Metal1.drawing"]
METAL1_PIN = LAYERS["Metal1.pin"]
METAL1_TEXT = LAYERS["Metal1.text"]
PSD = LAYERS["pSD.drawing"]
DIGIBND = LAYERS["DigiBnd.drawing"]
NWELL = LAYERS["NWell.drawing"]
NWELL_PIN = LAYERS["NWell.pin"]
SUBSTRATE_TEXT = LAYERS["Substrate.text"]
THICKGATEOX = LAYERS["ThickGateOx.drawing"]
TEXT = LAYERS["TEXT.drawing"]
RECOG_DIODE = LAYERS["Recog.diode"]
PRBOUNDARY = LAYERS["prBoundary.boundary"]


def read_lyp(path):
    """Name to (layer, datatype) for every entry of a KLayout layer properties file."""
    import xml.etree.ElementTree as ElementTree

    found = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source:
            continue
        layer, _, datatype = source.split("@")[0].strip().partition("/")
        if not (layer.isdigit() and datatype.isdigit()):
            raise ValueError(f"{path}: layer {name} has an unreadable source {source!r}")
        found[name.strip()] = (int(layer), int(datatype))
    if not found:
        raise ValueError(f"{path}: no layer entries")
    return found


def mismatches(ours, kit):
    """Our layers that the kit names differently or not at all."""
    faults = []
    for name, pair in ours.items():
        if name not in kit:
            faults.append(f"{name} is not a layer of the kit")
        elif kit[name] != pair:
            faults.append(f"{name} is {pair[0]}/{pair[1]} here but {kit[name][0]}/{kit[name][1]} in the kit")
    return faults
