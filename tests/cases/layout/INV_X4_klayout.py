# INV_X4 drawn with klayout.db, where the cell table gives lclayout
from dp12t import template as t

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("INV_X4")
    t.draw_frame(cell, 6 * t.SITE_WIDTH)
    return cell
