# limits that name a kit this machine does not have
kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
