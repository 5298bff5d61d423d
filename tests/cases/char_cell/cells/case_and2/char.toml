# ==========================================================================
#  char.toml : case_and2, a good description
# ==========================================================================
netlist = "cells/{cell}/{cell}.spice"
lef     = "cells/{cell}/{cell}.lef"

[function]
Y = "A B"
