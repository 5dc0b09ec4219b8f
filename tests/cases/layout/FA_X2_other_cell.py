# INV_X4 frame given for FA_X2
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("INV_X4")
    t.draw_frame(cell, 6 * t.SITE_WIDTH)
    return cell
