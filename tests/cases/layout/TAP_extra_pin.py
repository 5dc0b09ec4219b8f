# TAP with a signal pin the cell table does not give it
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    width = 2 * t.SITE_WIDTH
    cell = layout.create_cell("TAP")
    t.draw_frame(cell, width)
    t.draw_pin(cell, "A", 200, 2390, 760, 2650)
    return cell
