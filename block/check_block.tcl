# ==========================================================================
#  check_block.tcl : routed block against its structural Verilog
# ==========================================================================
# OpenROAD batch, the database and the Verilog files named by the environment:
#   BLOCK_DB=6_final.odb BLOCK_VERILOG="a.v b.v" openroad -exit -no_init check_block.tcl
# Exits 1 with one line when the check fails or cannot run.
#
# The Verilog is read by the small parser below rather than by read_verilog
# and link_design. Linking needs the masters, which would come either from the
# database under test or from a second run with its own LEF list, and the
# parser depends on neither. It takes declarations and one instance a
# statement with named connections, and stops on anything else (escaped
# names, positional connections, parameters, behaviour).

namespace eval check_block {
    # Cells the flow adds on its own (the sky130hd platform's TAP_CELL_NAME and FILL_CELLS)
    variable physical {
        sky130_fd_sc_hd__tapvpwrvgnd_1
        sky130_fd_sc_hd__fill_1
        sky130_fd_sc_hd__fill_2
        sky130_fd_sc_hd__fill_4
        sky130_fd_sc_hd__fill_8
    }
    variable declarations {input output inout wire reg tri wand wor supply0 supply1 assign}

    # Items named in a failure line, of each kind
    variable shown 3
}

# --------------------------------------------------------------------------
#  Verilog
# --------------------------------------------------------------------------

# Index of the parenthesis that closes the one at index start
proc check_block::closing {text start} {
    set depth 0
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} { return $index }
            }
        }
    }
    return -1
}

