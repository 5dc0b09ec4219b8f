# FA_X2 frame without devices or pins
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FA_X2")
    t.draw_frame(cell, 20 * t.SITE_WIDTH)
    return cell
