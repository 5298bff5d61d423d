# ==========================================================================
#  vectors.test : the release and hold picked by bench/vectors_central.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Circuits
# The supply is 1 V, so that each output level is its own share of the rail.
set vectors_flat {"Vsupply vdd 0 1" "Vd3l22 y_d3l22 0 0" "Vth22 y_th22 0 0"
                  "Vd3l34 y_d3l34 0 0" "Vd3l34w22 y_d3l34w22 0 0"}

# Steps of the square, 5 ns each: 00 01 11 10 00 10 11 01 00
set vectors_stepped [list "Vsupply vdd 0 1" "Vd3l34 y_d3l34 0 0" "Vd3l34w22 y_d3l34w22 0 0" \
    "Vd3l22 y_d3l22 0 pwl(0 0.02 10n 0.02 10.1n 1 15n 1 15.1n 0.02 25n 0.02 25.1n 0.07\
                          30n 0.07 30.1n 1 35n 1 35.1n 0.02)" \
    "Vth22 y_th22 0 pwl(0 0 5n 0 5.1n 0.03 10n 0.03 10.1n 1 15n 1 15.1n 0.94 20n 0.94 20.1n 0\
                        25n 0 25.1n 0.02 30n 0.02 30.1n 1 35n 1 35.1n 0.92 40n 0.92 40.1n 0)"]

# Levels: every release at 0.01 and every hold at 0.95, named as in the deck
set vectors_levels [dict create]
foreach name [selda::benchdecks::levels vectors_central.sp] {
    dict set vectors_levels $name [expr {[string match hold_* $name] ? 0.95 : 0.01}]
}
set vectors_release_d3l22 [lsearch -all -inline [dict keys $vectors_levels] release_d3l22_*]
set vectors_release_d3l34 [lsearch -all -inline [dict keys $vectors_levels] release_d3l34_*]
set vectors_release_d3l34w22 [lsearch -all -inline [dict keys $vectors_levels] release_d3l34w22_*]
set vectors_hold [lsearch -all -inline [dict keys $vectors_levels] hold_*]

# Deck: the control block of vectors_central.sp on the flat outputs unless
# a circuit is given. Returns the two figures.
proc vectors_with {levels {drop ""} {circuit ""} {tran ""}} {
    if {$circuit eq ""} {
        set circuit $::vectors_flat
    }
    selda::benchdecks::run vectors_central.sp {release_worst_frac hold_worst_frac} $circuit $levels $drop $tran
}

# --------------------------------------------------------------------------
#  Levels in the deck
# --------------------------------------------------------------------------

# d3l34_1 gives 0 at the 11 vectors of weight 2 or less and d3l34w22_1 at 6,
# each entered from 4 neighbours, and both are read once more at the start.
test vectors-levels-counted "the deck reads 7, 45 and 25 releases and 4 holds" -body {
    list [llength $vectors_release_d3l22] [llength $vectors_release_d3l34] \
         [llength $vectors_release_d3l34w22] [llength $vectors_hold]
} -result {7 45 25 4}

# --------------------------------------------------------------------------
#  The highest release
# --------------------------------------------------------------------------

test vectors-release-each-place "the highest release is found in each of d3l22_1's seven places" -body {
    lmap name $vectors_release_d3l22 {
        lindex [vectors_with [dict replace $vectors_levels $name 0.07]] 0
    }
} -result [lrepeat 7 0.07]

test vectors-release-each-place-d3l34 "the highest release is found in each of d3l34_1's 45 places" -body {
    lmap name $vectors_release_d3l34 {
        lindex [vectors_with [dict replace $vectors_levels $name 0.07]] 0
    }
} -result [lrepeat 45 0.07]

test vectors-release-each-place-d3l34w22 "the highest release is found in each of d3l34w22_1's 25 places" -body {
    lmap name $vectors_release_d3l34w22 {
        lindex [vectors_with [dict replace $vectors_levels $name 0.07]] 0
    }
} -result [lrepeat 25 0.07]

test vectors-release-two-orders "two unequal releases give the same highest in both orders" -body {
    list [vectors_with [dict replace $vectors_levels release_d3l22_10_from_11 0.101 release_d3l22_00_from_01 0.06]] \
         [vectors_with [dict replace $vectors_levels release_d3l22_10_from_11 0.06 release_d3l22_00_from_01 0.101]]
} -result {{0.101 0.95} {0.101 0.95}}

test vectors-release-two-orders-start "unequal releases at the start and the end give the same highest" -body {
    list [vectors_with [dict replace $vectors_levels release_d3l22_00_start 0.08 release_d3l22_00_from_01 0.03]] \
         [vectors_with [dict replace $vectors_levels release_d3l22_00_start 0.03 release_d3l22_00_from_01 0.08]]
} -result {{0.08 0.95} {0.08 0.95}}

test vectors-release-two-orders-d3l22-d3l34 "unequal releases of d3l22_1 and d3l34_1 give the same highest in both orders" -body {
    list [vectors_with [dict replace $vectors_levels release_d3l22_01_from_11 0.101 release_d3l34_0110_from_1110 0.06]] \
         [vectors_with [dict replace $vectors_levels release_d3l22_01_from_11 0.06 release_d3l34_0110_from_1110 0.101]]
} -result {{0.101 0.95} {0.101 0.95}}

