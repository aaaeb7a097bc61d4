import dataclasses

import pytest

from keel.template import TEMPLATE

# Each row: the rule's words in its fault, the values just past the bound, the values exactly at it.
# Where one field feeds two rules, the other fields move with it so that only the rule under test can fire.
BOUNDS = [
    ("Gat.a3", {"nmos_length": 0.445}, {"nmos_length": 0.45}),
    ("Gat.a4", {"pmos_length": 0.395}, {"pmos_length": 0.40}),
    ("pSD.j1", {"psd_bottom": 1.955}, {"psd_bottom": 1.96}),
    ("pSD.i1", {"psd_bottom": 1.965}, {"psd_bottom": 1.96}),
    ("NW.d1.dig", {"nwell_bottom": 1.865}, {"nwell_bottom": 1.87}),
    ("NW.c1", {"nwell_bottom": 2.055}, {"nwell_bottom": 2.05}),
    ("TGO.a", {"thickgateox_past_edge": 0.265}, {"thickgateox_past_edge": 0.27}),
    ("Act.c", {"step_past_wider": 0.225, "stack_gap": 0.295}, {"step_past_wider": 0.23, "stack_gap": 0.30}),
    ("Gat.d", {"step_short_of_narrower": 0.065, "stack_gap": 0.295},
     {"step_short_of_narrower": 0.07, "stack_gap": 0.30}),
    ("Cnt.c.digibnd", {"cont_in_activ": 0.045}, {"cont_in_activ": 0.05}),
    ("LU.a", {"tap_pitch": 39.525}, {"tap_pitch": 39.52}),
    ("out of order", {"pmos_top": 5.46}, {"pmos_top": 5.455}),
    ("out of order", {"nmos_bottom": 0.0}, {"nmos_bottom": 0.005}),
    ("out of order", {"nmos_top": 0.36}, {"nmos_top": 0.365}),
]

# Equalities, past on either side
EQUALITIES = [
    ("row height", {"row_height": 5.465}),
    ("row height", {"row_height": 5.455}),
    ("row height", {"metal1_tracks": 14}),
    ("site width", {"site_width": 0.485}),
    ("site width", {"site_width": 0.475}),
    ("centred", {"metal2_offset": 0.245}),
    ("centred", {"metal2_offset": 0.235}),
    ("stack gap", {"stack_gap": 0.305}),
    ("stack gap", {"stack_gap": 0.295}),
]


def faults_of(**changes):
    return dataclasses.replace(TEMPLATE, **changes).faults()


def test_template_is_clean():
    assert TEMPLATE.faults() == []


@pytest.mark.parametrize("rule, past, at", BOUNDS)
def test_bound(rule, past, at):
    found = faults_of(**past)
    assert len(found) == 1 and rule in found[0], found
    assert faults_of(**at) == []


@pytest.mark.parametrize("rule, past", EQUALITIES)
def test_equality(rule, past):
    found = faults_of(**past)
    assert len(found) == 1 and rule in found[0], found


def test_off_grid_number_is_caught():
    found = faults_of(thickgateox_past_edge=0.4825)
    assert found == ["thickgateox_past_edge = 0.4825 is off the 0.005 um grid"]
    assert faults_of(thickgateox_past_edge=0.485) == []


def test_metal2_tracks():
    assert TEMPLATE.metal2_tracks(1.44) == [0.24, 0.72, 1.2]
    assert TEMPLATE.metal2_tracks(0.48) == [0.24]


def test_sites():
    assert TEMPLATE.sites(1.44) == 3
    assert TEMPLATE.sites(0.48) == 1
    for width in (1.2, 1.445, 0.24):
        with pytest.raises(ValueError, match="no whole number"):
            TEMPLATE.sites(width)


def test_band_widths():
    assert TEMPLATE.max_nmos_width == 1.2
    assert TEMPLATE.max_pmos_width == 2.7


# NARROWEST DEVICE
# alpha_min reads the same width that the layout's contact rows need.
@pytest.mark.parametrize("span, rows", [(0.30, 1), (0.295, 0), (0.64, 2), (0.635, 1)])
def test_narrowest_device_is_the_least_contacted_activ(span, rows):
    from keel.cells.draw import cut_rows

    assert TEMPLATE.narrowest_device == 0.30
    if rows:
        assert len(cut_rows(1.0, round(1.0 + span, 3))) == rows
    else:
        with pytest.raises(ValueError, match="holds no contact"):
            cut_rows(1.0, round(1.0 + span, 3))
