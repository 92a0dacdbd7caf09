kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["tiny", "small", "broken", "blank", "probe", "noisy", "hollow", "garbled", "absent"]
