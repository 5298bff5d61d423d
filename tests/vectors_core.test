# ==========================================================================
#  vectors_core.test : the release and hold picked by bench/vectors_core.sp
# ==========================================================================
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] benchdecks.tcl]

# Circuits
# The supply is 1 V, so that each output level is its own share of the rail.
set core_registers {d3lreg d3lreg_r0 d3lreg_rd0}
set core_rails {}
foreach cell $core_registers {
    lappend core_rails "Vq0_$cell q0_$cell 0 0" "Vq1_$cell q1_$cell 0 0"
}
set core_flat [concat {"Vsupply vdd 0 1" "Vd3l12 y_d3l12 0 0" "Vd3l23 y_d3l23 0 0" "Vth33 y_th33 0 0"} $core_rails]

# d3l12_1 on the square 00 01 11 10 00 10 11 01 00, 5 ns a step: 1 where A + B = 1
set core_stepped [concat {"Vsupply vdd 0 1" "Vd3l23 y_d3l23 0 0" "Vth33 y_th33 0 0"
    "Vd3l12 y_d3l12 0 pwl(0 0.02 5n 0.02 5.1n 1 20n 1 20.1n 0.03 25n 0.03 25.1n 1 40n 1 40.1n 0.07)"} $core_rails]

# A source that holds an output, 1 ns either side of each hold the deck
# reads from it, at the given high or low level
proc core_following {net high low} {
    set points {}
    foreach line [split [selda::benchdecks::control vectors_core.sp] \n] {
        if {![regexp {^meas tran hold_\S+\s+find (high|low)_(\S+)\s+at=([0-9.]+)n} $line -> state share time]} {
            continue
        }
        if {[string match {q[01]_*} $share] ? $share eq $net : "y_$share" eq $net} {
            set level [expr {$state eq "high" ? $high : $low}]
            lappend points "[expr {$time - 1}]n $level [expr {$time + 1}]n $level"
        }
    }
    return "V$net $net 0 pwl([join $points])"
}

# Levels: every release at 0.01 and every hold at 0.95, named as in the deck
set core_levels [dict create]
foreach name [selda::benchdecks::levels vectors_core.sp] {
    dict set core_levels $name [expr {[string match hold_* $name] ? 0.95 : 0.01}]
}
set core_release_d3l12 [lsearch -all -inline [dict keys $core_levels] release_d3l12_*]
set core_release_d3l23 [lsearch -all -inline [dict keys $core_levels] release_d3l23_*]
set core_hold [lsearch -all -inline [dict keys $core_levels] hold_*]
set core_hold_th33 [lsearch -all -inline $core_hold hold_th33_*]
set core_hold_rails [lsearch -all -inline $core_hold hold_d3lreg*]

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
# Each rail of a register holds at the four vectors where its D differs from
# KI, each entered from three neighbours.
test vectors-core-levels-counted "the deck reads 3 and 13 releases, 18 holds of th33_1 and 24 of each register" -body {
    list [llength $core_release_d3l12] [llength $core_release_d3l23] [llength $core_hold_th33] \
         {*}[lmap cell $core_registers {llength [lsearch -all -inline -regexp $core_hold "^hold_${cell}_\[01\]"]}] \
         [llength $core_hold]
} -result {3 13 18 24 24 24 90}

# th33_1 holds at each of the six mixed vectors in both states, some entered
# from more than one neighbour.
test vectors-core-holds-cover "the holds of th33_1 cover every mixed vector in both states" -body {
    lsort -unique [lmap name $core_hold_th33 {
        regexp {^hold_th33_([01]{3})_(high|low)_from_[01]{3}$} $name -> vector state
        list $vector $state
    }]
} -result {{001 high} {001 low} {010 high} {010 low} {011 high} {011 low} {100 high} {100 low} {101 high} {101 low} {110 high} {110 low}}

test vectors-core-rails-cover "each register holds each rail where its D differs from KI, at both levels" -body {
    lsort -unique [lmap name $core_hold_rails {
        regexp {^hold_(d3lreg(?:_r0|_rd0)?)_([01]{3})_(q[01])_(high|low)_from_[01]{3}$} $name -> cell vector rail state
        list $cell $rail $vector $state
    }]
} -result [lsort [concat {*}[lmap cell $core_registers {
    concat {*}[lmap {rail vectors} {q0 {001 011 100 110} q1 {001 010 101 110}} {
        concat {*}[lmap vector $vectors {list [list $cell $rail $vector high] [list $cell $rail $vector low]}]
    }]
}]]]

test vectors-core-rails-read "each register hold reads its own rail's share at its level" -body {
    set wrong {}
    foreach line [split [selda::benchdecks::control vectors_core.sp] \n] {
        if {[regexp {^meas tran hold_(d3lreg\S*)_[01]{3}_(q[01])_(high|low)_from_[01]{3}\s+find (\S+)} $line -> cell rail state share]
                && $share ne "${state}_${rail}_$cell"} {
            lappend wrong $line
        }
    }
    set wrong
} -result {}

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

