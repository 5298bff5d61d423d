# ==========================================================================
#  benchdecks.tcl : control blocks of the vector benches, run on stand-ins
# ==========================================================================
package require tcltest

namespace eval selda::benchdecks {
    variable runs 0
}

# Control block of a deck in bench/
proc selda::benchdecks::control {deck} {
    set channel [open [file join $::selda::home bench $deck]]
    set text [read $channel]
    close $channel
    if {![regexp {\.control\n(.*)\.endc} $text -> control]} {
        error "$deck: no control block"
    }
    return $control
}

# Names of the levels the control block measures
proc selda::benchdecks::levels {deck} {
    lmap {- name} [regexp -all -inline -line {^meas tran (\S+)\s+find\s} [control $deck]] {
        set name
    }
}

# ngspice's batch output for the lines of a deck, run in the test folder
proc selda::benchdecks::batch {deck lines} {
    variable runs
    set path [file join [tcltest::temporaryDirectory] [file rootname $deck]_[pid]_[incr runs].sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    file delete $path
    return $output
}

# Run of a control block on a small circuit
# Each measured level is set to its entry in levels, or read from the
# circuit when levels is "measured", and the level named by drop is left
# out. Returns each of the figures, or "no figure" where none is printed.
# Set levels need no waveform, so their runs take a 1 ns transient to stay fast.
proc selda::benchdecks::run {deck figures circuit levels {drop ""} {tran ""}} {
    if {$tran eq "" && $levels ne "measured"} {
        set tran "tran 10p 1n"
    }

    set lines [concat [list "[file rootname $deck] worst-level test"] $circuit {.control}]
    set found {}
    foreach line [split [control $deck] \n] {
        if {$tran ne "" && [string match "tran *" $line]} {
            lappend lines $tran
            continue
        }
        if {[regexp {^meas tran (\S+)\s+find\s} $line -> name]} {
            lappend found $name
            if {$name eq $drop} {
                continue
            }
            if {$levels ne "measured"} {
                set line "let $name = [dict get $levels $name]"
            }
        }
        lappend lines $line
    }
    lappend lines ".endc" ".end"
    if {$levels ne "measured" && [lsort $found] ne [lsort [dict keys $levels]]} {
        return "levels in the deck: $found"
    }

    set output [batch $deck $lines]

    lmap name $figures {
        if {[regexp -line "^$name = (.*)\$" $output -> value] && [string is double -strict $value]} {
            set value
        } else {
            string cat "no figure"
        }
    }
}

# Run of an operating-point deck's control block on a small circuit
# Each 'let hold_...' line that reads a voltage is set to the next entry of
# values, or kept when values is empty, and the share named by drop is left
# out. Returns the figure, "no figure", or the count of shares found when it
# is not the count of values.
proc selda::benchdecks::operating {deck figure values {drop ""} {circuit {"R1 a 0 1k" "V1 a 0 1"}}} {
    set lines [concat [list "[file rootname $deck] worst-share test"] $circuit {.control}]
    set index 0
    foreach line [split [control $deck] \n] {
        if {[llength $values] > 0 && [regexp {^let (hold_\S+)\s+= .*v\(} $line -> name]} {
            if {$name ne $drop} {
                lappend lines "let $name = [lindex $values $index]"
            }
            incr index
            continue
        }
        lappend lines $line
    }
    lappend lines ".endc" ".end"
    if {[llength $values] > 0 && $index != [llength $values]} {
        return "$index shares in the deck"
    }

    set output [batch $deck $lines]

    if {[regexp -line "^$figure = (.*)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return "no figure"
}

# Names of the shares an operating-point deck sets
proc selda::benchdecks::shares {deck} {
    lmap {- name} [regexp -all -inline -line {^let (hold_\S+)\s+= .*v\(} [control $deck]] {
        set name
    }
}
