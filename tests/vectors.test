# ==========================================================================
#  vectors.test : the release and hold picked by bench/vectors_central.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*

# Circuits
# The supply is 1 V, so that each output level is its own share of the rail.
set vectors_flat {"Vsupply vdd 0 1" "Vd3l22 y_d3l22 0 0" "Vth22 y_th22 0 0"}

# Steps of the walk, 5 ns each: 00 01 11 10 00 10 11 01 00
set vectors_stepped [list "Vsupply vdd 0 1" \
    "Vd3l22 y_d3l22 0 pwl(0 0.02 10n 0.02 10.1n 1 15n 1 15.1n 0.02 25n 0.02 25.1n 0.07\
                          30n 0.07 30.1n 1 35n 1 35.1n 0.02)" \
    "Vth22 y_th22 0 pwl(0 0 5n 0 5.1n 0.03 10n 0.03 10.1n 1 15n 1 15.1n 0.94 20n 0.94 20.1n 0\
                        25n 0 25.1n 0.02 30n 0.02 30.1n 1 35n 1 35.1n 0.92 40n 0.92 40.1n 0)"]

set vectors_levels [dict create \
    release_00_start 0.01 release_01_from_00 0.01 release_10_from_11 0.01 \
    release_00_from_10 0.01 release_10_from_00 0.01 release_01_from_11 0.01 \
    release_00_from_01 0.01 \
    hold_01_low 0.95 hold_10_high 0.95 hold_10_low 0.95 hold_01_high 0.95]
set vectors_release [lsearch -all -inline [dict keys $vectors_levels] release_*]
set vectors_hold [lsearch -all -inline [dict keys $vectors_levels] hold_*]

# Deck: the control block of vectors_central.sp
# Each measured level is set to its entry in levels, or read from the
# circuit when levels is "measured". Returns the two figures.
proc vectors_with {levels {drop ""} {circuit ""} {tran ""}} {
    if {$circuit eq ""} {
        set circuit $::vectors_flat
    }
    set channel [open [file join $::selda::home bench vectors_central.sp]]
    set text [read $channel]
    close $channel
    regexp {\.control\n(.*)\.endc} $text -> control

    set lines [concat {"vectors_central worst-level test"} $circuit {.control}]
    set found {}
    foreach line [split $control \n] {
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
    if {[lsort $found] ne [lsort [dict keys $::vectors_levels]]} {
        return "levels in the deck: $found"
    }

    set path [file join [temporaryDirectory] vectors_[pid]_[incr ::vectors_runs].sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    file delete $path

    set figures {}
    foreach name {release_worst_frac hold_worst_frac} {
        if {[regexp -line "^$name = (.*)\$" $output -> value] && [string is double -strict $value]} {
            lappend figures $value
        } else {
            lappend figures "no figure"
        }
    }
    return $figures
}

set vectors_runs 0

# --------------------------------------------------------------------------
#  The highest release
# --------------------------------------------------------------------------

test vectors-release-each-place "the highest release is found in each of the seven places" -body {
    lmap name $vectors_release {
        lindex [vectors_with [dict replace $vectors_levels $name 0.07]] 0
    }
} -result {0.07 0.07 0.07 0.07 0.07 0.07 0.07}

test vectors-release-two-orders "two unequal releases give the same highest in both orders" -body {
    list [vectors_with [dict replace $vectors_levels release_10_from_11 0.101 release_00_from_01 0.06]] \
         [vectors_with [dict replace $vectors_levels release_10_from_11 0.06 release_00_from_01 0.101]]
} -result {{0.101 0.95} {0.101 0.95}}

test vectors-release-two-orders-start "unequal releases at the start and the end give the same highest" -body {
    list [vectors_with [dict replace $vectors_levels release_00_start 0.08 release_00_from_01 0.03]] \
         [vectors_with [dict replace $vectors_levels release_00_start 0.03 release_00_from_01 0.08]]
} -result {{0.08 0.95} {0.08 0.95}}

test vectors-release-just-over "a release just over 0.10 is printed as it is" -body {
    vectors_with [dict replace $vectors_levels release_01_from_11 0.10001]
} -result {0.10001 0.95}

# --------------------------------------------------------------------------
#  The least hold
# --------------------------------------------------------------------------

test vectors-hold-each-place "the least hold is found in each of the four places" -body {
    lmap name $vectors_hold {
        lindex [vectors_with [dict replace $vectors_levels $name 0.91]] 1
    }
} -result {0.91 0.91 0.91 0.91}

test vectors-hold-two-orders "two unequal holds give the same least in both orders" -body {
    list [vectors_with [dict replace $vectors_levels hold_01_low 0.899 hold_01_high 0.93]] \
         [vectors_with [dict replace $vectors_levels hold_01_low 0.93 hold_01_high 0.899]]
} -result {{0.01 0.899} {0.01 0.899}}

test vectors-hold-two-orders-middle "unequal holds of both vectors give the same least in both orders" -body {
    list [vectors_with [dict replace $vectors_levels hold_10_high 0.92 hold_10_low 0.899]] \
         [vectors_with [dict replace $vectors_levels hold_10_high 0.899 hold_10_low 0.92]]
} -result {{0.01 0.899} {0.01 0.899}}

test vectors-hold-just-under "a hold just under 0.90 is printed as it is" -body {
    vectors_with [dict replace $vectors_levels hold_10_low 0.89999]
} -result {0.01 0.89999}

# --------------------------------------------------------------------------
#  Measured levels
# --------------------------------------------------------------------------

test vectors-measured-steps "each level is read in its own step, and steps where A B = 1 are left out" -body {
    vectors_with measured "" $vectors_stepped
} -result {0.07 0.92}

test vectors-measured-stuck-low "outputs stuck at 0 give a release of 0 and a hold of 0" -body {
    vectors_with measured
} -result {0 0}

# --------------------------------------------------------------------------
#  Lost levels
# --------------------------------------------------------------------------

test vectors-release-missing "a release that is never set gives no release figure" -body {
    lmap name $vectors_release {
        lindex [vectors_with $vectors_levels $name] 0
    }
} -result [lrepeat 7 {no figure}]

test vectors-hold-missing "a hold that is never set gives no hold figure" -body {
    lmap name $vectors_hold {
        lindex [vectors_with $vectors_levels $name] 1
    }
} -result [lrepeat 4 {no figure}]

test vectors-cut-run "a transient that ends before the last step gives no figure" -body {
    vectors_with measured "" "" "tran 10p 30n 0 10p"
} -result {{no figure} {no figure}}

test vectors-missing-outputs "a transient without the cell outputs gives no figure" -body {
    vectors_with measured "" {"R1 a 0 1k" "V1 a 0 1"}
} -result {{no figure} {no figure}}

test vectors-failed-run "a transient that fails gives no figure" -body {
    vectors_with measured "" [concat $vectors_flat {"V1 a 0 1" "V2 a 0 2"}]
} -result {{no figure} {no figure}}

cleanupTests
