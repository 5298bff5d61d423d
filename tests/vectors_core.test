# ==========================================================================
#  vectors_core.test : the release picked by bench/vectors_core.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Circuits
# The supply is 1 V, so that each output level is its own share of the rail.
set core_flat {"Vsupply vdd 0 1" "Vd3l12 y_d3l12 0 0" "Vd3l23 y_d3l23 0 0"}

# d3l12_1 on the square 00 01 11 10 00 10 11 01 00, 5 ns a step: 1 where A + B = 1
set core_stepped {"Vsupply vdd 0 1" "Vd3l23 y_d3l23 0 0"
    "Vd3l12 y_d3l12 0 pwl(0 0.02 5n 0.02 5.1n 1 20n 1 20.1n 0.03 25n 0.03 25.1n 1 40n 1 40.1n 0.07)"}

# Levels: every release at 0.01, named as in the deck
set core_levels [dict create]
foreach name [selda::benchdecks::levels vectors_core.sp] {
    dict set core_levels $name 0.01
}
set core_release_d3l12 [lsearch -all -inline [dict keys $core_levels] release_d3l12_*]
set core_release_d3l23 [lsearch -all -inline [dict keys $core_levels] release_d3l23_*]
set core_hold [lsearch -all -inline [dict keys $core_levels] hold_*]

# Deck: the control block of vectors_core.sp on the flat outputs unless a
# circuit is given. Returns the release figure.
proc core_with {levels {drop ""} {circuit ""} {tran ""}} {
    if {$circuit eq ""} {
        set circuit $::core_flat
    }
    lindex [selda::benchdecks::run vectors_core.sp release_worst_frac $circuit $levels $drop $tran] 0
}

# --------------------------------------------------------------------------
#  Levels in the deck
# --------------------------------------------------------------------------

# d3l12_1 gives 0 at 00 only and d3l23_1 at the 4 vectors of weight 1 or
# less, each entered from every neighbour and 000 once more at the start.
test vectors-core-levels-counted "the deck reads 3 and 13 releases and no hold" -body {
    list [llength $core_release_d3l12] [llength $core_release_d3l23] [llength $core_hold]
} -result {3 13 0}

test vectors-core-no-hold "the deck prints no hold figure while no cell with state has joined" -body {
    selda::benchdecks::run vectors_core.sp {release_worst_frac hold_worst_frac} $core_flat measured
} -result {0 {no figure}}

# --------------------------------------------------------------------------
#  The highest release
# --------------------------------------------------------------------------

test vectors-core-release-each-place-d3l12 "the highest release is found in each of d3l12_1's three places" -body {
    lmap name $core_release_d3l12 {
        core_with [dict replace $core_levels $name 0.07]
    }
} -result {0.07 0.07 0.07}

test vectors-core-release-each-place-d3l23 "the highest release is found in each of d3l23_1's 13 places" -body {
    lmap name $core_release_d3l23 {
        core_with [dict replace $core_levels $name 0.07]
    }
} -result [lrepeat 13 0.07]

test vectors-core-two-orders-d3l12 "two unequal releases of d3l12_1 give the same highest in both orders" -body {
    list [core_with [dict replace $core_levels release_d3l12_00_start 0.101 release_d3l12_00_from_01 0.06]] \
         [core_with [dict replace $core_levels release_d3l12_00_start 0.06 release_d3l12_00_from_01 0.101]]
} -result {0.101 0.101}

test vectors-core-two-orders-d3l23 "unequal releases of d3l23_1 at the start and the end give the same highest" -body {
    list [core_with [dict replace $core_levels release_d3l23_000_start 0.08 release_d3l23_000_from_001 0.03]] \
         [core_with [dict replace $core_levels release_d3l23_000_start 0.03 release_d3l23_000_from_001 0.08]]
} -result {0.08 0.08}

test vectors-core-two-orders-d3l23-middle "unequal releases in the middle of d3l23_1's walk give the same highest" -body {
    list [core_with [dict replace $core_levels release_d3l23_010_from_110 0.101 release_d3l23_100_from_101 0.06]] \
         [core_with [dict replace $core_levels release_d3l23_010_from_110 0.06 release_d3l23_100_from_101 0.101]]
} -result {0.101 0.101}

test vectors-core-two-orders-across "unequal releases of d3l12_1 and d3l23_1 give the same highest in both orders" -body {
    list [core_with [dict replace $core_levels release_d3l12_00_from_10 0.101 release_d3l23_001_from_011 0.06]] \
         [core_with [dict replace $core_levels release_d3l12_00_from_10 0.06 release_d3l23_001_from_011 0.101]]
} -result {0.101 0.101}

test vectors-core-just-over "a release just over 0.10 is printed as it is" -body {
    list [core_with [dict replace $core_levels release_d3l12_00_from_01 0.10001]] \
         [core_with [dict replace $core_levels release_d3l23_100_from_110 0.10001]]
} -result {0.10001 0.10001}

# --------------------------------------------------------------------------
#  Measured levels
# --------------------------------------------------------------------------

test vectors-core-measured-square "each level of d3l12_1 is read in its own step, and steps where Y = 1 are left out" -body {
    core_with measured "" $core_stepped
} -result 0.07

# Steps 10 to 14 of the 3-cube are 011 111 101 111 110, where d3l23_1 gives 1.
test vectors-core-measured-cube "the first and last steps of the 3-cube are read, and steps where Y = 1 are left out" -body {
    set last [concat [lsearch -all -inline -not $core_flat "Vd3l23 *"] \
        {"Vd3l23 y_d3l23 0 pwl(0 0 50n 0 50.1n 1 75n 1 75.1n 0 120n 0 120.1n 0.07)"}]
    set first [concat [lsearch -all -inline -not $core_flat "Vd3l23 *"] \
        {"Vd3l23 y_d3l23 0 pwl(0 0.05 5n 0.05 5.1n 0 50n 0 50.1n 1 75n 1 75.1n 0)"}]
    list [core_with measured "" $last] [core_with measured "" $first]
} -result {0.07 0.05}

test vectors-core-measured-stuck-low "outputs stuck at 0 give a release of 0" -body {
    core_with measured
} -result 0

# --------------------------------------------------------------------------
#  Lost levels
# --------------------------------------------------------------------------

test vectors-core-missing-d3l12 "a release of d3l12_1 that is never set gives no figure" -body {
    lmap name $core_release_d3l12 {
        core_with $core_levels $name
    }
} -result [lrepeat 3 {no figure}]

test vectors-core-missing-d3l23 "a release of d3l23_1 that is never set gives no figure" -body {
    lmap name $core_release_d3l23 {
        core_with $core_levels $name
    }
} -result [lrepeat 13 {no figure}]

test vectors-core-cut-run "a transient that ends before either walk does gives no figure" -body {
    list [core_with measured "" "" "tran 10p 30n 0 10p"] [core_with measured "" "" "tran 10p 124n 0 10p"]
} -result {{no figure} {no figure}}

test vectors-core-missing-outputs "a transient without an output of either cell gives no figure" -body {
    list [core_with measured "" {"R1 a 0 1k" "V1 a 0 1"}] \
         [core_with measured "" [lsearch -all -inline -not $core_flat "Vd3l12 *"]] \
         [core_with measured "" [lsearch -all -inline -not $core_flat "Vd3l23 *"]]
} -result {{no figure} {no figure} {no figure}}

test vectors-core-failed-run "a transient that fails gives no figure" -body {
    core_with measured "" [concat $core_flat {"V1 a 0 1" "V2 a 0 2"}]
} -result {no figure}

cleanupTests