# Dict of module name to a dict of instance name to master and connections
proc check_block::parse_verilog {path} {
    variable declarations
    if {![file readable $path]} { error "$path: no such Verilog file" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Comments and directives out, endmodule closed like a statement
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {`[^\n]*} $text " " text
    regsub -all {\mendmodule\M} $text "endmodule;" text

    set modules [dict create]
    set module ""
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} { continue }
        set word [lindex [split $statement " ("] 0]

        if {$module eq ""} {
            if {![regexp {^module (\w+)} $statement -> module]} {
                error "$path: statement outside a module: [string range $statement 0 60]"
            }
            if {[dict exists $modules $module]} { error "$path: module $module appears twice" }
            dict set modules $module [dict create]
            continue
        }
        if {$word eq "endmodule"} {
            set module ""
            continue
        }
        if {$word in $declarations} { continue }

        # One instance, its connections closing the statement
        if {![regexp {^(\w+) (\w+) ?\(} $statement match master name]
                || [closing $statement [expr {[string length $match] - 1}]]
                   != [string length $statement] - 1} {
            error "$path: cannot read in $module: [string range $statement 0 60]"
        }
        if {[dict exists $modules $module $name]} {
            error "$path: instance $name appears twice in $module"
        }

        # Named connections only, each to one net or to nothing
        set connections [dict create]
        set body [string trim [string range $statement [string length $match] end-1]]
        if {$body ne ""} {
            foreach item [split $body ","] {
                if {![regexp {^\.(\w+) ?\(([^()]*)\)$} [string trim $item] -> pin net]
                        || [dict exists $connections $pin]} {
                    error "$path: cannot read connection of $name: [string trim $item]"
                }
                dict set connections $pin [string map {" " ""} $net]
            }
        }
        dict set modules $module $name [list $master $connections]
    }
    if {$module ne ""} { error "$path: module $module has no endmodule" }
    return $modules
}

# --------------------------------------------------------------------------
#  Report
# --------------------------------------------------------------------------

# One phrase of the failure line: the count and the first few items
proc check_block::phrase {what items} {
    variable shown
    set count [llength $items]
    set text "$what ($count): [join [lrange $items 0 [expr {$shown - 1}]] {, }]"
    if {$count > $shown} { append text ", ..." }
    return $text
}

proc check_block::fail {message} {
    puts stderr "check_block: $message"
    exit 1
}

# --------------------------------------------------------------------------
#  Check
# --------------------------------------------------------------------------

proc check_block::run {} {
    variable physical
    global env

    # Inputs
    foreach name {BLOCK_DB BLOCK_VERILOG} {
        if {![info exists env($name)] || [string trim $env($name)] eq ""} {
            fail "$name is not set"
        }
    }
    set database $env(BLOCK_DB)
    if {![file isfile $database]} { fail "$database: no such database" }
    if {[catch {::read_db $database} message]} { fail "$database: cannot be read ($message)" }
    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} { fail "$database: holds no block" }
    set top [$block getName]

    # Reference instances of the top module
    set modules [dict create]
    foreach path $env(BLOCK_VERILOG) {
        if {[catch {parse_verilog $path} parsed]} { fail $parsed }
        foreach module [dict keys $parsed] {
            if {[dict exists $modules $module]} { fail "module $module appears in more than one file" }
            dict set modules $module [dict get $parsed $module]
        }
    }
    if {![dict exists $modules $top]} { fail "no module $top in $env(BLOCK_VERILOG)" }
    set expected [dict get $modules $top]
    if {[dict size $expected] == 0} { fail "module $top in $env(BLOCK_VERILOG) has no instance" }
    dict for {name entry} $expected {
        set master [lindex $entry 0]
        if {[dict exists $modules $master]} {
            fail "$top instantiates module $master ($name), and hierarchy is not checked"
        }
    }

    # Instances, by name then master
    set extra {}
    set swapped {}
    set rewired {}
    set found [dict create]
    set touched {}
    set physical_count 0
    foreach inst [$block getInsts] {
        set name [$inst getName]
        set master [[$inst getMaster] getName]
        # dont_touch kept the power grid off such an instance in an earlier flow
        if {[$inst isDoNotTouch]} { lappend touched $name }
        if {![dict exists $expected $name]} {
            if {$master in $physical} {
                incr physical_count
            } else {
                lappend extra "$name ($master)"
            }
            continue
        }
        dict set found $name 1
        lassign [dict get $expected $name] wanted connections
        if {$master ne $wanted} {
            lappend swapped "$name is $master, not $wanted"
            continue
        }

        # Signal pins on the nets of the Verilog
        # Inputs swapped by the flow keep the name and master, so only this
        # finds them. Supply pins are left out, as the flow connects them.
        set pins [dict create]
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getSigType] in {POWER GROUND}} { continue }
            set net [$iterm getNet]
            dict set pins [$mterm getName] [expr {$net eq "NULL" ? "" : [$net getName]}]
        }
        foreach pin [lsort -unique [concat [dict keys $pins] [dict keys $connections]]] {
            set actual [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : "no pin"}]
            set wanted [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : ""}]
            if {$actual ne $wanted} {
                lappend rewired "$name/$pin on [expr {$actual eq "" ? "no net" : $actual}],\
                                 not [expr {$wanted eq "" ? "no net" : $wanted}]"
            }
        }
    }
    set missing {}
    dict for {name entry} $expected {
        if {![dict exists $found $name]} { lappend missing "$name ([lindex $entry 0])" }
    }

    # Signal nets of two or more pins need a routed wire
    set unrouted {}
    set routed 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} { continue }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
        set wire [$net getWire]
        if {$wire eq "NULL" || [$wire isGlobalWire] || [$wire count] == 0} {
            lappend unrouted [$net getName]
        } else {
            incr routed
        }
    }

    # Verdict
    set problems {}
    if {[llength $extra]} { lappend problems [phrase "instances not in the Verilog" $extra] }
    if {[llength $missing]} { lappend problems [phrase "instances missing from the database" $missing] }
    if {[llength $swapped]} { lappend problems [phrase "instances with another master" $swapped] }
    if {[llength $rewired]} { lappend problems [phrase "pins on another net" $rewired] }
    if {[llength $unrouted]} { lappend problems [phrase "unrouted signal nets" $unrouted] }
    if {[llength $touched]} { lappend problems [phrase "instances left dont_touch" $touched] }
    if {[llength $problems]} { fail "$database: [join $problems {; }]" }
    puts "check_block: $top matches $env(BLOCK_VERILOG),\
          [dict size $expected] instances (and $physical_count taps and fill), $routed signal nets routed"
}

check_block::run