test vectors-release-two-orders-d3l34-d3l34w22 "unequal releases of d3l34_1 and d3l34w22_1 give the same highest in both orders" -body {
    list [vectors_with [dict replace $vectors_levels release_d3l34_0000_from_0001 0.08 release_d3l34w22_0000_start 0.03]] \
         [vectors_with [dict replace $vectors_levels release_d3l34_0000_from_0001 0.03 release_d3l34w22_0000_start 0.08]]
} -result {{0.08 0.95} {0.08 0.95}}

test vectors-release-two-orders-d3l34w22-d3l22 "unequal releases of d3l34w22_1 and d3l22_1 give the same highest in both orders" -body {
    list [vectors_with [dict replace $vectors_levels release_d3l34w22_0000_from_0001 0.08 release_d3l22_00_start 0.03]] \
         [vectors_with [dict replace $vectors_levels release_d3l34w22_0000_from_0001 0.03 release_d3l22_00_start 0.08]]
} -result {{0.08 0.95} {0.08 0.95}}

test vectors-release-just-over "a release just over 0.10 is printed as it is" -body {
    list [vectors_with [dict replace $vectors_levels release_d3l22_01_from_11 0.10001]] \
         [vectors_with [dict replace $vectors_levels release_d3l34w22_1000_from_1001 0.10001]]
} -result {{0.10001 0.95} {0.10001 0.95}}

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

# Steps 26 and 27 of the 4-cube are 1111 and 1011, where both gates give 1.
test vectors-measured-cube-steps "the first and last steps of the 4-cube are read, and steps where Y = 1 are left out" -body {
    set d3l34 [concat [lsearch -all -inline -not $vectors_flat "Vd3l34 *"] \
        {"Vd3l34 y_d3l34 0 pwl(0 0 130n 0 130.1n 1 140n 1 140.1n 0 320n 0 320.1n 0.07)"}]
    set d3l34w22 [concat [lsearch -all -inline -not $vectors_flat "Vd3l34w22 *"] \
        {"Vd3l34w22 y_d3l34w22 0 pwl(0 0.05 5n 0.05 5.1n 0 130n 0 130.1n 1 140n 1 140.1n 0)"}]
    list [vectors_with measured "" $d3l34] [vectors_with measured "" $d3l34w22]
} -result {{0.07 0} {0.05 0}}

test vectors-measured-stuck-low "outputs stuck at 0 give a release of 0 and a hold of 0" -body {
    vectors_with measured
} -result {0 0}

# --------------------------------------------------------------------------
#  Lost levels
# --------------------------------------------------------------------------

test vectors-release-missing "a release of d3l22_1 that is never set gives no release figure" -body {
    lmap name $vectors_release_d3l22 {
        lindex [vectors_with $vectors_levels $name] 0
    }
} -result [lrepeat 7 {no figure}]

test vectors-release-missing-d3l34 "a release of d3l34_1 that is never set gives no release figure" -body {
    lmap name $vectors_release_d3l34 {
        lindex [vectors_with $vectors_levels $name] 0
    }
} -result [lrepeat 45 {no figure}]

test vectors-release-missing-d3l34w22 "a release of d3l34w22_1 that is never set gives no release figure" -body {
    lmap name $vectors_release_d3l34w22 {
        lindex [vectors_with $vectors_levels $name] 0
    }
} -result [lrepeat 25 {no figure}]

test vectors-hold-missing "a hold that is never set gives no hold figure" -body {
    lmap name $vectors_hold {
        lindex [vectors_with $vectors_levels $name] 1
    }
} -result [lrepeat 4 {no figure}]

test vectors-cut-run "a transient that ends before the square does gives no figure" -body {
    vectors_with measured "" "" "tran 10p 30n 0 10p"
} -result {{no figure} {no figure}}

test vectors-cut-run-cube "a transient that ends before the last step of the 4-cube gives no release figure" -body {
    vectors_with measured "" "" "tran 10p 324n 0 10p"
} -result {{no figure} 0}

test vectors-missing-outputs "a transient without the cell outputs gives no figure" -body {
    vectors_with measured "" {"R1 a 0 1k" "V1 a 0 1"}
} -result {{no figure} {no figure}}

test vectors-missing-output-d3l34 "a transient without d3l34_1's output gives no release figure" -body {
    vectors_with measured "" [lsearch -all -inline -not $vectors_flat "Vd3l34 *"]
} -result {{no figure} 0}

test vectors-missing-output-d3l34w22 "a transient without d3l34w22_1's output gives no release figure" -body {
    vectors_with measured "" [lsearch -all -inline -not $vectors_flat "Vd3l34w22 *"]
} -result {{no figure} 0}

test vectors-failed-run "a transient that fails gives no figure" -body {
    vectors_with measured "" [concat $vectors_flat {"V1 a 0 1" "V2 a 0 2"}]
} -result {{no figure} {no figure}}

cleanupTests
