# ==========================================================================
#  views.tcl : Magic batch driver, draws and writes the views
# ==========================================================================
# Names come from the environment: SELDA_PRIMITIVES (test layouts) and
# SELDA_CELLS (library cells, BASE_DRIVE).

set status [catch {
    source [file join [file dirname [file normalize [info script]]] .. selda.tcl]
    set root $::selda::home
    drc off
    if {[info exists env(SELDA_PRIMITIVES)] && $env(SELDA_PRIMITIVES) ne ""} {
        source [file join $root primitives common.tcl]
        foreach name $env(SELDA_PRIMITIVES) {
            selda::fresh $name
            source [file join $root primitives $name.tcl]
            selda::views $name -lef 0
            puts "views: $name"
        }
    }
    if {[info exists env(SELDA_CELLS)] && $env(SELDA_CELLS) ne ""} {
        foreach name $env(SELDA_CELLS) {
            if {![regexp {^([a-z0-9_]+)_([0-9]+)$} $name -> base drive]} {
                error "views: '$name' is not BASE_DRIVE"
            }
            selda::cell $base -drive $drive
            selda::views $name
            puts "views: $name"
        }
    }
} message options]

if {$status} {
    puts stderr "views: [dict get $options -errorinfo]"
    exit 1
}
quit -noprompt
