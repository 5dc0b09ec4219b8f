# FA_X2 drawing a box with one edge missing
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FA_X2")
    t.draw_frame(cell, 20 * t.SITE_WIDTH)
    t.box(cell, t.ACTIV, 110, 500, 1000)
    return cell
