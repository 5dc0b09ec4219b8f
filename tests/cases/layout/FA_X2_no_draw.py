# FA_X2 source without its drawing
GENERATOR = "klayout.db"
WIDTH_SITES = 20