test vectors-core-hold-each-place "the least hold is found in each of the 90 places" -body {
    lsort -unique [lmap name $core_hold {
        hold_with [dict replace $core_levels $name 0.91]
    }]
} -result 0.91

test vectors-core-hold-two-orders "two unequal holds of th33_1 give the same least in both orders" -body {
    list [hold_with [dict replace $core_levels hold_th33_100_low_from_000 0.899 hold_th33_001_high_from_011 0.93]] \
         [hold_with [dict replace $core_levels hold_th33_100_low_from_000 0.93 hold_th33_001_high_from_011 0.899]]
} -result {0.899 0.899}

test vectors-core-hold-two-rails "unequal holds of a register's two rails at one step give the same least in both orders" -body {
    list [hold_with [dict replace $core_levels hold_d3lreg_110_q0_high_from_100 0.899 hold_d3lreg_110_q1_low_from_100 0.93]] \
         [hold_with [dict replace $core_levels hold_d3lreg_110_q0_high_from_100 0.93 hold_d3lreg_110_q1_low_from_100 0.899]]
} -result {0.899 0.899}

test vectors-core-hold-across "unequal holds of th33_1 and d3lreg_rd0_1 give the same least in both orders" -body {
    list [hold_with [dict replace $core_levels hold_th33_001_high_from_011 0.899 hold_d3lreg_rd0_001_q1_high_from_011 0.93]] \
         [hold_with [dict replace $core_levels hold_th33_001_high_from_011 0.93 hold_d3lreg_rd0_001_q1_high_from_011 0.899]]
} -result {0.899 0.899}

test vectors-core-hold-registers "unequal holds of d3lreg_1 and d3lreg_r0_1 give the same least in both orders" -body {
    list [hold_with [dict replace $core_levels hold_d3lreg_100_q0_low_from_000 0.899 hold_d3lreg_r0_011_q0_low_from_010 0.93]] \
         [hold_with [dict replace $core_levels hold_d3lreg_100_q0_low_from_000 0.93 hold_d3lreg_r0_011_q0_low_from_010 0.899]]
} -result {0.899 0.899}

test vectors-core-hold-just-under "a hold just under 0.90 is printed as it is" -body {
    list [hold_with [dict replace $core_levels hold_th33_011_high_from_111 0.89999]] \
         [hold_with [dict replace $core_levels hold_d3lreg_r0_101_q1_low_from_001 0.89999]]
} -result {0.89999 0.89999}

test vectors-core-hold-missing "a hold of th33_1 or of a register that is never set gives no figure" -body {
    lsort -unique [lmap name $core_hold {
        hold_with $core_levels $name
    }]
} -result {{no figure}}

# th33_1's output at 1 V, the low rail: every low hold reads 0 and every high one 1
test vectors-core-hold-measured "a measured output held at one rail gives a least hold of 0" -body {
    hold_with measured "" [concat [lsearch -all -inline -not $core_flat "Vth33 *"] {"Vth33 y_th33 0 1"}]
} -result 0

# Each held output follows the holds the deck reads from it, th33_1's at
# 0.99 V high and 0.01 V low, every rail's at 0.97 V and 0.02 V, and one
# rail's high or low level is then moved.
test vectors-core-hold-measured-rails "each rail is read at its own steps, at the share of its level" -body {
    set circuit [list "Vsupply vdd 0 1" "Vd3l12 y_d3l12 0 0" "Vd3l23 y_d3l23 0 0" [core_following y_th33 0.99 0.01]]
    foreach cell $core_registers {
        lappend circuit [core_following q0_$cell 0.97 0.02] [core_following q1_$cell 0.97 0.02]
    }
    set high [lsearch -exact $circuit [core_following q1_d3lreg_rd0 0.97 0.02]]
    set low [lsearch -exact $circuit [core_following q0_d3lreg_r0 0.97 0.02]]
    list [hold_with measured "" $circuit] \
         [hold_with measured "" [lreplace $circuit $high $high [core_following q1_d3lreg_rd0 0.92 0.02]]] \
         [hold_with measured "" [lreplace $circuit $low $low [core_following q0_d3lreg_r0 0.97 0.09]]]
} -result {0.97 0.92 0.91}

test vectors-core-hold-no-output "a transient without th33_1's output or a register's rail gives no hold figure" -body {
    list [hold_with measured "" [lsearch -all -inline -not $core_flat "Vth33 *"]] \
         [hold_with measured "" [lsearch -all -inline -not $core_flat "Vq0_d3lreg_rd0 *"]] \
         [hold_with measured "" [lsearch -all -inline -not $core_flat "Vq1_d3lreg_r0 *"]]
} -result {{no figure} {no figure} {no figure}}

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
