# ==========================================================================
#  pkgIndex.tcl : package index for selda
# ==========================================================================
package ifneeded selda 0.1 [list apply {{dir} {
    foreach file {rules paint fet tap via template gds cell views} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    set ::selda::home [file dirname $dir]
    set ::selda::build [file join $::selda::home build]
    package provide selda 0.1
}} $dir]
