import dataclasses
import math

GRID = 0.005


@dataclasses.dataclass(frozen=True)
class Template:
    # SITE AND TRACKS
    site_width: float = 0.48
    row_height: float = 5.46
    metal1_pitch: float = 0.42
    metal1_tracks: int = 13
    metal2_pitch: float = 0.48
    metal2_offset: float = 0.24

    # RAILS
    rail_width: float = 0.44

    # DEVICE BANDS
    nmos_bottom: float = 0.36
    nmos_top: float = 1.56
    pmos_bottom: float = 2.36
    pmos_top: float = 5.06
    nmos_length: float = 0.45
    pmos_length: float = 0.40

    # WELLS AND IMPLANTS
    psd_bottom: float = 1.96
    psd_past_top: float = 0.20
    nwell_bottom: float = 1.96
    nwell_past_top: float = 0.31
    nwell_past_side: float = 0.31
    thickgateox_past_edge: float = 0.30

    # STACKS
    stack_gap: float = 0.30
    step_past_wider: float = 0.23
    step_short_of_narrower: float = 0.07

    # CONTACTS AND METAL1
    cont: float = 0.16
    cont_space: float = 0.18
    cont_in_activ: float = 0.07
    cont_to_gate: float = 0.11
    cont_in_poly: float = 0.07
    poly_cont_to_activ: float = 0.14
    poly_endcap: float = 0.18
    poly_space: float = 0.18
    metal1_width: float = 0.16
    metal1_space: float = 0.18
    metal1_endcap: float = 0.05
    via1_metal1_width: float = 0.29
    pin_tracks: int = 2

    # TAPS
    tap_pitch: float = 36.0

    def faults(self):
        """Rules that these numbers break, as sentences."""
        found = []

        def need(ok, text):
            if not ok:
                found.append(text)

        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float) and not on_grid(value):
                found.append(f"{field.name} = {value} is off the {GRID} um grid")
        need(close(self.row_height, self.metal1_pitch * self.metal1_tracks),
             f"row height {self.row_height} is not {self.metal1_tracks} Metal1 tracks of {self.metal1_pitch}")
        need(close(self.site_width, self.metal2_pitch), f"site width {self.site_width} is not the Metal2 pitch {self.metal2_pitch}")
        need(close(self.metal2_offset, self.metal2_pitch / 2), "Metal2 tracks are not centred in the site")
        need(self.nmos_length >= 0.45, f"NMOS length {self.nmos_length} is under Gat.a3 (0.45)")
        need(self.pmos_length >= 0.40, f"PMOS length {self.pmos_length} is under Gat.a4 (0.40)")
        need(self.psd_bottom - self.nmos_top >= 0.40 - 1e-9, "pSD is nearer than pSD.j1 (0.40) to the NMOS gates")
        need(self.pmos_bottom - self.psd_bottom >= 0.40 - 1e-9, "pSD encloses the PMOS gates by less than pSD.i1 (0.40)")
        need(self.nwell_bottom - self.nmos_top >= 0.31 - 1e-9, "NWell is nearer than NW.d1.dig (0.31) to the NMOS band")
        need(self.pmos_bottom - self.nwell_bottom >= 0.31 - 1e-9, "NWell encloses the PMOS band by less than NW.c1 (0.31)")
        need(self.thickgateox_past_edge >= 0.27 - 1e-9, "ThickGateOx extends past the cell by less than TGO.a (0.27)")
        need(self.step_past_wider >= 0.23 - 1e-9, "a stack step lies nearer than Act.c (0.23) to the wider gate")
        need(self.step_short_of_narrower >= 0.07 - 1e-9, "a stack step lies nearer than Gat.d (0.07) to the narrower gate")
        need(close(self.stack_gap, self.step_past_wider + self.step_short_of_narrower),
             "the stack gap is not the two step distances added")
        need(self.cont_in_activ >= 0.05 - 1e-9, "Activ encloses a contact by less than Cnt.c.digibnd (0.05)")
        need(0 < self.nmos_bottom < self.nmos_top < self.pmos_bottom < self.pmos_top < self.row_height,
             "the device bands are out of order")
        need(self.tap_pitch <= 40.0 - self.site_width, "taps are further apart than LU.a and LU.b (20 um each way) allow")
        return found

    @property
    def narrowest_device(self):
        """Least Activ width that holds one contact row as the layout draws it, so the least device width."""
        return round(self.cont + 2 * self.cont_in_activ, 3)

    @property
    def max_nmos_width(self):
        return round(self.nmos_top - self.nmos_bottom, 3)

    @property
    def max_pmos_width(self):
        return round(self.pmos_top - self.pmos_bottom, 3)

    def metal2_tracks(self, width):
        """x of every Metal2 track inside a cell of this width."""
        count = round(width / self.metal2_pitch)
        return [round(self.metal2_offset + k * self.metal2_pitch, 3) for k in range(count)]

    def sites(self, width):
        count = width / self.site_width
        if not close(count, round(count)):
            raise ValueError(f"cell width {width} is no whole number of {self.site_width} um sites")
        return round(count)


def on_grid(value):
    return close(value / GRID, round(value / GRID))


def close(a, b, tolerance=1e-6):
    return math.isclose(a, b, abs_tol=tolerance)


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


TEMPLATE = Template()
