# FILL2 row filler

from dp12t import template

GENERATOR = "klayout.db"


def draw(layout):
    cell = layout.create_cell("FILL2")
    template.draw_frame(cell, 2 * template.SITE_WIDTH)
    return cell
