# Source naming a generator that generate.py does not run
GENERATOR = "magic"
