# ==========================================================================
#  d3lreg_r0.tcl : d3lreg_r0, the register bit pair reset to zero
# ==========================================================================

dict set drives d3lreg_r0 {1}

if {[info commands d3lreg] eq ""} {
    source [selda::recipe_file d3lreg]
}

# Each output inverter becomes NOR(yb, RST), so RST holds Q0 = Q1 = 0
proc d3lreg_r0 {args} {
    set option [selda::options d3lreg_r0 {drive 1} $args]
    return [d3lreg -drive [dict get $option drive] -reset zero]
}
