# FA_X2 frame beside a second top cell
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FA_X2")
    t.draw_frame(cell, 20 * t.SITE_WIDTH)
    t.draw_frame(layout.create_cell("SPARE"), t.SITE_WIDTH)
    return cell
