import gdsfactory as gf
from gdsfactory.technology import LayerMap

from keel.layers import LAYERS

_ACTIVE = None


def layer_map():
    members = {name.replace(".", "_").upper(): pair for name, pair in LAYERS.items()}
    return LayerMap("KeelLayers", members)


def activate():
    """Make keel_hv the active gdsfactory PDK. PDK=sky130A is set on the build machines and gdsfactory reads it."""
    global _ACTIVE
    if _ACTIVE is None:
        _ACTIVE = gf.Pdk(name="keel_hv", layers=layer_map())
        _ACTIVE.activate()
    return _ACTIVE
