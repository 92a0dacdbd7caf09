kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
vdd = 4.0
temp = 27

[[corner]]
name = "slow"
vdd = 3.8
temp = 125
