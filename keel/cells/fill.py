from keel.cells.draw import Sheet, frame
from keel.template import TEMPLATE as T


def fill(cell, sites):
    """Rails, wells, implants and boundary layers of the row, continuous with both neighbours, and no device."""
    sheet = Sheet(cell, sites * T.site_width)
    frame(sheet)
    return sheet
