# FA_X2 frame 100 nm short of 20 sites
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FA_X2")
    t.draw_frame(cell, 20 * t.SITE_WIDTH - 100)
    return cell
