# FA_X2 source whose draw is a name, not a function
GENERATOR = "klayout.db"
draw = "FA_X2"
