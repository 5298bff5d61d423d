# ==========================================================================
#  char.toml : case_th22, a C-element on a small grid
# ==========================================================================
netlist = "cells/{cell}/{cell}.spice"
lef     = "cells/{cell}/{cell}.lef"
grid    = {slews = [0.05, 0.5], loads = [0.001, 0.01]}

[statetable]
inputs = "A B"
nodes  = "IQ"
table  = ["L L : - : L",
          "H H : - : H",
          "L H : - : N",
          "H L : - : N"]

[function]
Y = "IQ"
