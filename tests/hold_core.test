# ==========================================================================
#  hold_core.test : the least held share picked by bench/hold_core.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Shares: one a held output of each copy, in the deck's order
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
    lsearch -all -inline $core_shares hold_th33_*
} -result {hold_th33_001_high hold_th33_001_low hold_th33_010_high hold_th33_010_low hold_th33_011_high hold_th33_011_low hold_th33_100_high hold_th33_100_low hold_th33_101_high hold_th33_101_low hold_th33_110_high hold_th33_110_low}

# A rail of d3lreg_1 holds where its D differs from KI: both rails at 001 and
# 110, one at each other mixed vector. Each share names its own rail first.
test hold-core-register-shares "d3lreg_1 holds each rail at each of its levels, beside each level of the other held rail" -body {
    lsearch -all -inline -regexp $core_shares {^hold_d3lreg_[01]}
} -result {hold_d3lreg_001_q0_high_with_q1_high hold_d3lreg_001_q1_high_with_q0_high hold_d3lreg_001_q0_high_with_q1_low hold_d3lreg_001_q1_low_with_q0_high hold_d3lreg_001_q0_low_with_q1_high hold_d3lreg_001_q1_high_with_q0_low hold_d3lreg_001_q0_low_with_q1_low hold_d3lreg_001_q1_low_with_q0_low hold_d3lreg_010_q1_high hold_d3lreg_010_q1_low hold_d3lreg_011_q0_high hold_d3lreg_011_q0_low hold_d3lreg_100_q0_high hold_d3lreg_100_q0_low hold_d3lreg_101_q1_high hold_d3lreg_101_q1_low hold_d3lreg_110_q0_high_with_q1_high hold_d3lreg_110_q1_high_with_q0_high hold_d3lreg_110_q0_high_with_q1_low hold_d3lreg_110_q1_low_with_q0_high hold_d3lreg_110_q0_low_with_q1_high hold_d3lreg_110_q1_high_with_q0_low hold_d3lreg_110_q0_low_with_q1_low hold_d3lreg_110_q1_low_with_q0_low}

test hold-core-reset-shares "both reset variants hold as d3lreg_1 does" -body {
    set plain [lsearch -all -inline -regexp $core_shares {^hold_d3lreg_[01]}]
    list [string equal [lsearch -all -inline $core_shares hold_d3lreg_r0_*] [string map {d3lreg d3lreg_r0} $plain]] \
         [string equal [lsearch -all -inline $core_shares hold_d3lreg_rd0_*] [string map {d3lreg d3lreg_rd0} $plain]] \
         [llength $core_shares]
} -result {1 1 84}

# Each held rail reads its own output, from the copy named by every held level
test hold-core-register-nets "each register share reads its own rail in its own copy" -body {
    lmap name {hold_d3lreg_001_q1_low_with_q0_high hold_d3lreg_rd0_101_q1_high} {
        regexp -line "^let $name\\s+= (.*)\$" [selda::benchdecks::control hold_core.sp] -> level
        set level
    }
} -result {{(v(vdd) - v(q1_d3lreg_001_q0_high_q1_low)) / v(vdd)} {v(q1_d3lreg_rd0_101_q1_high) / v(vdd)}}

# --------------------------------------------------------------------------
#  The least share
# --------------------------------------------------------------------------

test hold-core-each-place "the least share is found in each of the 84 places" -body {
    lsort -unique [lmap place [lsearch -all $core_shares *] {core_hold [lreplace $core_held $place $place 0.91]}]
} -result 0.91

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

test hold-core-register-one-copy "unequal shares of the two rails of one copy give the same least in both orders" -body {
    set q0 [place_of hold_d3lreg_110_q0_high_with_q1_low]
    set q1 [place_of hold_d3lreg_110_q1_low_with_q0_high]
    list [core_hold [lreplace [lreplace $core_held $q0 $q0 0.899] $q1 $q1 0.93]] \
         [core_hold [lreplace [lreplace $core_held $q0 $q0 0.93] $q1 $q1 0.899]]
} -result {0.899 0.899}

