# ==========================================================================
#  d3lreg_rd0.tcl : d3lreg_rd0, the register bit pair reset to DATA0
# ==========================================================================

dict set drives d3lreg_rd0 {1}

if {[info commands d3lreg] eq ""} {
    source [selda::recipe_file d3lreg]
}

# Bit 0's output is NAND(yb0, RSTB) and bit 1's NOR(yb1, RST), so RST
# holds Q0 = 1 and Q1 = 0
proc d3lreg_rd0 {args} {
    set option [selda::options d3lreg_rd0 {drive 1} $args]
    return [d3lreg -drive [dict get $option drive] -reset data0]
}
