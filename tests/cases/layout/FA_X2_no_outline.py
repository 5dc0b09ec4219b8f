# FA_X2 rails without an outline
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FA_X2")
    t.draw_rails(cell, 20 * t.SITE_WIDTH)
    return cell
