# ==========================================================================
#  hold_core.test : the least held share picked by bench/hold_core.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Shares: one a cell, holding vector and held state, in the deck's order
set core_shares [selda::benchdecks::shares hold_core.sp]
set core_held [lrepeat [llength $core_shares] 0.95]

proc core_hold {values {drop ""} {circuit {"R1 a 0 1k" "V1 a 0 1"}}} {
    selda::benchdecks::operating hold_core.sp static_hold_worst_frac $values $drop $circuit
}

proc place_of {name} {
    lsearch -exact $::core_shares $name
}

# --------------------------------------------------------------------------
#  Shares in the deck
# --------------------------------------------------------------------------

test hold-core-shares "th33_1 holds at its six mixed vectors, each in both states" -body {
    set core_shares
} -result {hold_th33_001_high hold_th33_001_low hold_th33_010_high hold_th33_010_low hold_th33_011_high hold_th33_011_low hold_th33_100_high hold_th33_100_low hold_th33_101_high hold_th33_101_low hold_th33_110_high hold_th33_110_low}

# --------------------------------------------------------------------------
#  The least share
# --------------------------------------------------------------------------

test hold-core-each-place "the least share is found in each of the 12 places" -body {
    lmap place [lsearch -all $core_shares *] {core_hold [lreplace $core_held $place $place 0.91]}
} -result [lrepeat 12 0.91]

test hold-core-one-vector "two unequal shares of one vector give the same least in both orders" -body {
    set high [place_of hold_th33_011_high]
    set low [place_of hold_th33_011_low]
    list [core_hold [lreplace [lreplace $core_held $high $high 0.899] $low $low 0.93]] \
         [core_hold [lreplace [lreplace $core_held $high $high 0.93] $low $low 0.899]]
} -result {0.899 0.899}

test hold-core-first-last "unequal shares at the first and last places give the same least in both orders" -body {
    list [core_hold [lreplace [lreplace $core_held 0 0 0.899] end end 0.93]] \
         [core_hold [lreplace [lreplace $core_held 0 0 0.93] end end 0.899]]
} -result {0.899 0.899}

test hold-core-just-under "a share just under 0.90 is printed as it is" -body {
    core_hold [lreplace $core_held 5 5 0.89999]
} -result 0.89999

test hold-core-negative "a share below 0, as a lost state can give, is the least" -body {
    core_hold [lreplace $core_held 8 8 -1.86588e-05]
} -result -1.86588E-05

# --------------------------------------------------------------------------
#  Lost operating points
# --------------------------------------------------------------------------

test hold-core-missing-share "a share that is never set gives no figure, not 0 or a pass" -body {
    lsort -unique [lmap name $core_shares {core_hold $core_held $name}]
} -result {{no figure}}

test hold-core-missing-outputs "an operating point without the outputs gives no figure" -body {
    core_hold {}
} -result {no figure}

test hold-core-failed-op "an operating point that fails gives no figure" -body {
    core_hold {} "" {"V1 a 0 1" "V2 a 0 2"}
} -result {no figure}

test hold-core-short-list "too few values are refused before the run" -body {
    core_hold [lrange $core_held 1 end]
} -result {12 shares in the deck}

cleanupTests
