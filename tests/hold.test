# ==========================================================================
#  hold.test : the least held share picked by bench/hold_th22.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*

source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Deck: the control block of hold_th22.sp, each share set to a given number
# An empty list of values keeps the measured lines, which then read the
# operating point of the small circuit in place of the four copies.
proc hold_with {values {drop ""} {circuit {"R1 a 0 1k" "V1 a 0 1"}}} {
    if {[llength $values] > 0 && [llength $values] != 4} {
        error "hold_with: four values, one a copy"
    }
    selda::benchdecks::operating hold_th22.sp static_hold_worst_frac $values $drop $circuit
}

set held [lrepeat 4 0.95]
set shares {hold_01_high hold_01_low hold_10_high hold_10_low}

# --------------------------------------------------------------------------
#  The least share
# --------------------------------------------------------------------------

test hold-worst-each-place "the least share is found in each of the four places" -body {
    lmap place {0 1 2 3} {hold_with [lreplace $held $place $place 0.91]}
} -result {0.91 0.91 0.91 0.91}

test hold-worst-one-vector "two unequal shares of one vector give the same worst in both orders" -body {
    list [hold_with {0.899 0.93 0.95 0.95}] [hold_with {0.93 0.899 0.95 0.95}]
} -result {0.899 0.899}

test hold-worst-two-vectors "two unequal shares of both vectors give the same worst in both orders" -body {
    list [hold_with {0.95 0.899 0.93 0.95}] [hold_with {0.95 0.93 0.899 0.95}]
} -result {0.899 0.899}

test hold-worst-just-under "a share just under 0.90 is printed as it is" -body {
    hold_with {0.95 0.95 0.95 0.89999}
} -result 0.89999

test hold-worst-negative "a share below 0, as a lost state can give, is the least" -body {
    hold_with {0.999949 -1.86588e-05 0.95 0.95}
} -result -1.86588E-05

# --------------------------------------------------------------------------
#  Lost operating points
# --------------------------------------------------------------------------

test hold-missing-share "a share that is never set gives no figure, not 0 or a pass" -body {
    lmap name $shares {hold_with $held $name}
} -result {{no figure} {no figure} {no figure} {no figure}}

test hold-missing-outputs "an operating point without the outputs gives no figure" -body {
    hold_with {}
} -result {no figure}

test hold-failed-op "an operating point that fails gives no figure" -body {
    hold_with {} "" {"V1 a 0 1" "V2 a 0 2"}
} -result {no figure}

cleanupTests
