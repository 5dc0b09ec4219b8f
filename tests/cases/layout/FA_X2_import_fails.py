# FA_X2 source importing a module that does not exist
from dp12t import absent

GENERATOR = "klayout.db"


def draw(layout):
    return absent.draw(layout)
