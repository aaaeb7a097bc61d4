from keel import layers
from keel.cells.draw import Sheet, cut_rows, frame
from keel.template import TEMPLATE as T, snap

# Two sites wide, so that pSD around the substrate tie stays pSD.d (0.18 um) clear of a neighbour's
# N+ Activ and pSD.b (0.31 um) clear of the next tap's pSD.
SITES = 2
PSD_INSET = 0.18
TIE_HEIGHT = 0.70


def contact_column(sheet, x0, x1, y0, y1):
    sheet.box(layers.ACTIV, x0, y0, x1, y1)
    cx = snap((x0 + x1) / 2 - T.cont / 2)
    cuts = cut_rows(y0, y1)
    for bottom in cuts:
        sheet.box(layers.CONT, cx, bottom, cx + T.cont, bottom + T.cont)
    return cx, cuts


def tap(cell):
    sheet = Sheet(cell, SITES * T.site_width)
    frame(sheet, tapless=False)
    width = sheet.width
    x0, x1 = PSD_INSET + 0.03, width - PSD_INSET - 0.03

    y0 = T.nmos_bottom
    y1 = snap(y0 + TIE_HEIGHT)
    sheet.box(layers.PSD, PSD_INSET, snap(y0 - 0.03), width - PSD_INSET, snap(y1 + 0.03))
    cx, cuts = contact_column(sheet, x0, x1, y0, y1)
    sheet.pin("VSS", (cx, 0, cx + T.cont, snap(cuts[-1] + T.cont + T.metal1_endcap)))

    y1 = T.pmos_top
    y0 = snap(y1 - TIE_HEIGHT)
    cx, cuts = contact_column(sheet, x0, x1, y0, y1)
    sheet.pin("VDD", (cx, snap(cuts[0] - T.metal1_endcap), cx + T.cont, T.row_height))
    return sheet
