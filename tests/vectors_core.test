# ==========================================================================
#  vectors_core.test : the release picked by bench/vectors_core.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Circuits
# The supply is 1 V, so that each output level is its own share of the rail.
set core_flat {"Vsupply vdd 0 1" "Vd3l12 y_d3l12 0 0" "Vd3l23 y_d3l23 0 0" "Vth33 y_th33 0 0"}

# d3l12_1 on the square 00 01 11 10 00 10 11 01 00, 5 ns a step: 1 where A + B = 1
set core_stepped {"Vsupply vdd 0 1" "Vd3l23 y_d3l23 0 0" "Vth33 y_th33 0 0"
    "Vd3l12 y_d3l12 0 pwl(0 0.02 5n 0.02 5.1n 1 20n 1 20.1n 0.03 25n 0.03 25.1n 1 40n 1 40.1n 0.07)"}

# Levels: every release at 0.01 and every hold at 0.95, named as in the deck
set core_levels [dict create]
foreach name [selda::benchdecks::levels vectors_core.sp] {
    dict set core_levels $name [expr {[string match hold_* $name] ? 0.95 : 0.01}]
}
set core_release_d3l12 [lsearch -all -inline [dict keys $core_levels] release_d3l12_*]
set core_release_d3l23 [lsearch -all -inline [dict keys $core_levels] release_d3l23_*]
set core_hold [lsearch -all -inline [dict keys $core_levels] hold_*]

# Deck: the control block of vectors_core.sp on the flat outputs unless a
# circuit is given. Returns the release figure, or the hold figure.
proc core_with {levels {drop ""} {circuit ""} {tran ""} {figure release_worst_frac}} {
    if {$circuit eq ""} {
        set circuit $::core_flat
    }
    lindex [selda::benchdecks::run vectors_core.sp $figure $circuit $levels $drop $tran] 0
}

proc hold_with {levels {drop ""} {circuit ""} {tran ""}} {
    core_with $levels $drop $circuit $tran hold_worst_frac
}

# --------------------------------------------------------------------------
#  Levels in the deck
# --------------------------------------------------------------------------

# d3l12_1 gives 0 at 00 only and d3l23_1 at the 4 vectors of weight 1 or
# less, each entered from every neighbour and 000 once more at the start.
test vectors-core-levels-counted "the deck reads 3 and 13 releases and 18 holds" -body {
    list [llength $core_release_d3l12] [llength $core_release_d3l23] [llength $core_hold]
} -result {3 13 18}

# th33_1 holds at each of the six mixed vectors in both states, some entered
# from more than one neighbour.
test vectors-core-holds-cover "the holds of th33_1 cover every mixed vector in both states" -body {
    lsort -unique [lmap name $core_hold {
        regexp {^hold_th33_([01]{3})_(high|low)_from_[01]{3}$} $name -> vector state
        list $vector $state
    }]
} -result {{001 high} {001 low} {010 high} {010 low} {011 high} {011 low} {100 high} {100 low} {101 high} {101 low} {110 high} {110 low}}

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
#  The least hold
# --------------------------------------------------------------------------

test vectors-core-hold-each-place "the least hold is found in each of th33_1's 18 places" -body {
    lmap name $core_hold {
        hold_with [dict replace $core_levels $name 0.91]
    }
} -result [lrepeat 18 0.91]

test vectors-core-hold-two-orders "two unequal holds of th33_1 give the same least in both orders" -body {
    list [hold_with [dict replace $core_levels hold_th33_100_low_from_000 0.899 hold_th33_001_high_from_011 0.93]] \
         [hold_with [dict replace $core_levels hold_th33_100_low_from_000 0.93 hold_th33_001_high_from_011 0.899]]
} -result {0.899 0.899}

test vectors-core-hold-just-under "a hold just under 0.90 is printed as it is" -body {
    hold_with [dict replace $core_levels hold_th33_011_high_from_111 0.89999]
} -result 0.89999

test vectors-core-hold-missing "a hold of th33_1 that is never set gives no figure" -body {
    lmap name $core_hold {
        hold_with $core_levels $name
    }
} -result [lrepeat 18 {no figure}]

# th33_1's output at 1 V, the low rail: every low hold reads 0 and every high one 1
test vectors-core-hold-measured "a measured output held at one rail gives a least hold of 0" -body {
    hold_with measured "" [concat [lsearch -all -inline -not $core_flat "Vth33 *"] {"Vth33 y_th33 0 1"}]
} -result 0

test vectors-core-hold-no-output "a transient without th33_1's output gives no hold figure" -body {
    hold_with measured "" [lsearch -all -inline -not $core_flat "Vth33 *"]
} -result {no figure}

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