test hold-core-register-one-rail "unequal shares of one rail at both levels give the same least in both orders" -body {
    set high [place_of hold_d3lreg_r0_011_q0_high]
    set low [place_of hold_d3lreg_r0_011_q0_low]
    list [core_hold [lreplace [lreplace $core_held $high $high 0.899] $low $low 0.93]] \
         [core_hold [lreplace [lreplace $core_held $high $high 0.93] $low $low 0.899]]
} -result {0.899 0.899}

test hold-core-across-cells "unequal shares of th33_1 and d3lreg_rd0_1 give the same least in both orders" -body {
    set th33 [place_of hold_th33_110_low]
    set register [place_of hold_d3lreg_rd0_110_q1_low_with_q0_low]
    list [core_hold [lreplace [lreplace $core_held $th33 $th33 0.899] $register $register 0.93]] \
         [core_hold [lreplace [lreplace $core_held $th33 $th33 0.93] $register $register 0.899]]
} -result {0.899 0.899}

test hold-core-just-under "a share just under 0.90 is printed as it is" -body {
    set register [place_of hold_d3lreg_001_q1_high_with_q0_low]
    list [core_hold [lreplace $core_held 5 5 0.89999]] \
         [core_hold [lreplace $core_held $register $register 0.89999]] \
         [core_hold [lreplace $core_held end end 0.89999]]
} -result {0.89999 0.89999 0.89999}

test hold-core-negative "a share below 0, as a lost state can give, is the least" -body {
    core_hold [lreplace $core_held 8 8 -1.86588e-05]
} -result -1.86588E-05

# --------------------------------------------------------------------------
#  Lost operating points
# --------------------------------------------------------------------------

test hold-core-missing-share "a share that is never set gives no figure, not 0 or a pass" -body {
    lsort -unique [lmap name $core_shares {core_hold $core_held $name}]
} -result {{no figure}}

# Every output that a share reads, as a source at its held level on a 1 V
# supply, with the net named by drop left out and those in levels set to them
proc core_outputs {{drop ""} {levels {}}} {
    set lines {"Vsupply vdd 0 1"}
    foreach line [split [selda::benchdecks::control hold_core.sp] \n] {
        if {[regexp {^let hold_\S+\s+= (\(v\(vdd\) - )?v\((\w+)\)} $line -> low net] && $net ne $drop} {
            set level [expr {[dict exists $levels $net] ? [dict get $levels $net] : ($low eq "" ? 1 : 0)}]
            lappend lines "V$net $net 0 $level"
        }
    }
    return $lines
}

test hold-core-measured "outputs at their held levels give 1, and a register's rail half-way gives 0.5" -body {
    list [core_hold {} "" [core_outputs]] \
         [core_hold {} "" [core_outputs "" {q1_d3lreg_001_q0_high_q1_low 0.5}]] \
         [core_hold {} "" [core_outputs "" {q0_d3lreg_rd0_011_q0_high 0.5}]]
} -result {1 0.5 0.5}

test hold-core-lost-register "an operating point without one register's rail gives no figure" -body {
    list [core_hold {} "" [core_outputs q1_d3lreg_001_q0_high_q1_low]] \
         [core_hold {} "" [core_outputs q0_d3lreg_r0_100_q0_low]]
} -result {{no figure} {no figure}}

test hold-core-missing-outputs "an operating point without the outputs gives no figure" -body {
    core_hold {}
} -result {no figure}

test hold-core-failed-op "an operating point that fails gives no figure" -body {
    core_hold {} "" {"V1 a 0 1" "V2 a 0 2"}
} -result {no figure}

test hold-core-short-list "too few values are refused before the run" -body {
    core_hold [lrange $core_held 1 end]
} -result {84 shares in the deck}

cleanupTests
